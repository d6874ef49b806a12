"""The timing benches' largest step held to a run at 1 ps on a fixed set of benches of each kit."""

import pytest

from whirl import study, testbench

# The CI sample's driver and case: at 2 mm the constant-RLC models, whose figures moved most at a
# larger step, and the reference at 1 ohm cm; on a short line the dense RLC line, whose load slew
# at 0.5 mm moved by 1.04 of the bound at 5 ps on sky130A. The ihp-sg13g2 benches below 1.5 mm do
# not settle within their windows, so there the short line is 1.5 mm.
MODELS = ("rlc_rule", "reference", "rlc_dense", "rlc_dense")
SHORT_MM = {"sky130A": 0.5, "ihp-sg13g2": 1.5}


def fixed_benches(sample: study.Study) -> list[study.Bench]:
    driver, case = study.CI_SAMPLE.driver, study.CI_SAMPLE.case
    benches = [sample.variant_bench(study.variant("rlc_rule"), driver, case, None, 2.0),
               sample.reference_bench(driver, case, 1.0, 2.0),
               sample.peer_benches(driver, case, 2.0)[1],
               sample.peer_benches(driver, case, SHORT_MM[sample.setup.kit])[1]]
    assert tuple(bench.model for bench in benches) == MODELS
    return benches


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_largest_step_within_the_reference_bound_of_1_ps(kit):
    sample = study.prepare(kit, study.CI_SAMPLE.case, (1.0,))
    assert testbench.largest_step(kit) > testbench.REFERENCE_STEP_S
    ratio, where = study.step_change(sample, fixed_benches(sample))
    assert ratio <= 1.0, f"{kit}: a figure moved by {ratio:.3f} of 0.5% or 0.2 ps from the 1 ps run, at {where}"


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_step_of_each_bench(kit):
    assert study.bench_step(kit, 2.0, "rlc_rule") == testbench.largest_step(kit)
    assert study.bench_step(kit, 1.9, "rlc_rule") == study.SHORT_LINE_STEP_S[kit]
    assert study.bench_step(kit, 10.0, "ltra") == testbench.REFERENCE_STEP_S
    assert study.bench_step(kit, 0.5, "ltra") == testbench.REFERENCE_STEP_S


def test_step_of_a_short_line_of_an_unknown_kit_fails():
    with pytest.raises(study.StudyError, match="nokit"):
        study.bench_step("nokit", 0.5, "rc_2")


def test_largest_step_of_an_unknown_kit_fails():
    with pytest.raises(testbench.MeasureError, match="nokit"):
        testbench.largest_step("nokit")


def test_deck_that_stops_at_a_breakpoint_runs_with_its_edges_later(tmp_path, monkeypatch):
    # ngspice 45 stops this deck at the 23.956 ns edge at a 5 ps largest step
    from whirl import spice

    sample = study.prepare("sky130A", study.CI_SAMPLE.case, (1.0,))
    monkeypatch.setenv("WHIRL_RUNS", str(tmp_path))
    bench = sample.variant_bench(study.variant("elmore_pi"), "inv_4", "narrow", None, 10.0)
    plan = study.own_decks(sample, [bench])[0]
    assert "2.3956e-08" in plan.deck.text
    first = spice.run_each([plan.deck])[0]
    assert isinstance(first, spice.SpiceError) and "Timestep too small; time = 2.3956e-08" in str(first)

    outcome, = study.run_decks([plan])
    assert not outcome.result.failed
    assert outcome.result.figures["driver_delay_rise_30"] > 0

"""The timing benches' largest step held to a run at 1 ps on a fixed set of benches of each kit."""

import pytest

from whirl import study, testbench
from whirl.testbench import BenchResult

# The model whose figures moved most at the kits' steps, once the constant-RLC lines run at 1 ps, is
# ladder_11_rule (step-control runs of 2026-12-21). On the CI sample's case it stands behind each
# driver at 2 mm and behind the inverter at 0.5 mm, at the step of short lines, next to the reference
# at both lengths. At the kit's first pi point the moment-matched pi, whose driver-pin slew the
# OpenSTA bench reads, completes the set.
MODELS = ("ladder_11_rule", "ladder_11_rule", "reference", "ladder_11_rule", "reference", "moment_matched_pi")
SHORT_MM = 0.5


def fixed_benches(sample: study.Study) -> list[study.Bench]:
    case, ladder = study.CI_SAMPLE.cases[0], study.variant("ladder_11_rule")
    point = study.read_pi_points(sample.setup.kit)[0]
    benches = [sample.variant_bench(ladder, "buf_8", case, 1.0, 2.0),
               sample.variant_bench(ladder, "inv_4", case, 1.0, 2.0),
               sample.reference_bench("buf_8", case, 1.0, 2.0),
               sample.variant_bench(ladder, "inv_4", case, 1.0, SHORT_MM),
               sample.reference_bench("inv_4", case, 1.0, SHORT_MM),
               sample.variant_bench(study.variant("moment_matched_pi"), point.driver, point.case, None, point.length_mm)]
    assert tuple(bench.model for bench in benches) == MODELS
    return benches


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_largest_step_within_the_reference_bound_of_1_ps(kit):
    sample = study.prepare(kit, study.CI_SAMPLE.cases[0], (1.0,))
    assert testbench.largest_step(kit) > testbench.REFERENCE_STEP_S
    ratio, where = study.step_change(sample, fixed_benches(sample))
    assert ratio <= 1.0, f"{kit}: a figure moved by {ratio:.3f} of 0.5% or 0.2 ps from the 1 ps run, at {where}"


# On the wide case the ihp-sg13g2 line rings behind sg13g2_inv_4: at 0.5 mm 2 ps moved the
# reference's wire delay by 1.41 of the bound from the 1 ps run, so its short lines take 1 ps, which
# this test holds to a run at 0.5 ps. sky130A's short lines keep 3 ps, held to 1 ps.
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_short_line_step_on_the_wide_case(kit):
    sample = study.prepare(kit, "wide", (1.0,))
    benches = [sample.reference_bench("inv_4", "wide", 1.0, SHORT_MM),
               sample.variant_bench(study.variant("ladder_11_rule"), "inv_4", "wide", None, SHORT_MM)]
    own = study.bench_step(kit, SHORT_MM, "ladder_11_rule")
    finer = min(testbench.REFERENCE_STEP_S, own / 2)
    runs = [study._run(study.own_decks(sample, benches, step), None) for step in (finer, own)]
    pairs = [(f"{bench.model} at {bench.point.label()}", runs[1][(bench.point, bench.network.name)],
              runs[0][(bench.point, bench.network.name)]) for bench in benches]
    ratio, where = study.largest_ratio(pairs, study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, every=True)
    assert ratio <= 1.0, (f"{kit}: a figure moved by {ratio:.3f} of 0.5% or 0.2 ps from {own * 1e12:g} ps "
                          f"to {finer * 1e12:g} ps, at {where}")


# At each kit's fast corner every bench's own step is held to a run at half of it, or at 1 ps where
# that is finer: the fixed set, and the reference behind the buffer on the wide line at 3.8 mm, whose
# wire delay moved by 1.62 of its bound from 2 ps to 1 ps on ihp-sg13g2.
@pytest.mark.parametrize("kit, corner", [("sky130A", "ff"), ("ihp-sg13g2", "fast")])
def test_steps_at_the_fast_corner(kit, corner):
    from whirl import corners

    at = corners.corner(kit, corner)
    narrow = study.prepare(kit, study.CI_SAMPLE.cases[0], (1.0,), corner=at)
    wide = study.prepare(kit, "wide", (1.0,), corner=at)
    pairs = []
    for sample, benches in ((narrow, fixed_benches(narrow)), (wide, [wide.reference_bench("buf_8", "wide", 1.0, 3.8)])):
        for bench in benches:
            own = study.bench_step(kit, bench.point.length_mm, bench.model, corner)
            finer = min(testbench.REFERENCE_STEP_S, own / 2)
            runs = [study._run(study.own_decks(sample, [bench], step), None) for step in (finer, own)]
            key = (bench.point, bench.network.name)
            pairs.append((f"{bench.model} at {bench.point.label()} ({own * 1e12:g} ps)", runs[1][key], runs[0][key]))
    ratio, where = study.largest_ratio(pairs, study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, every=True)
    assert ratio <= 1.0, f"{kit} {corner}: a figure moved by {ratio:.3f} of 0.5% or 0.2 ps at the finer step, at {where}"


def test_step_at_the_corners():
    assert study.bench_step("ihp-sg13g2", 5.0, "rc_2", "fast") == 1e-12
    assert study.bench_step("ihp-sg13g2", 5.0, "rc_2", "slow") == testbench.largest_step("ihp-sg13g2")
    assert study.bench_step("ihp-sg13g2", 5.0, "rc_2") == testbench.largest_step("ihp-sg13g2")
    assert study.bench_step("sky130A", 5.0, "rc_2", "ff") == testbench.largest_step("sky130A")
    assert study.bench_step("sky130A", 0.5, "rc_2", "ff") == study.SHORT_LINE_STEP_S["sky130A"]


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_step_of_each_bench(kit):
    assert study.bench_step(kit, 2.0, "ladder_11_rule") == testbench.largest_step(kit)
    assert study.bench_step(kit, 1.9, "ladder_11_rule") == study.SHORT_LINE_STEP_S[kit]
    for model in study.ONE_PS_MODELS:
        assert study.bench_step(kit, 10.0, model) == testbench.REFERENCE_STEP_S
        assert study.bench_step(kit, 0.5, model) == testbench.REFERENCE_STEP_S


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_fixed_set_measures_the_driver_slew(kit):
    sample = study.prepare(kit, study.CI_SAMPLE.cases[0], (1.0,))
    benches = fixed_benches(sample)
    assert {bench.point.driver for bench in benches} == {"buf_8", "inv_4"}
    plan = study.own_decks(sample, benches[-1:])[0]
    assert any(item.figure.startswith("driver_slew_") for item in plan.measures[0])


@pytest.mark.parametrize("order", [(1.0, 1.002), (1.002, 1.0)])
def test_step_change_judges_the_driver_slew(order):
    # 0.2% of a 500 ps driver slew apart is 1 ps, five times the 0.2 ps floor
    figures = {"driver_delay_rise_30": 100e-12, "driver_slew_rise_30": 500e-12}
    first, second = ({name: value * (scale if name.startswith("driver_slew") else 1.0) for name, value in figures.items()}
                     for scale in order)
    pairs = [("pi", BenchResult(first), BenchResult(second))]
    assert study.largest_ratio(pairs, study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S) == (0.0, "pi: driver_delay_rise_30")
    ratio, where = study.largest_ratio(pairs, study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, every=True)
    assert ratio == pytest.approx(0.4, rel=0.01) and where == "pi: driver_slew_rise_30"


def test_step_of_a_short_line_of_an_unknown_kit_fails():
    with pytest.raises(study.StudyError, match="nokit"):
        study.bench_step("nokit", 0.5, "rc_2")


def test_largest_step_of_an_unknown_kit_fails():
    with pytest.raises(testbench.MeasureError, match="nokit"):
        testbench.largest_step("nokit")


# windows in ns of the 10 mm sky130A inv_4 deck under the window lines of 2026-12-20, with which
# ngspice 45 stops it at the 23.956 ns edge at a 5 ps largest step
STOPPING_WINDOWS_NS = (8.2425, 7.371, 8.2425, 7.371, 4.9455)


def test_deck_that_stops_at_a_breakpoint_runs_with_its_edges_later(tmp_path, monkeypatch):
    from whirl import spice

    sample = study.prepare("sky130A", study.CI_SAMPLE.cases[0], (1.0,))
    monkeypatch.setenv("WHIRL_RUNS", str(tmp_path))
    bench = sample.variant_bench(study.variant("elmore_pi"), "inv_4", "narrow", None, 10.0)
    plan = study.plan_deck(sample.setup, [bench], "stopping", spans=tuple(window * 1e-9 for window in STOPPING_WINDOWS_NS))
    assert "2.3956e-08" in plan.deck.text
    first = spice.run_each([plan.deck])[0]
    assert isinstance(first, spice.SpiceError) and "Timestep too small; time = 2.3956e-08" in str(first)

    outcome, = study.run_decks([plan])
    assert not outcome.result.failed
    assert outcome.result.figures["driver_delay_rise_30"] > 0

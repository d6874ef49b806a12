"""The windows at the shortest length of each kit, and the long LTRA peer that runs in two parts."""

import pytest

from whirl import study, testbench


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("case", ["narrow", "wide"])
def test_every_figure_triggers_at_the_shortest_length(kit, case):
    # at 0.5 mm the window cut to 0.6 of its length ended before the ihp-sg13g2 driver output
    # crossed on the falling 150 ps edge, and Q had not settled after the rising one; the narrow
    # case's windows left the sky130A wide line 2 mV short of the supply after the 150 ps edges, and
    # the wide case's rc_16 windows left its reference at 13.5 ohm cm 2 to 4 mV short
    sample = study.prepare(kit, case, (1.0, 13.5))
    shortest = min(min(training + unseen) for training, unseen in study.CLASSES.values())
    benches = []
    for driver in ("buf_8", "inv_4"):
        benches.append(sample.reference_bench(driver, case, 1.0, shortest))
        benches.append(sample.reference_bench(driver, case, 13.5, shortest))
        benches.append(sample.variant_bench(study.variant("rlc_rule"), driver, case, None, shortest))
    results = study._run(study.own_decks(sample, benches), None)
    wanted = set(testbench.figure_names(testbench.edges_for(kit == "ihp-sg13g2")))
    assert "load_slew_fall_150" in wanted
    for bench in benches:
        result = results[(bench.point, bench.network.name)]
        assert not result.failed, f"{bench.model} at {bench.point.label()}: {result.failures}"
        assert set(result.figures) == wanted


def test_ltra_peer_at_10_mm_runs_in_two_parts():
    # one deck of the sky130A narrow line at 10 mm stops at 21.457 ns, where the LTRA kernel leaves
    # the range of a double
    sample = study.prepare("sky130A", "narrow", (1.0,))
    ltra, _ = sample.peer_benches("buf_8", "narrow", 10.0)
    plans = study.peer_decks(sample, [ltra])
    assert [plan.part for plan in plans] == [1, 2]
    results = study._run(plans, None)
    result = results[(ltra.point, ltra.network.name)]
    assert not result.failed, result.failures
    assert set(result.figures) == set(testbench.figure_names(testbench.EDGES_CLOCKED))

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from whirl import kits, ladder, reduce, study, testbench
from whirl.targets import build_targets
from whirl.study import Group, StudyError
from whirl.testbench import BenchResult

PS = 1e-12
TRAINING = (2.0, 3.0, 4.0)


def ratio(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def figures(**values_ps):
    return BenchResult(figures={name: value * PS for name, value in values_ps.items()})


def group(ratios, costs, resistivity=1.0):
    # ratios: variant -> worst ratio at each training length, or a dict of length -> ratio
    out = Group("sky130A", "buf_8", "narrow", resistivity, "medium")
    for name, values in ratios.items():
        by_length = values if isinstance(values, dict) else dict(zip(TRAINING, values))
        out.ratios[name] = {length: (value, "driver_delay_rise_30") for length, value in by_length.items()}
    out.costs.update(costs)
    return out


# error ratios

@pytest.mark.parametrize("model_ps, reference_ps, expected", [
    # floor of 2 ps below 40 ps
    (21.0, 20.0, 0.5),
    (38.0, 39.0, 0.5),
    # 5 % of the reference above
    (103.0, 100.0, 0.6),
    (40.0, 41.0, 1 / 2.05),
    # both alike at 40 ps
    (41.0, 40.0, 0.5),
    (22.0002, 20.0, 1.0001),
    (17.9998, 20.0, 1.0001),
    (21.9998, 20.0, 0.9999),
    (105.0005, 100.0, 1.0001),
    (94.9995, 100.0, 1.0001),
    (104.9995, 100.0, 0.9999),
])
def test_error_ratio(model_ps, reference_ps, expected):
    assert study.error_ratio(model_ps * PS, reference_ps * PS) == ratio(expected)


def test_error_ratio_bound():
    assert study.error_ratio(22.0002 * PS, 20 * PS) > 1.0
    assert study.error_ratio(21.9998 * PS, 20 * PS) < 1.0
    assert study.error_ratio(105.0005 * PS, 100 * PS) > 1.0
    assert study.error_ratio(104.9995 * PS, 100 * PS) < 1.0


# worst ratio of a model

REFERENCE = figures(driver_delay_rise_30=100.0, load_slew_rise_30=50.0)


@pytest.mark.parametrize("model, expected, where", [
    # 4 / 5 and 1 / 2.5
    (figures(driver_delay_rise_30=104.0, load_slew_rise_30=51.0), 0.8, "driver_delay_rise_30"),
    # 1 / 5 and 2.5 / 2.5
    (figures(driver_delay_rise_30=101.0, load_slew_rise_30=52.5), 1.0, "load_slew_rise_30"),
])
def test_worst_ratio(model, expected, where):
    worst, figure = study.worst_ratio(model, REFERENCE)
    assert worst == ratio(expected)
    assert figure == where


def test_worst_ratio_failed_model():
    model = BenchResult(figures={"load_slew_rise_30": 50 * PS},
                        failures={"driver_delay_rise_30": "b0_driver_delay_rise_30 did not trigger: out of interval"})
    assert study.worst_ratio(model, REFERENCE) == (
        math.inf, "driver_delay_rise_30: b0_driver_delay_rise_30 did not trigger: out of interval")


def test_worst_ratio_failed_reference():
    reference = BenchResult(failures={"b0_settle_clock_1": "not settled at the end of window 1: 0.5 V against 0 V"})
    model = BenchResult(failures={"wire_delay_fall_30": "outside"})
    worst, reason = study.worst_ratio(model, reference)
    assert worst == math.inf
    assert reason == "the reference failed: b0_settle_clock_1: not settled at the end of window 1: 0.5 V against 0 V"
    worst, reason = study.worst_ratio(REFERENCE, reference)
    assert worst == math.inf
    assert reason.startswith("the reference failed: ")


@pytest.mark.parametrize("model", [
    figures(driver_delay_rise_30=100.0),
    figures(driver_delay_rise_30=100.0, load_slew_rise_30=50.0, wire_delay_rise_30=20.0),
    figures(driver_delay_rise_30=100.0, load_slew_fall_30=50.0),
])
def test_worst_ratio_figure_sets(model):
    with pytest.raises(StudyError, match="model and reference differ in their figures"):
        study.worst_ratio(model, REFERENCE)


def test_worst_ratio_leaves_the_driver_slew_out():
    # the pi's driver-pin slew is read by the OpenSTA bench only, and the reference has none
    model = figures(driver_delay_rise_30=101.0, load_slew_rise_30=50.0, driver_slew_rise_30=500.0)
    assert study.worst_ratio(model, REFERENCE) == (pytest.approx(0.2, rel=1e-9, abs=0), "driver_delay_rise_30")


def test_worst_ratio_empty_reference():
    with pytest.raises(StudyError, match="the reference has no figures"):
        study.worst_ratio(figures(driver_delay_rise_30=100.0), BenchResult())
    with pytest.raises(StudyError, match="the reference has no figures"):
        study.worst_ratio(BenchResult(), BenchResult())


# worst over lengths and picks

@pytest.mark.parametrize("values, expected", [
    ({2.0: 0.3, 3.0: 1.2, 4.0: 0.7}, 1.2),
    ({2.0: 1.2, 3.0: 0.3, 4.0: 0.7}, 1.2),
    ({2.0: 0.3, 4.0: 0.7}, math.inf),
])
def test_worst_over(values, expected):
    ratios = {length: (value, "wire_delay_fall_30") for length, value in values.items()}
    assert study.worst_over(ratios, TRAINING) == expected


def test_worst_over_no_lengths():
    with pytest.raises(StudyError, match="no lengths"):
        study.worst_over({2.0: (0.5, "")}, ())


def test_cheapest_passing():
    costs = {"elmore_pi": 3, "rc_rule": 40, "ladder_32_rule": 400}
    passing = group({"elmore_pi": (1.5, 2.0, 3.0), "rc_rule": (0.9, 0.4, 0.2), "ladder_32_rule": (0.1, 0.1, 0.1)}, costs)
    assert study.cheapest_passing(passing, TRAINING) == "rc_rule"


@pytest.mark.parametrize("worst, named", [(1.0001, "rc_rule"), (0.9999, "elmore_pi"), (1.0, "elmore_pi")])
def test_cheapest_passing_bound(worst, named):
    costs = {"elmore_pi": 3, "rc_rule": 40}
    item = group({"elmore_pi": (0.2, worst, 0.5), "rc_rule": (0.9, 0.4, 0.2)}, costs)
    assert study.cheapest_passing(item, TRAINING) == named


def at_corner(ratios, costs, corner):
    item = group(ratios, costs)
    item.corner = corner
    return item


COSTS = {"elmore_pi": 3, "rc_2": 5, "rc_rule": 40}


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_name_over_corners_takes_the_cheapest_passing_at_every_corner(order):
    # the Elmore pi passes at tt and ss and misses at ff by a hair, rc_2 passes at all three
    ratios = {"tt": {"elmore_pi": (0.8, 0.8, 0.8), "rc_2": (0.2, 0.2, 0.2), "rc_rule": (0.1, 0.1, 0.1)},
              "ss": {"elmore_pi": (0.5, 0.5, 0.5), "rc_2": (0.3, 0.9, 0.3), "rc_rule": (0.1, 0.1, 0.1)},
              "ff": {"elmore_pi": (0.9, 1.0001, 0.9), "rc_2": (0.4, 0.4, 1.0), "rc_rule": (0.1, 0.1, 0.1)}}
    groups = [at_corner(ratios[name], COSTS, name) for name in order]
    study.name_over_corners(groups)
    assert [item.named for item in groups] == ["rc_2"] * 3
    assert all(item.best_training is None for item in groups)


def test_name_over_corners_keeps_the_cheapest_where_every_corner_passes():
    ratios = {"elmore_pi": (0.8, 1.0, 0.8), "rc_2": (0.2, 0.2, 0.2), "rc_rule": (0.1, 0.1, 0.1)}
    groups = [at_corner(ratios, COSTS, name) for name in ("tt", "ss", "ff")]
    study.name_over_corners(groups)
    assert {item.named for item in groups} == {"elmore_pi"}


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_name_over_corners_without_a_pass_gives_the_least_worst(order):
    # at tt rc_rule is best, but its 1.9 at ff is worse than the Elmore pi's worst of 1.3
    ratios = {"tt": {"elmore_pi": (1.3, 0.5, 0.5), "rc_2": (1.5, 1.5, 1.5), "rc_rule": (1.01, 0.1, 0.1)},
              "ff": {"elmore_pi": (1.2, 1.1, 0.5), "rc_2": (1.6, 0.5, 0.5), "rc_rule": (0.1, 1.9, 0.1)}}
    groups = [at_corner(ratios[name], COSTS, name) for name in order]
    study.name_over_corners(groups)
    assert all(item.named is None for item in groups)
    assert all(item.best_training == ("elmore_pi", 1.3) for item in groups)


def test_name_over_corners_counts_a_missing_length_as_a_miss():
    groups = [at_corner({"elmore_pi": (0.1, 0.1, 0.1), "rc_2": (0.2, 0.2, 0.2)}, COSTS, "tt"),
              at_corner({"elmore_pi": {2.0: 0.1, 4.0: 0.1}, "rc_2": (0.2, 0.2, 0.2)}, COSTS, "ff")]
    study.name_over_corners(groups)
    assert groups[0].named == "rc_2"


def test_name_over_corners_refuses_mixed_groups():
    with pytest.raises(StudyError, match="several kinds"):
        study.name_over_corners([group({"rc_2": (0.1, 0.1, 0.1)}, COSTS),
                                 group({"rc_2": (0.1, 0.1, 0.1)}, COSTS, resistivity=13.5)])
    with pytest.raises(StudyError, match="a corner given twice"):
        study.name_over_corners([group({"rc_2": (0.1, 0.1, 0.1)}, COSTS), group({"rc_2": (0.1, 0.1, 0.1)}, COSTS)])
    with pytest.raises(StudyError, match="ran different variants"):
        study.name_over_corners([at_corner({"rc_2": (0.1, 0.1, 0.1)}, COSTS, "tt"),
                                 at_corner({"rc_rule": (0.1, 0.1, 0.1)}, COSTS, "ff")])
    with pytest.raises(StudyError, match="no groups"):
        study.name_over_corners([])


def test_corner_tag_is_empty_at_the_typical_corner():
    from whirl import corners, kits

    assert corners.tag("ihp-sg13g2", "typ", " at ") == corners.tag("ihp-sg13g2", "typical", " at ") == ""
    assert corners.tag("ihp-sg13g2", "fast", " at ") == " at fast"
    assert corners.tag("sky130A", "ss", after="_") == "ss_"
    with pytest.raises(kits.KitError, match="nokit"):
        corners.tag("nokit", "ff")


def test_same_groups_keep_their_corners_apart_from_other_kinds():
    groups = [Group("sky130A", "buf_8", "narrow", 1.0, "long", corner) for corner in ("tt", "ss")]
    groups.insert(1, Group("sky130A", "buf_8", "narrow", 13.5, "long", "tt"))
    same = study.same_groups(groups)
    assert [[item.corner for item in kind] for kind in same.values()] == [["tt", "ss"], ["tt"]]


def test_group_and_point_name_their_corner():
    assert Group("sky130A", "buf_8", "narrow", 1.0, "long", "ff").label() == "sky130A buf_8 narrow 1 ohm cm long at ff"
    assert Group("sky130A", "buf_8", "narrow", 1.0, "long", "typical").label() == "sky130A buf_8 narrow 1 ohm cm long"
    assert Group("ihp-sg13g2", "buf_8", "narrow", 1.0, "long").corner == "typ"
    assert study.Point("ihp-sg13g2", "inv_4", "wide", 1.0, 9.0, "fast").label().endswith("9 mm at fast")
    from whirl import kits

    with pytest.raises(kits.KitError, match="no corner 'nocorner'"):
        study.Point("sky130A", "inv_4", "wide", 1.0, 9.0, "nocorner")


def test_cheapest_passing_missing_length():
    costs = {"elmore_pi": 3, "rc_rule": 40}
    item = group({"elmore_pi": {2.0: 0.1, 4.0: 0.1}, "rc_rule": (0.9, 0.4, 0.2)}, costs)
    assert study.cheapest_passing(item, TRAINING) == "rc_rule"


@pytest.mark.parametrize("order", [("rc_rule", "ladder_11_rule"), ("ladder_11_rule", "rc_rule")])
def test_cheapest_passing_tie(order):
    # rc_rule comes first in the plan though not by name
    costs = {"rc_rule": 40, "ladder_11_rule": 40, "ladder_32_rule": 400}
    ratios = {"rc_rule": (0.5, 0.5, 0.5), "ladder_11_rule": (0.2, 0.2, 0.2), "ladder_32_rule": (0.1, 0.1, 0.1)}
    item = group({name: ratios[name] for name in (*order, "ladder_32_rule")}, costs)
    assert study.cheapest_passing(item, TRAINING) == "rc_rule"


@pytest.mark.parametrize("order", [("rlc_rule", "rc_8"), ("rc_8", "rlc_rule")])
def test_cheapest_passing_tie_sweep(order):
    costs = {"rc_8": 17, "rlc_rule": 17}
    item = group({name: (0.5, 0.5, 0.5) for name in order}, costs)
    assert study.cheapest_passing(item, TRAINING) == "rc_8"


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_passing_later_in_plan(reverse):
    # ladder_21_1 (14 elements at any length) comes after rc_8 (17) in the plan
    costs = {"elmore_pi": 3, "rc_8": 17, "ladder_21_1": 14, "rlc_rule": 52, "ladder_32_rule": 262}
    ratios = {"elmore_pi": (0.4, 1.2, 0.9), "rc_8": (0.3, 0.3, 0.3), "ladder_21_1": (0.8, 0.9, 0.7),
              "rlc_rule": (0.2, 0.2, 0.2), "ladder_32_rule": (0.1, 0.1, 0.1)}
    names = sorted(ratios, key=study.PLAN_ORDER.get, reverse=reverse)
    item = group({name: ratios[name] for name in names}, costs)
    assert study.PLAN_ORDER["rc_8"] < study.PLAN_ORDER["ladder_21_1"]
    assert study.cheapest_passing(item, TRAINING) == "ladder_21_1"


def test_cheapest_passing_none():
    item = group({"elmore_pi": (1.5, 0.2, 0.2), "rc_rule": (0.2, 0.2, 1.0001)}, {"elmore_pi": 3, "rc_rule": 40})
    assert study.cheapest_passing(item, TRAINING) is None


@pytest.mark.parametrize("order", [("rc_rule", "elmore_pi"), ("elmore_pi", "rc_rule")])
def test_best_on_training(order):
    ratios = {"rc_rule": (1.1, 1.3, 1.2), "elmore_pi": (1.05, 1.4, 1.0)}
    item = group({name: ratios[name] for name in order}, {"rc_rule": 40, "elmore_pi": 3})
    name, worst = study.best_on_training(item, TRAINING)
    assert name == "rc_rule"
    assert worst == 1.3


@pytest.mark.parametrize("order", [("rc_rule", "elmore_pi"), ("elmore_pi", "rc_rule")])
def test_best_on_training_other(order):
    ratios = {"rc_rule": (1.1, 1.5, 1.2), "elmore_pi": (1.05, 1.4, 1.0)}
    item = group({name: ratios[name] for name in order}, {"rc_rule": 40, "elmore_pi": 3})
    assert study.best_on_training(item, TRAINING) == ("elmore_pi", 1.4)


# unseen ratio

def judged(resistivity, **ratios):
    item = group({}, {}, resistivity)
    item.judged.update(ratios)
    return item


@pytest.mark.parametrize("first_worse", [False, True])
def test_unseen_ratio(first_worse):
    low = judged(1.0, rc_rule=0.8, ladder_32_rule=0.3)
    high = judged(13.5, ladder_32_rule=1.7)
    if first_worse:
        low, high = judged(1.0, rc_rule=0.4, ladder_32_rule=1.9), judged(13.5, ladder_32_rule=0.6)
    expected = 1.9 if first_worse else 1.7
    assert study.unseen_ratio([low, high]) == expected
    assert study.unseen_ratio([high, low]) == expected


def test_unseen_ratio_nothing_judged():
    with pytest.raises(StudyError, match="sky130A buf_8 narrow 13.5 ohm cm medium"):
        study.unseen_ratio([judged(1.0, ladder_32_rule=0.3), judged(13.5)])


def test_unseen_ratio_no_groups():
    with pytest.raises(StudyError, match="no groups"):
        study.unseen_ratio([])


# converged and peer ratios

@pytest.mark.parametrize("share, floor, model_ps, reference_ps, expected", [
    # 0.5 % or 0.2 ps, alike at 40 ps
    (study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, 10.20002, 10.0, 1.0001),
    (study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, 10.19998, 10.0, 0.9999),
    (study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, 100.50005, 100.0, 1.0001),
    (study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, 99.50005, 100.0, 0.9999),
    # 1 % or 0.5 ps, alike at 50 ps
    (study.PEER_SHARE, study.PEER_FLOOR_S, 20.50005, 20.0, 1.0001),
    (study.PEER_SHARE, study.PEER_FLOOR_S, 19.50005, 20.0, 0.9999),
    (study.PEER_SHARE, study.PEER_FLOOR_S, 202.0002, 200.0, 1.0001),
    (study.PEER_SHARE, study.PEER_FLOOR_S, 198.0002, 200.0, 0.9999),
])
def test_largest_ratio_bounds(share, floor, model_ps, reference_ps, expected):
    pairs = [("2 mm", figures(wire_delay_rise_30=model_ps), figures(wire_delay_rise_30=reference_ps))]
    worst, where = study.largest_ratio(pairs, share, floor)
    assert worst == ratio(expected)
    assert (worst > 1.0) == (expected > 1.0)
    assert where == "2 mm: wire_delay_rise_30"


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_ratio_worst_pair(reverse):
    reference = figures(driver_delay_rise_30=100.0, wire_delay_fall_30=10.0)
    pairs = [
        ("2 mm", figures(driver_delay_rise_30=100.3, wire_delay_fall_30=10.1), reference),
        ("3 mm", figures(driver_delay_rise_30=100.1, wire_delay_fall_30=10.15), reference),
        ("4 mm", figures(driver_delay_rise_30=100.2, wire_delay_fall_30=10.0), reference),
    ]
    if reverse:
        pairs.reverse()
    worst, where = study.largest_ratio(pairs, study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S)
    # 0.3 / 0.5, 0.15 / 0.2 and 0.2 / 0.5
    assert worst == ratio(0.75)
    assert where == "3 mm: wire_delay_fall_30"


def test_largest_ratio_failed_pair():
    failed = BenchResult(failures={"load_slew_fall_30": "outside"})
    pairs = [("2 mm", figures(driver_delay_rise_30=100.3), figures(driver_delay_rise_30=100.0)),
             ("3 mm", failed, figures(driver_delay_rise_30=100.0))]
    assert study.largest_ratio(pairs, study.PEER_SHARE, study.PEER_FLOOR_S) == (math.inf, "3 mm: load_slew_fall_30: outside")


def test_largest_ratio_no_pairs():
    with pytest.raises(StudyError, match="no pairs"):
        study.largest_ratio([], study.PEER_SHARE, study.PEER_FLOOR_S)


def test_reference_change():
    # 0.21 ps on 10 ps against the converged floor of 0.2 ps
    twins = {("buf_8", "narrow", 1.0, 4.0): figures(driver_delay_rise_30=10.21),
             ("inv_4", "narrow", 1.0, 4.0): figures(driver_delay_rise_30=10.1)}
    references = {key: figures(driver_delay_rise_30=10.0) for key in twins}
    worst, where = study.reference_change(SimpleNamespace(twins=twins, references=references))
    assert worst == ratio(1.05)
    assert where == "buf_8 narrow 1 ohm cm 4 mm: driver_delay_rise_30"


@pytest.mark.parametrize("changes", [(10.21, 10.1), (10.1, 10.21)])
def test_reference_change_by_class(changes):
    # the twins of one class only, with the larger change at either length
    twins = {("buf_8", "wide", 1.0, 4.0): figures(driver_delay_rise_30=changes[0]),
             ("buf_8", "wide", 1.0, 10.0): figures(driver_delay_rise_30=changes[1])}
    references = {key: figures(driver_delay_rise_30=10.0) for key in twins}
    result = SimpleNamespace(twins=twins, references=references)
    assert study.reference_change(result, (4.0,))[0] == ratio((changes[0] - 10) / 0.2)
    assert study.reference_change(result, (10.0,))[0] == ratio((changes[1] - 10) / 0.2)
    with pytest.raises(StudyError, match="no pairs"):
        study.reference_change(result, (7.0,))
    # the twins of one case only
    assert study.reference_change(result, (4.0,), "wide")[0] == ratio((changes[0] - 10) / 0.2)
    with pytest.raises(StudyError, match="no pairs"):
        study.reference_change(result, (4.0,), "narrow")


def test_peer_difference():
    # 2.1 ps on 200 ps against 1 % of it
    peers = {("buf_8", "narrow", 2.0): (figures(load_slew_fall_30=202.1), figures(load_slew_fall_30=200.0)),
             ("buf_8", "narrow", 3.0): (figures(load_slew_fall_30=20.1), figures(load_slew_fall_30=20.0))}
    worst, where = study.peer_difference(SimpleNamespace(peers=peers))
    assert worst == ratio(1.05)
    assert where == "buf_8 narrow 2 mm: load_slew_fall_30"
    assert study.peer_difference(SimpleNamespace(peers=peers), (3.0,))[0] == ratio(0.2)
    with pytest.raises(StudyError, match="no pairs"):
        study.peer_difference(SimpleNamespace(peers=peers), None, "wide")


# reference orders

@pytest.mark.parametrize("proof, twin, expected", [
    ((2, 1), False, (4, 2)),
    ((2, 1), True, (5, 3)),
    ((0, 0), False, (2, 1)),
    ((0, 0), True, (3, 2)),
    ((ladder.LARGEST_Z_ORDER - 2, ladder.LARGEST_Y_ORDER - 1), False, (ladder.LARGEST_Z_ORDER, ladder.LARGEST_Y_ORDER)),
    ((ladder.LARGEST_Z_ORDER - 3, ladder.LARGEST_Y_ORDER - 2), True, (ladder.LARGEST_Z_ORDER, ladder.LARGEST_Y_ORDER)),
])
def test_reference_orders(proof, twin, expected):
    orders = study.reference_orders(proof, twin)
    assert orders == expected
    assert all(type(order) is int for order in orders)


@pytest.mark.parametrize("proof, twin", [
    ((ladder.LARGEST_Z_ORDER - 1, 0), False),
    ((0, ladder.LARGEST_Y_ORDER), False),
    ((ladder.LARGEST_Z_ORDER - 2, 0), True),
    ((0, ladder.LARGEST_Y_ORDER - 1), True),
])
def test_reference_orders_too_large(proof, twin):
    with pytest.raises(StudyError, match="pass the largest fitted orders"):
        study.reference_orders(proof, twin)


# windows

def test_windows(monkeypatch):
    monkeypatch.setitem(study.SETTLE_NS, ("sky130A", "tt", "narrow", "buf_8"), {"rise": (0.2, 0.5), "fall": (0.3, 0.25)})
    # 0.2 + 0.5 x 2 and 0.3 + 0.25 x 2 ns, the last window as long as the others of its direction
    rise, fall = study.WINDOW_MARGIN * 1.2, study.WINDOW_MARGIN * 0.8
    clocked = study.windows("sky130A", "narrow", "buf_8", 2.0, testbench.EDGES_CLOCKED)
    assert [window * 1e9 for window in clocked] == pytest.approx([rise, fall, rise, fall, rise], rel=1e-12, abs=0)
    with_clear = study.windows("sky130A", "narrow", "buf_8", 2.0, testbench.EDGES_WITH_CLEAR)
    assert [window * 1e9 for window in with_clear] == pytest.approx([rise, fall, rise, fall], rel=1e-12, abs=0)


@pytest.mark.parametrize("kit, corner, case, driver", sorted(study.SETTLE_NS))
def test_windows_of_kit(kit, corner, case, driver):
    clocked = study.windows(kit, case, driver, 3.0, testbench.EDGES_CLOCKED, corner)
    assert clocked[0] != clocked[1]
    assert clocked[0] == clocked[2] == clocked[4]
    with_clear = study.windows(kit, case, driver, 3.0, testbench.EDGES_WITH_CLEAR, corner)
    assert with_clear[1] == with_clear[3]

    lengths = sorted(length for training, unseen in study.CLASSES.values() for length in training + unseen)
    for index in range(len(testbench.EDGES_CLOCKED)):
        series = [study.windows(kit, case, driver, length, testbench.EDGES_CLOCKED, corner)[index] for length in lengths]
        assert all(later > earlier for earlier, later in zip(series, series[1:])), (index, series)


def test_windows_every_corner():
    from whirl import corners

    assert set(study.SETTLE_NS) == {(corner.kit, corner.name, case, driver) for corner in corners.CORNERS
                                    for case in ("narrow", "wide") for driver in ("buf_8", "inv_4")}


def test_windows_follow_the_corner():
    # the slow corner's transistors take longer to settle than the fast one's
    slow = study.windows("sky130A", "narrow", "buf_8", 5.0, testbench.EDGES_CLOCKED, "ss")
    fast = study.windows("sky130A", "narrow", "buf_8", 5.0, testbench.EDGES_CLOCKED, "ff")
    assert all(long > short for long, short in zip(slow, fast))
    assert study.windows("sky130A", "narrow", "buf_8", 5.0, testbench.EDGES_CLOCKED) == \
        study.windows("sky130A", "narrow", "buf_8", 5.0, testbench.EDGES_CLOCKED, "tt")


def test_windows_of_unknown_case():
    with pytest.raises(StudyError, match="no settle line for buf_8 on sky130A tt paper"):
        study.windows("sky130A", "paper", "buf_8", 2.0, testbench.EDGES_CLOCKED)


# pi points

HEADER_LINE = "kit,driver,case,resistivity_ohm_cm,length_mm"


def pi_file(tmp_path, *rows, header=HEADER_LINE):
    path = tmp_path / "pi_points.csv"
    path.write_text("\n".join((header, *rows)) + "\n")
    return path


def test_pi_points(tmp_path):
    path = tmp_path / "pi_points.csv"
    path.write_text(
        "# fixed pi points\n"
        f"{HEADER_LINE}\n"
        "sky130A,buf_8,narrow,1,2.5\n"
        "\n"
        "ihp-sg13g2, buf_8, narrow, 13.5, 1.5\n"
        "sky130A,inv_4,narrow,13.5,3\n"
    )
    assert study.read_pi_points("sky130A", path) == [
        study.PiPoint("sky130A", "buf_8", "narrow", 1.0, 2.5),
        study.PiPoint("sky130A", "inv_4", "narrow", 13.5, 3.0),
    ]
    assert study.read_pi_points("ihp-sg13g2", path) == [study.PiPoint("ihp-sg13g2", "buf_8", "narrow", 13.5, 1.5)]


def test_pi_points_missing_file(tmp_path):
    with pytest.raises(StudyError, match="absent.csv: the list of pi points is missing"):
        study.read_pi_points("sky130A", tmp_path / "absent.csv")


def test_pi_points_empty(tmp_path):
    path = tmp_path / "pi_points.csv"
    path.write_text("# nothing yet\n\n")
    with pytest.raises(StudyError, match="no header line"):
        study.read_pi_points("sky130A", path)


@pytest.mark.parametrize("header, missing", [
    ("kit,driver,case,resistivity_ohm_cm", "length_mm"),
    ("kit,driver,resistivity,length_mm", "case, resistivity_ohm_cm"),
])
def test_pi_points_header(tmp_path, header, missing):
    path = pi_file(tmp_path, "sky130A,buf_8,narrow,1,2.5", header=header)
    with pytest.raises(StudyError, match=f"header lacks {missing}$"):
        study.read_pi_points("sky130A", path)


@pytest.mark.parametrize("row", ["sky130A,buf_8,narrow,1", "sky130A,buf_8,narrow,1,2.5,extra"])
def test_pi_points_fields(tmp_path, row):
    path = pi_file(tmp_path, "sky130A,buf_8,narrow,1,2.5", row)
    with pytest.raises(StudyError, match=r"pi_points.csv:3: \d fields where the header has 5: "):
        study.read_pi_points("sky130A", path)


@pytest.mark.parametrize("row", ["sky130A,buf_8,narrow,1,2.5mm", "sky130A,buf_8,narrow,one,2.5", "sky130A,buf_8,narrow,,2.5"])
def test_pi_points_garbled(tmp_path, row):
    path = pi_file(tmp_path, row)
    with pytest.raises(StudyError, match="pi_points.csv:2: garbled row: "):
        study.read_pi_points("sky130A", path)


def test_pi_points_other_kit(tmp_path):
    path = pi_file(tmp_path, "ihp-sg13g2,buf_8,narrow,1,2.5")
    with pytest.raises(StudyError, match="no pi point for sky130A"):
        study.read_pi_points("sky130A", path)
    with pytest.raises(StudyError, match="no pi point for nokit"):
        study.read_pi_points("nokit", path)


# plan and classes

def test_plan():
    names = [item.name for item in study.PLAN]
    assert len(names) == 19
    assert len(set(names)) == 19
    assert study.PLAN_ORDER == {name: index for index, name in enumerate(names)}
    assert study.variant(study.ALWAYS_JUDGED).name == "ladder_32_rule"
    with pytest.raises(StudyError, match="no variant 'nokit_rule'"):
        study.variant("nokit_rule")


def test_substrate():
    without = {"elmore_pi", "moment_matched_pi", "rc_2", "rc_4", "rc_8", "rc_16", "rc_rule", "rlc_rule"}
    with_silicon = {"ladder_21_1", "ladder_21_2", "ladder_21_4", "ladder_21_8", "ladder_21_16", "ladder_21_rule",
                    "ladder_11_rule", "ladder_32_rule", "first_order_y_rule", "no_coxo_rule", "no_csi_rule"}
    assert {item.name for item in study.PLAN if not item.substrate} == without
    assert {item.name for item in study.PLAN if item.substrate} == with_silicon


# matrix size of a line

def test_unknowns():
    subcircuit = (
        ".subckt line in out ref\n"
        "* first section\n"
        "cy0 in ref 1f\n"
        "rz1 in n1 10\n"
        "lz1 n1 n2 1n\n"
        "+ ic=0\n"
        "\n"
        "  rz2 n2 out 10\n"
        "Lz2 out m1 2n\n"
        "rg1 m1 ref 100\n"
        "cy1 out ref 1f\n"
        ".ends line\n"
    )
    # in, ref, n1, n2, out and m1, and the currents of lz1 and Lz2
    assert study._unknowns(subcircuit) == 8


# corner, memory and the bench command

def test_corner_of_the_header_is_accepted():
    from whirl import corners

    typical = corners.corner("sky130A")
    study.check_corner(typical, {})
    study.check_corner(typical, {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"})
    assert study.signoff_corner("sky130A", {}) == typical


@pytest.mark.parametrize("kit, process, vdd, temp, name", [
    ("sky130A", "tt", "1.8", "25", "tt"),
    ("sky130A", "ss", "1.6", "100", "ss"),
    ("sky130A", "ff", "1.95", "-40", "ff"),
    ("ihp-sg13g2", "tt", "1.2", "25", "typ"),
    ("ihp-sg13g2", "ss", "1.08", "125", "slow"),
    ("ihp-sg13g2", "ff", "1.32", "-40", "fast"),
])
def test_signoff_corner_by_process(kit, process, vdd, temp, name):
    environment = {"SIGNOFF_PROCESS": process, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    assert study.signoff_corner(kit, environment).name == name


@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_PROCESS", "ss", "SIGNOFF_PROCESS is ss, but the benches run corner sky130A tt"),
    ("SIGNOFF_VDD", "1.62", "SIGNOFF_VDD is 1.62"),
    ("SIGNOFF_VDD", "1.81", "SIGNOFF_VDD is 1.81"),
    ("SIGNOFF_TEMP", "125", "SIGNOFF_TEMP is 125"),
    ("SIGNOFF_TEMP", "26", "SIGNOFF_TEMP is 26"),
    ("SIGNOFF_VDD", "high", "not a float"),
])
def test_other_corner_is_refused(variable, value, message):
    from whirl import corners

    with pytest.raises(StudyError, match=message):
        study.check_corner(corners.corner("sky130A"), {variable: value})


@pytest.mark.parametrize("kit, environment, message", [
    ("sky130A", {"SIGNOFF_PROCESS": "sf"}, "SIGNOFF_PROCESS is sf, which names no corner of sky130A"),
    ("sky130A", {"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "-40"}, "SIGNOFF_VDD is 1.8"),
    ("ihp-sg13g2", {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "25"}, "SIGNOFF_TEMP is 25"),
])
def test_signoff_corner_refuses_a_corner_not_in_the_table(kit, environment, message):
    with pytest.raises(StudyError, match=message):
        study.signoff_corner(kit, environment)


def test_signoff_corner_of_an_unknown_kit_fails():
    from whirl import kits

    with pytest.raises(kits.KitError, match="nokit"):
        study.signoff_corner("nokit", {})


def fake_bench(unknowns):
    network = study.Network("", "line", 3, None, 1, unknowns)
    return study.Bench(study.Point("sky130A", "buf_8", "narrow", None, 2.0), "rc_2", network)


def test_memory_estimate_counts_benches_unknowns_and_window():
    one = study.memory_estimate("sky130A", [fake_bench(10)], 10e-9)
    assert study.memory_estimate("sky130A", [fake_bench(10)] * 2, 10e-9) > one
    assert study.memory_estimate("sky130A", [fake_bench(5000)], 10e-9) > one + 5000 * 3 / 1024
    assert study.memory_estimate("sky130A", [fake_bench(10)], 100e-9) > one
    # a twin-sized line of 4,500 unknowns over a 16 ns window stays well inside a 2-core pool
    assert study.memory_estimate("sky130A", [fake_bench(4500)], 16e-9) < spice_budget() / 2


def spice_budget():
    from whirl import spice

    return spice.POOL_MEMORY_MB


def test_peak_above_estimate_stops_the_bench(monkeypatch):
    from whirl import spice

    plan = SimpleNamespace(deck=spice.Deck("title\n.end\n", name="timing-x", memory_mb=100.0), benches=[], measures=[],
                           stimulus=None)
    monkeypatch.setattr(spice, "run_each", lambda decks, jobs=None, progress=None: [{"seconds": {"peak_mb": 100.5}}])
    with pytest.raises(StudyError, match="peaked at 100 MB, above its estimate of 100 MB"):
        study.run_decks([plan])
    monkeypatch.setattr(spice, "run_each", lambda decks, jobs=None, progress=None: [{"seconds": {"peak_mb": 99.5}}])
    assert study.run_decks([plan]) == []


def test_bench_prints_figures_and_fails_on_a_missing_one(capsys):
    from whirl.__main__ import _print_figures

    assert _print_figures({"unseen_err_ratio": 0.25}, ["group x"], []) == 0
    assert capsys.readouterr().out.splitlines() == ["# group x", "unseen_err_ratio = 0.2500"]
    assert _print_figures({"peer_err_ratio": 0.5}, [], ["unseen_err_ratio: no model is judged"]) == 1
    assert "# not computed: unseen_err_ratio" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["timing", "pi_delay", "sta"])
def test_bench_names_an_unknown_kit(bench):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "whirl", "bench", bench, "--kit", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


# networks of the plan

F_TOP = 62e9


@pytest.fixture(scope="module")
def narrow_targets():
    from whirl import kits
    from whirl.targets import build_targets

    stack = kits.read_stack("sky130A")
    return {resistivity: build_targets(stack, "narrow", resistivity) for resistivity in (1.0, 13.5)}


def test_every_variant_builds_with_its_cost(narrow_targets):
    length_m = 3e-3
    rule = ladder.rule_sections(narrow_targets[1.0], length_m, F_TOP)
    costs = {}
    for item in study.PLAN:
        network = study.build_network(item, narrow_targets[1.0], length_m, F_TOP, 1.3e-15, "wire")
        costs[item.name] = network.elements
        assert network.subcircuit.startswith(".subckt wire in out ref")
        expected = 1 if item.family == "pi" else rule if item.sections == "rule" else item.sections
        assert network.sections == expected, item.name
    assert costs["elmore_pi"] == costs["moment_matched_pi"] == 3
    assert [costs[f"rc_{count}"] for count in (2, 4, 8, 16)] == [5, 9, 17, 33]
    assert costs["rc_rule"] == 2 * rule + 1
    assert costs["first_order_y_rule"] == costs["ladder_21_rule"]
    assert costs["ladder_21_1"] < costs["ladder_21_2"] < costs["ladder_21_rule"] < costs["ladder_32_rule"]


def test_networks_without_silicon_do_not_change_with_resistivity(narrow_targets):
    for item in study.PLAN:
        low, high = (study.build_network(item, narrow_targets[rho], 2e-3, F_TOP, 1.3e-15, "wire").subcircuit
                     for rho in (1.0, 13.5))
        assert (low != high) == item.substrate, item.name


def test_moment_matched_pi_of_the_plan_takes_the_load_pin(narrow_targets):
    target = narrow_targets[1.0]
    bare = study.build_network(study.variant("moment_matched_pi"), target, 2e-3, F_TOP, 0.0, "wire")
    loaded = study.build_network(study.variant("moment_matched_pi"), target, 2e-3, F_TOP, 3e-15, "wire")
    assert bare.subcircuit != loaded.subcircuit


def test_reference_and_twin_orders_and_density(narrow_targets):
    target = narrow_targets[1.0]
    rule = ladder.rule_sections(target, 4e-3, F_TOP)
    reference = study.reference_network(target, 4e-3, F_TOP, (2, 2), "wire")
    twin = study.reference_network(target, 4e-3, F_TOP, (2, 2), "wire", twin=True)
    assert reference.sections == 4 * rule and twin.sections == 8 * rule
    assert reference.orders == (4, 3) and twin.orders == (5, 4)
    assert twin.unknowns > 2 * reference.unknowns


def test_peer_pair_holds_the_same_line(narrow_targets):
    target = narrow_targets[1.0]
    ltra, dense = study.peer_networks(target, 3e-3, F_TOP, "NAME")
    assert f"r={target.r_dc:.12g} l={target.l_0:.12g} g=0 c={target.c_0:.12g} len=0.003" in ltra.subcircuit
    values = [line.split() for line in dense.subcircuit.splitlines() if line[:1] in "rlc"]
    assert sum(float(words[3]) for words in values if words[0].startswith("r")) == pytest.approx(target.r_dc * 3e-3, rel=1e-9, abs=0)
    assert sum(float(words[3]) for words in values if words[0].startswith("c")) == pytest.approx(target.c_0 * 3e-3, rel=1e-9, abs=0)
    assert sum(float(words[3]) for words in values if words[0].startswith("l")) == pytest.approx(target.l_0 * 3e-3, rel=1e-9, abs=0)


def test_length_classes():
    assert study.CLASSES == {
        "short": ((0.5, 1.0, 1.5), (0.7, 1.4)),
        "medium": ((2.0, 3.0, 4.0), (2.5, 3.8)),
        "long": ((5.0, 7.0, 10.0), (6.0, 9.0)),
    }
    assert study.CI_SAMPLE.length_classes == ("medium",) and study.CI_SAMPLE.cases == ("narrow",)


# the swapped pi and the pi_delay bench, without ngspice

C_PIN = 1.33e-15
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def pi_study(narrow_targets):
    from whirl import corners, devices, kits

    header = devices.liberty_header("sky130A")
    setup = study.Setup("sky130A", corners.corner("sky130A"), header, header.nom_voltage, header.nom_temperature, F_TOP, C_PIN,
                        kits.read_stack("sky130A"))
    orders = {resistivity: ladder.choose_orders(target, F_TOP).orders for resistivity, target in narrow_targets.items()}
    return study.Study(setup, narrow_targets, orders)


def element_values(subcircuit):
    words = [line.split() for line in subcircuit.splitlines() if line[:1] in ("r", "c")]
    return {item[0]: float(item[3]) for item in words}


def test_swapped_pi_is_the_moment_matched_pi_turned_round(pi_study):
    target = pi_study.target(None)
    length_m = 2e-3
    bench = study._swapped(pi_study, study.PiPoint("sky130A", "buf_8", "narrow", 13.5, 2.0))
    assert bench.model == "swapped_pi"
    assert bench.point == study.Point("sky130A", "buf_8", "narrow", None, 2.0)

    matched = reduce.moment_matched_pi(target.r_dc * length_m, target.c_0 * length_m, C_PIN)
    values = element_values(bench.network.subcircuit)
    assert values == {"cnear": pytest.approx(matched.c_far, rel=1e-9, abs=0),
                      "rwire": pytest.approx(matched.resistance, rel=1e-9, abs=0),
                      "cfar": pytest.approx(matched.c_near, rel=1e-9, abs=0)}

    # 29 mohm/sq over the 1.6 um signal and its two 1.6 um shields: 18.125 + 9.0625 = 27.19 ohm/mm.
    # With the pin at q = C_pin / C_line, the pi takes R (12/25) (1 + q), C (5/6) (1 - q/5) far
    # and the rest near, to first order in q; the swapped pi puts the larger part near.
    line_c = target.c_0 * length_m
    share = C_PIN / line_c
    assert target.r_dc * 1e-3 == pytest.approx(27.19, rel=1e-3, abs=0)
    assert values["rwire"] == pytest.approx(12 / 25 * 27.19 * 2 * (1 + share), rel=1e-3, abs=0)
    assert values["cnear"] == pytest.approx(5 / 6 * line_c * (1 - share / 5), rel=1e-5, abs=0)
    assert values["cnear"] + values["cfar"] == pytest.approx(line_c, rel=1e-9, abs=0)


def stub_runner(shifts_ps, failed=(), decks=None):
    """Every figure of a reference at 100 ps a mm, and each pi off it by its shift on one figure."""
    def run(plans, jobs):
        results = {}
        for plan in plans:
            if decks is not None:
                decks.append([bench.model for bench in plan.benches])
            for bench in plan.benches:
                names = testbench.figure_names(plan.stimulus.edges)
                values = {name: 100 * bench.point.length_mm * PS for name in names}
                figure, shift = shifts_ps.get((bench.model, bench.point.driver), (None, 0.0))
                if figure:
                    values[figure] += shift * PS
                failures = {"b0_settle_clock_1": "not settled"} if (bench.model, bench.point.driver) in failed else {}
                results[(bench.point, bench.network.name)] = BenchResult(values, failures)
        return results

    return run


@pytest.fixture
def stub_prepare(monkeypatch, pi_study):
    asked = []

    def prepare(kit, case, resistivities, jobs=None, corner=None):
        asked.append((kit, case, resistivities))
        return pi_study

    monkeypatch.setattr(study, "prepare", prepare)
    return asked


PI_POINT_LABELS = {"buf_8": "buf_8 narrow 1 ohm cm 2 mm", "inv_4": "inv_4 narrow 13.5 ohm cm 2.5 mm"}


@pytest.mark.parametrize("shifts_ps, worst", [
    # shifts against 5 % of the references, 10 ps at buf_8 and 12.5 ps at inv_4
    ({("elmore_pi", "buf_8"): ("driver_delay_rise_30", 8.0, 0.8),
      ("moment_matched_pi", "buf_8"): ("wire_delay_fall_150", 2.0, 0.2),
      ("elmore_pi", "inv_4"): ("load_slew_rise_30", -5.0, 0.4),
      ("moment_matched_pi", "inv_4"): ("clock_to_q_fall_30", 7.5, 0.6)}, 0.8),
    ({("elmore_pi", "buf_8"): ("driver_delay_rise_30", 6.0, 0.6),
      ("moment_matched_pi", "buf_8"): ("wire_delay_fall_150", 4.0, 0.4),
      ("elmore_pi", "inv_4"): ("load_slew_rise_30", -2.5, 0.2),
      ("moment_matched_pi", "inv_4"): ("clock_to_q_fall_30", 11.25, 0.9)}, 0.9),
], ids=["worst_first", "worst_last"])
def test_pi_delay_on_a_stub_runner(monkeypatch, stub_prepare, shifts_ps, worst):
    decks = []
    monkeypatch.setattr(study, "_run", stub_runner({key: value[:2] for key, value in shifts_ps.items()}, decks=decks))
    ratio_found, comments = study.pi_delay("sky130A", path=CASES / "pi_points_mixed_kits.csv")

    assert stub_prepare == [("sky130A", "narrow", (1.0, 13.5))]
    assert decks == [["elmore_pi"], ["moment_matched_pi"], ["reference"]] * 2
    assert ratio_found == pytest.approx(worst, rel=1e-9, abs=0)
    expected = [f"{model} at {PI_POINT_LABELS[driver]}: {ratio:.3f} ({figure})"
                for (model, driver), (figure, _, ratio) in shifts_ps.items()]
    assert comments == expected


def test_pi_delay_failed_reference(monkeypatch, stub_prepare):
    shifts_ps = {("elmore_pi", "buf_8"): ("driver_delay_rise_30", 8.0)}
    monkeypatch.setattr(study, "_run", stub_runner(shifts_ps, failed={("reference", "inv_4")}))
    ratio_found, comments = study.pi_delay("sky130A", path=CASES / "pi_points_mixed_kits.csv")
    assert ratio_found == math.inf
    assert comments[:2] == ["elmore_pi at buf_8 narrow 1 ohm cm 2 mm: 0.800 (driver_delay_rise_30)",
                            "moment_matched_pi at buf_8 narrow 1 ohm cm 2 mm: 0.000 (clock_to_q_fall_30)"]
    assert comments[2:] == [f"{model} at inv_4 narrow 13.5 ohm cm 2.5 mm: inf (the reference failed: "
                            "b0_settle_clock_1: not settled)" for model in study.PI_MODELS]


def test_pi_delay_points_of_two_cases(monkeypatch, stub_prepare):
    monkeypatch.setattr(study, "_run", stub_runner({}))
    with pytest.raises(StudyError, match=r"pi points of sky130A span several cases: \['narrow', 'wide'\]"):
        study.pi_delay("sky130A", path=CASES / "pi_points_two_cases.csv")
    assert stub_prepare == []


def test_pi_search_on_a_stub_runner(monkeypatch, stub_prepare):
    # each model off its reference on one figure by its own shift, so a column taken from
    # another model or a bench left out of the run shows
    shifts_ps = {("elmore_pi", "buf_8"): ("driver_delay_rise_30", 1.0),
                 ("moment_matched_pi", "buf_8"): ("wire_delay_fall_150", 2.0),
                 ("swapped_pi", "buf_8"): ("load_slew_rise_30", 3.0)}
    monkeypatch.setattr(study, "_run", stub_runner(shifts_ps))
    rows = study.pi_search("sky130A")

    assert stub_prepare == [("sky130A", "narrow", (1.0, 13.5))]
    assert len(rows) == 2 * len(study.PI_SEARCH_LENGTHS_MM) * 2
    for row in rows:
        # the allowance is 5% of 100 ps a mm, at least 2 ps
        allowance = max(5.0 * row["length_mm"], 2.0)
        shifts = (1.0, 2.0, 3.0) if row["driver"] == "buf_8" else (0.0, 0.0, 0.0)
        found = (row["elmore_ratio"], row["moment_matched_ratio"], row["swapped_ratio"])
        assert found == pytest.approx([shift / allowance for shift in shifts], rel=1e-9, abs=1e-12)


# deck order and the step check

def sized_plan(name, stop_ns, unknowns):
    return SimpleNamespace(name=name, stimulus=SimpleNamespace(stop=stop_ns * 1e-9), benches=[fake_bench(unknowns)])


@pytest.mark.parametrize("reverse", [False, True])
def test_deck_order_puts_the_costliest_first(reverse):
    # a twin of 4,500 unknowns over 15 ns, a reference of 2,000 over 15 ns, a variant of 20 over
    # 15 ns and one of 20 over 10 ns
    plans = [sized_plan("twin", 15, 4500), sized_plan("reference", 15, 2000), sized_plan("variant", 15, 20),
             sized_plan("short", 10, 20)]
    ordered = study.deck_order(plans[::-1] if reverse else plans)
    assert [plan.name for plan in ordered] == ["twin", "reference", "variant", "short"]


def test_deck_cost_weighs_unknowns_against_a_bench():
    one = study.deck_cost(sized_plan("a", 10, 0))
    assert study.deck_cost(sized_plan("b", 10, study.UNKNOWNS_PER_BENCH)) == pytest.approx(2 * one, rel=1e-12, abs=0)
    assert study.deck_cost(sized_plan("c", 20, 0)) == pytest.approx(2 * one, rel=1e-12, abs=0)


def step_runner(moved_ps):
    """Every figure at 100 ps, and each bench moved on one figure by its shift in the run at the larger step."""
    def run(plans, jobs):
        results = {}
        for plan in plans:
            larger = plan.deck.text.split("\ntran ")[1].split()[3] != "1e-12"
            for bench in plan.benches:
                values = {name: 100 * PS for name in testbench.figure_names(plan.stimulus.edges)}
                figure, shift = moved_ps.get(bench.model, (None, 0.0))
                if figure and larger:
                    values[figure] += shift * PS
                results[(bench.point, bench.network.name)] = BenchResult(values)
        return results

    return run


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_step_change_takes_the_largest_move(monkeypatch, pi_study, first, second):
    # 0.5% of 100 ps is 0.5 ps, above the 0.2 ps floor
    benches = [pi_study.variant_bench(study.variant("ladder_11_rule"), "buf_8", "narrow", 1.0, 2.0),
               pi_study.reference_bench("buf_8", "narrow", 1.0, 2.0)]
    monkeypatch.setattr(study, "_run", step_runner({"ladder_11_rule": ("wire_delay_rise_30", first),
                                                     "reference": ("load_slew_fall_150", second)}))
    found, where = study.step_change(pi_study, benches)
    assert found == ratio(max(first, second) / 0.5)
    model, figure = ("ladder_11_rule", "wire_delay_rise_30") if first > second else ("reference", "load_slew_fall_150")
    assert where.startswith(f"{model} at sky130A buf_8 narrow") and where.endswith(figure)


def test_step_change_runs_both_steps(pi_study):
    bench = pi_study.variant_bench(study.variant("ladder_11_rule"), "buf_8", "narrow", 1.0, 2.0)
    decks = [study.own_decks(pi_study, [bench], step)[0].deck.text for step in (testbench.REFERENCE_STEP_S, None)]
    assert "\ntran 1e-12 " in decks[0] and decks[0].split("\ntran ")[1].split()[3] == "1e-12"
    assert decks[1].split("\ntran ")[1].split()[3] == f"{testbench.largest_step('sky130A'):g}"


# decks that stop with "Timestep too small"

def stalling_runner(stalls, rounds, other_error=False):
    """Each deck stops at its first `stalls` runs and runs after; the deck name counts the runs."""
    from whirl import spice

    def run_each(decks, jobs=None, progress=None):
        rounds.append([deck.name for deck in decks])
        out = []
        for deck in decks:
            attempt = sum(deck.name in names for names in rounds[:-1])
            if other_error:
                out.append(spice.SpiceError(f"deck {deck.name}: measure b0_settle_q_1 was not printed"))
            elif attempt < stalls:
                out.append(spice.SpiceError(f"deck {deck.name}: ngspice reported: doAnalyses: TRAN:  Timestep too "
                                            f"small; time = 2.3956e-08, timestep = 6.25e-24"))
            else:
                out.append({"seconds": {"peak_mb": 1.0, "user": 0.5}})
        return out

    return run_each


@pytest.mark.parametrize("stalls", [0, 1, study.NUDGES - 1])
def test_stalled_deck_runs_again_with_its_edges_later(monkeypatch, pi_study, stalls):
    from whirl import spice

    rounds = []
    monkeypatch.setattr(spice, "run_each", stalling_runner(stalls, rounds))
    monkeypatch.setattr(testbench, "read", lambda result, items, stimulus: BenchResult({"window": stimulus.windows[0]}))
    benches = [pi_study.variant_bench(study.variant(name), "inv_4", "narrow", None, 10.0)
               for name in ("elmore_pi", "rc_2")]
    plans = study.own_decks(pi_study, benches)
    outcomes = study.run_decks(plans)
    assert len(rounds) == stalls + 1
    assert [outcome.bench.model for outcome in outcomes] == ["elmore_pi", "rc_2"]
    for outcome in outcomes:
        assert outcome.result.figures["window"] == pytest.approx(plans[0].stimulus.windows[0] + stalls * study.NUDGE_S,
                                                                 rel=1e-12, abs=0)


def test_deck_that_stalls_at_every_nudge_fails(monkeypatch, pi_study):
    from whirl import spice

    rounds = []
    monkeypatch.setattr(spice, "run_each", stalling_runner(study.NUDGES, rounds))
    bench = pi_study.variant_bench(study.variant("elmore_pi"), "inv_4", "narrow", None, 10.0)
    with pytest.raises(spice.SpiceError, match="1 of 1 decks failed\n.*Timestep too small"):
        study.run_decks(study.own_decks(pi_study, [bench]))
    assert len(rounds) == study.NUDGES


def test_other_deck_errors_are_not_run_again(monkeypatch, pi_study):
    from whirl import spice

    rounds = []
    monkeypatch.setattr(spice, "run_each", stalling_runner(0, rounds, other_error=True))
    bench = pi_study.variant_bench(study.variant("elmore_pi"), "inv_4", "narrow", None, 10.0)
    with pytest.raises(spice.SpiceError, match="was not printed"):
        study.run_decks(study.own_decks(pi_study, [bench]))
    assert len(rounds) == 1


def test_nudge_lengthens_every_window_by_the_same_time(pi_study):
    bench = pi_study.variant_bench(study.variant("elmore_pi"), "inv_4", "narrow", None, 10.0)
    first, second = (study.plan_deck(pi_study.setup, [bench], "x", nudge=nudge).stimulus for nudge in (0, 2))
    assert second.start(0) == first.start(0)
    for index in range(len(first.edges)):
        assert second.windows[index] - first.windows[index] == pytest.approx(2 * study.NUDGE_S, rel=1e-6, abs=0)


# settle run and its fit

def test_settle_fit_through_two_points():
    intercept, slope = study.settle_fit([(1.0, 0.5e-9), (3.0, 1.5e-9)])
    assert (intercept, slope) == (pytest.approx(0.0, abs=1e-12), pytest.approx(0.5))


@pytest.mark.parametrize("reverse", [False, True])
def test_settle_fit_is_raised_over_every_point(reverse):
    # the middle point lies 0.27 ns above the least-squares line, which is then raised to it
    points = [(1.0, 1e-9), (2.0, 2.4e-9), (3.0, 3e-9)]
    intercept, slope = study.settle_fit(points[::-1] if reverse else points)
    assert slope == pytest.approx(1.0)
    assert all(intercept + slope * length >= seconds * 1e9 - 1e-12 for length, seconds in points)
    assert intercept + slope * 2.0 == pytest.approx(2.4)


@pytest.mark.parametrize("points, message", [
    ([(1.0, 1e-9)], "two lengths"),
    ([(1.0, 1e-9), (1.0, 2e-9)], "two lengths"),
    ([(1.0, 1e-9), (2.0, math.nan)], "finite"),
    ([(0.0, 1e-9), (2.0, 2e-9)], "positive lengths"),
    ([(1.0, -1e-12), (2.0, 2e-9)], "positive lengths"),
])
def test_settle_fit_refuses_bad_points(points, message):
    with pytest.raises(StudyError, match=message):
        study.settle_fit(points)


def settle_rows(order):
    rise, fall = testbench.EDGES_WITH_CLEAR[0], testbench.EDGES_WITH_CLEAR[1]
    rows = [study.Settle("buf_8", length, rise, node, seconds)
            for length, node, seconds in ((1.0, "clock", 1e-9), (1.0, "q", 1.5e-9), (2.0, "clock", 2.5e-9), (2.0, "q", 2e-9))]
    rows.append(study.Settle("buf_8", 1.0, fall, "clock", 0.7e-9))
    rows.append(study.Settle("buf_8", 2.0, fall, "clock", 0.9e-9))
    return rows[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_settle_coefficients_take_the_slowest_node(order):
    lines = study.settle_coefficients(settle_rows(order))
    # the slowest node is Q at 1 mm (1.5 ns) and the CLK pin at 2 mm (2.5 ns)
    assert lines["buf_8"]["rise"] == (pytest.approx(0.5), pytest.approx(1.0))
    assert lines["buf_8"]["fall"] == (pytest.approx(0.5), pytest.approx(0.2))


def test_settle_coefficients_of_nothing_fail():
    with pytest.raises(StudyError, match="no settle times"):
        study.settle_coefficients([])


# the LTRA line's span and the peer in two parts

def test_ltra_span_by_hand():
    target = build_targets(kits.read_stack("sky130A"), "narrow", 1.0)
    # 709.78 x 2 x 0.41095 nH/mm / 27.1875 ohm/mm, where ngspice stopped the 10 mm deck (21.4566 ns)
    assert target.r_dc == pytest.approx(27187.5) and target.l_0 == pytest.approx(4.1095e-7, rel=1e-4)
    assert study.ltra_span(target) == pytest.approx(21.457e-9, rel=1e-4)


@pytest.fixture(scope="module")
def sky_narrow():
    return study.prepare("sky130A", "narrow", (1.0,))


def test_long_peer_runs_in_two_parts(sky_narrow):
    limit = study.LTRA_SPAN_SHARE * study.ltra_span(sky_narrow.target(None))
    plans = study.peer_decks(sky_narrow, sky_narrow.peer_benches("buf_8", "narrow", 10.0))
    assert [(plan.benches[0].model, plan.part) for plan in plans] == [("ltra", 1), ("ltra", 2), ("rlc_dense", 1), ("rlc_dense", 2)]
    whole = study.plan_deck(sky_narrow.setup, plans[0].benches, "whole")
    assert whole.stimulus.stop > study.ltra_span(sky_narrow.target(None))
    assert all(plan.stimulus.stop <= limit for plan in plans)
    # both lines split alike, so the peer compares the same figures
    assert plans[0].stimulus.edges == plans[2].stimulus.edges and plans[1].stimulus.edges == plans[3].stimulus.edges
    names = [set(testbench.figure_names(plan.stimulus.edges)) for plan in plans[:2]]
    assert names[0].isdisjoint(names[1])
    assert names[0] | names[1] == set(testbench.figure_names(whole.stimulus.edges))
    assert all(plan.largest_step == testbench.REFERENCE_STEP_S for plan in plans)


def test_short_peer_runs_whole(sky_narrow):
    plans = study.peer_decks(sky_narrow, sky_narrow.peer_benches("buf_8", "narrow", 2.0))
    assert [(plan.benches[0].model, plan.part) for plan in plans] == [("ltra", 0), ("rlc_dense", 0)]


def test_peer_too_long_for_two_parts_fails(sky_narrow, monkeypatch):
    monkeypatch.setattr(study, "LTRA_SPAN_SHARE", 0.3)
    with pytest.raises(StudyError, match="in two parts its deck still runs"):
        study.peer_decks(sky_narrow, sky_narrow.peer_benches("buf_8", "narrow", 10.0))


def test_bench_in_two_decks_that_are_not_parts_fails(sky_narrow, monkeypatch):
    bench = sky_narrow.variant_bench(study.variant("elmore_pi"), "buf_8", "narrow", None, 2.0)
    plan = study.own_decks(sky_narrow, [bench])[0]
    result = testbench.BenchResult({"driver_delay_rise_30": 1e-10})
    monkeypatch.setattr(study, "run_decks", lambda plans, jobs=None, progress=None: [study.Outcome(bench, result)] * 2)
    with pytest.raises(StudyError, match="ran in more than one deck"):
        study._run([plan, plan], 1)


def test_timed_transitions_of_each_kit():
    assert study.timed_transitions("sky130A") == study.timed_transitions("ihp-sg13g2") == [30.0, 150.0]


# corner points

CORNER_HEADER = "kit,corner,driver,case,resistivity_ohm_cm,length_mm,model"


def corner_file(tmp_path, *rows, header=CORNER_HEADER):
    path = tmp_path / "corner_points.csv"
    path.write_text("\n".join(("# a comment", header) + rows) + "\n")
    return path


def test_corner_points(tmp_path):
    path = corner_file(tmp_path, "sky130A,ff,buf_8,narrow,13.5,9,rc_2", "ihp-sg13g2,fast,inv_4,wide,1,9,ladder_21_4",
                       "sky130A,typical,inv_4,wide,1,2.5,elmore_pi")
    first, second = study.read_corner_points("sky130A", path)
    assert first == study.CornerPoint(study.PiPoint("sky130A", "buf_8", "narrow", 13.5, 9.0), "ff", "rc_2")
    assert second.corner == "tt"


@pytest.mark.parametrize("rows, header, message", [
    (("sky130A,nocorner,buf_8,narrow,13.5,9,rc_2",), CORNER_HEADER, "no corner 'nocorner' on sky130A"),
    (("sky130A,ff,buf_8,narrow,13.5,9,rc_3",), CORNER_HEADER, "'rc_3' is no variant of the plan"),
    (("sky130A,ff,buf_8,narrow,13.5,nine,rc_2",), CORNER_HEADER, "garbled row"),
    (("sky130A,ff,buf_8,narrow,13.5,9",), CORNER_HEADER, "6 fields where the header has 7"),
    (("sky130A,ff,buf_8,narrow,13.5,9,rc_2",), "kit,corner,driver,case,resistivity_ohm_cm,length_mm", "header lacks model"),
    (("ihp-sg13g2,fast,inv_4,wide,1,9,rc_2",), CORNER_HEADER, "no corner point for sky130A"),
])
def test_corner_points_bad_rows(tmp_path, rows, header, message):
    with pytest.raises(StudyError, match=message):
        study.read_corner_points("sky130A", corner_file(tmp_path, *rows, header=header))


def test_corner_points_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read_corner_points("sky130A", tmp_path / "absent.csv")


def test_corner_points_of_no_corner(tmp_path):
    from whirl import corners

    path = corner_file(tmp_path, "sky130A,ff,buf_8,narrow,13.5,9,rc_2")
    with pytest.raises(StudyError, match="no corner point of sky130A at ss"):
        study.corner_points("sky130A", corners.corner("sky130A", "ss"), path=path)


def named_result(named, corner):
    item = Group("sky130A", "buf_8", "narrow", 13.5, "long", corner)
    item.named = named
    return study.SampleResult("sky130A", {}, [item], {}, {}, {}, [], corner=corner)


@pytest.mark.parametrize("named, problems", [("rc_2", 0), ("elmore_pi", 1), (None, 1)])
def test_corner_point_judges_the_named_model(tmp_path, named, problems):
    path = corner_file(tmp_path, "sky130A,ff,buf_8,narrow,13.5,9,rc_2", "sky130A,ss,buf_8,narrow,13.5,9,rc_2")
    results = {("sky130A", corner): named_result(named, corner) for corner in ("tt", "ss", "ff")}
    found = study.corner_point_check(results, path)
    assert len(found) == 2 * problems
    if problems:
        assert f"judges rc_2, but its group names {named or 'no model'}" in found[0]


def test_corner_point_without_a_group_fails(tmp_path):
    path = corner_file(tmp_path, "sky130A,ff,inv_4,narrow,13.5,9,rc_2")
    results = {("sky130A", "tt"): named_result("rc_2", "tt")}
    assert study.corner_point_check(results, path) == [
        "the corner point inv_4 narrow 13.5 ohm cm 9 mm of sky130A has 0 names in the study"]


def test_sta_bench_times_the_typical_corner_only(monkeypatch, capsys):
    from whirl import __main__ as command

    for variable, value in (("SIGNOFF_PROCESS", "ff"), ("SIGNOFF_VDD", "1.95"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(variable, value)
    assert command.main(["bench", "sta", "--kit", "sky130A"]) == 1
    assert "the sign-off asks for sky130A ff" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["timing", "pi_delay", "corner_points"])
def test_benches_refuse_a_process_not_in_the_table(monkeypatch, capsys, bench):
    from whirl import __main__ as command

    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    assert command.main(["bench", bench, "--kit", "sky130A"]) == 1
    assert "SIGNOFF_PROCESS is sf, which names no corner of sky130A" in capsys.readouterr().err


def judged_group(corner, named_ratio, named="rc_2"):
    item = Group("ihp-sg13g2", "buf_8", "narrow", 1.0, "medium", corner)
    item.named, item.judged = named, {named: named_ratio, "ladder_32_rule": 0.1}
    return item


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "slow", "typ")])
def test_leave_out_names_the_worst_miss(order):
    ratios = {"typ": 0.3, "slow": 1.002, "fast": 1.0056}
    groups = [judged_group(name, ratios[name]) for name in order]
    study.leave_out_misses(groups)
    assert {item.left_out for item in groups} == {"rc_2 reads 1.0056 on the unseen lengths at fast"}
    by_corner = {item.corner: study.judged_ratios(item) for item in groups}
    assert by_corner["fast"] == by_corner["slow"] == {"ladder_32_rule": 0.1}
    assert by_corner["typ"] == {"rc_2": 0.3, "ladder_32_rule": 0.1}


@pytest.mark.parametrize("ratios, left_out", [({"typ": 0.3, "fast": 1.0}, None), ({"typ": 1.0001, "fast": 1.2}, None),
                                             ({"typ": 1.0, "fast": 1.0001}, "rc_2 reads 1.0001 on the unseen lengths at fast")])
def test_leave_out_only_past_the_mark_at_a_slow_or_fast_corner(ratios, left_out):
    groups = [judged_group(name, ratio) for name, ratio in ratios.items()]
    study.leave_out_misses(groups)
    assert {item.left_out for item in groups} == {left_out}

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whirl import cells, corners, devices, kits, liberty, mapping, spice

# interpolation

XS = (1.0, 2.0, 4.0)
YS = (10.0, 20.0, 50.0, 100.0)
# every entry differs, and no row or column is a shifted copy of another
TABLE = [
    [1.0, 2.5, 4.0, 9.0],
    [1.5, 3.0, 6.5, 12.0],
    [2.2, 5.1, 7.3, 20.0],
]


def hand_bilinear(x0, x1, y0, y1, f00, f01, f10, f11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f10 * u * (1 - v) + f01 * (1 - u) * v + f11 * u * v


def test_interpolation_off_the_grid_in_both_axes():
    # inside the first cell: x between 1 and 2, y between 10 and 20
    expected = hand_bilinear(1, 2, 10, 20, 1.0, 2.5, 1.5, 3.0, 1.25, 17.0)
    assert cells.interpolate(XS, YS, TABLE, 1.25, 17.0) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.75 * 0.3 * 1.0 + 0.25 * 0.3 * 1.5 + 0.75 * 0.7 * 2.5 + 0.25 * 0.7 * 3.0)


def test_interpolation_in_the_last_interval_of_both_axes():
    expected = hand_bilinear(2, 4, 50, 100, 6.5, 12.0, 7.3, 20.0, 3.5, 90.0)
    assert cells.interpolate(XS, YS, TABLE, 3.5, 90.0) == pytest.approx(expected, rel=1e-12)


def test_interpolation_on_the_grid_and_past_its_end():
    assert cells.interpolate(XS, YS, TABLE, 2.0, 50.0) == 6.5
    assert cells.interpolate(XS, YS, TABLE, 4.0, 100.0) == 20.0
    # beyond the last point the end interval extends
    expected = hand_bilinear(2, 4, 50, 100, 6.5, 12.0, 7.3, 20.0, 5.0, 120.0)
    assert cells.interpolate(XS, YS, TABLE, 5.0, 120.0) == pytest.approx(expected, rel=1e-12)


def test_interpolation_of_a_garbled_table_fails():
    with pytest.raises(ValueError, match="rows of"):
        cells.interpolate(XS, YS, TABLE[:2], 1.5, 15.0)
    with pytest.raises(ValueError, match="rows of"):
        cells.interpolate(XS, YS, [row[:3] for row in TABLE], 1.5, 15.0)
    with pytest.raises(ValueError, match="two points"):
        cells.interpolate((1.0,), YS, [TABLE[0]], 1.0, 15.0)


# the refinement criterion

@pytest.mark.parametrize("simulated, interpolated, miss", [
    (100e-12, 105.01e-12, True),  # just past 5%
    (100e-12, 104.99e-12, False),  # just inside
    (100e-12, 94.99e-12, True),
    (10e-12, 12.01e-12, True),  # just past 2 ps where 5% is less
    (10e-12, 11.99e-12, False),
    (10e-12, 7.99e-12, True),
])
def test_refinement_bound(simulated, interpolated, miss):
    assert (cells.misses(simulated, interpolated) > 1) is miss


def grid_simulator(function, calls=None):
    def simulate(points):
        if calls is not None:
            calls.append(list(points))
        return {point: {"time|a_x|cell_rise": function(*point)} for point in points}
    return simulate


def test_refine_leaves_a_linear_table_alone():
    result = cells.refine([0.0, 1.0, 2.0], [0.0, 5.0], grid_simulator(lambda x, y: 1e-9 * (1 + x + 2 * y)), 6)
    assert result.xs == (0.0, 1.0, 2.0) and result.ys == (0.0, 5.0)
    assert result.misses == [] and result.rounds == 1


def test_refine_adds_a_midpoint_just_past_the_bound_and_not_one_just_inside():
    # a bend at x = 1.5: the midpoint of 1 and 2 sits off the chord by the chosen share of its value
    def table(off):
        return lambda x, y: 100e-12 * (1 + off * max(0.0, 1 - 2 * abs(x - 1.5)))
    past = cells.refine([1.0, 2.0], [0.0, 1.0], grid_simulator(table(0.0527)), 6)
    inside = cells.refine([1.0, 2.0], [0.0, 1.0], grid_simulator(table(0.0520)), 6)
    assert 1.5 in past.xs and past.ys == (0.0, 1.0)
    assert inside.xs == (1.0, 2.0)


@pytest.mark.parametrize("first_worse", [True, False])
def test_refine_takes_the_worst_midpoint_when_one_place_is_left(first_worse):
    # bends at x = 0.5 and x = 1.5 of unequal height; with room for one point the worse one goes in
    heights = (0.3, 0.1) if first_worse else (0.1, 0.3)

    def table(x, y):
        return 100e-12 * (1 + heights[0] * max(0.0, 1 - 2 * abs(x - 0.5)) + heights[1] * max(0.0, 1 - 2 * abs(x - 1.5)))
    result = cells.refine([0.0, 1.0, 2.0], [0.0, 1.0], grid_simulator(table), 4)
    assert len(result.xs) == 4
    assert (0.5 in result.xs) is first_worse and (1.5 in result.xs) is not first_worse
    # the other bend stays as a listed miss
    left = [point for _, point, ratio in result.misses if ratio > 1]
    assert any(point[0] == (1.5 if first_worse else 0.5) for point in left)


def test_refine_stops_at_the_point_count_and_lists_the_miss():
    result = cells.refine([0.0, 1.0], [0.0, 1.0], grid_simulator(lambda x, y: 1e-12 * (10 + 1000 * x ** 8)), 4)
    assert len(result.xs) == 4
    assert result.misses and all(ratio > 1 for _, _, ratio in result.misses)


def test_refine_simulates_each_point_once():
    calls = []
    cells.refine([0.0, 1.0, 2.0], [0.0, 1.0], grid_simulator(lambda x, y: 1e-12 * (10 + 50 * x ** 3), calls), 6)
    points = [point for call in calls for point in call]
    assert len(points) == len(set(points))


def test_refine_fails_on_a_point_the_simulator_left_out():
    def simulate(points):
        return {point: {"time|a_x|cell_rise": 1e-12} for point in points[1:]}
    with pytest.raises(cells.CellError, match="not simulated"):
        cells.refine([0.0, 1.0], [0.0, 1.0], simulate, 4)


def test_refine_refuses_a_start_grid_past_the_count():
    with pytest.raises(ValueError):
        cells.refine([0.0, 1.0, 2.0], [0.0, 1.0], grid_simulator(lambda x, y: 1e-12), 2)


# bisection

def threshold_evaluator(thresholds, calls=None):
    def evaluate(trials):
        if calls is not None:
            calls.append(len(trials))
        return [cells.Trial(value >= thresholds[key], None, "") for key, value in trials]
    return evaluate


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bisection_finds_each_least_passing_value(order):
    thresholds = {"a": 0.123, "b": -0.4567}
    bounds = {key: (-1.0, 1.0) for key in order}
    found = cells.bisect_least(threshold_evaluator(thresholds), bounds, 16)
    for key in order:
        assert thresholds[key] <= found[key] <= thresholds[key] + 2.0 / 2 ** 16


def test_bisection_runs_a_fixed_count_of_steps():
    calls = []
    cells.bisect_least(threshold_evaluator({"a": 0.3}, calls), {"a": (0.0, 1.0)}, 7)
    # the upper end, then one call a step; a middle failed, so the lower end never runs
    assert calls == [1] + [1] * 7


def test_bisection_runs_the_lower_end_last_where_every_middle_worked():
    calls = []
    found = cells.bisect_least(threshold_evaluator({"a": 0.01, "b": 0.3}, calls), {"a": (0.0, 1.0), "b": (0.0, 1.0)}, 4)
    assert found == {"a": 0.0625, "b": 0.3125}
    assert calls == [2] + [2] * 4 + [1]


@pytest.mark.parametrize("thresholds, bounds", [
    ({"a": -2.0}, {"a": (-1.0, 1.0)}),  # works at the lower end already
    ({"a": 2.0}, {"a": (-1.0, 1.0)}),  # fails at the upper end
])
def test_bisection_fails_where_the_ends_do_not_bracket(thresholds, bounds):
    with pytest.raises(cells.CellError, match="must fail at"):
        cells.bisect_least(threshold_evaluator(thresholds), bounds, 4)


# the pass criterion of a constraint trial

SETUP = cells.Search(cells.Check("D", "CLK", "setup_rising", ("rise", "fall")), "rise", 10e-12, 10e-12)
REMOVAL = cells.Search(cells.Check("RESET_B", "CLK", "removal_rising", ("rise",)), "rise", 10e-12, 10e-12)
OWN = {"c2q": "p0_c2q", "end": "p0_end", "before": "p0_before", "peak": "p0_peak"}


def trial_result(c2q=200e-12, end=1.2, before=0.0, peak=1.2, failed=None):
    measures = {"p0_end": end, "p0_before": before, "p0_peak": peak}
    if c2q is not None:
        measures["p0_c2q"] = c2q
    return {"measures": measures, "failed": failed or {}}


@pytest.mark.parametrize("delay, works", [(219.9e-12, True), (220.1e-12, False)])
def test_push_out_just_inside_and_just_past(delay, works):
    trial = cells.judge(SETUP, trial_result(c2q=delay), OWN, 1.2, 200e-12)
    assert trial.works is works


def test_q_that_never_crosses_fails():
    trial = cells.judge(SETUP, trial_result(c2q=None, failed={"p0_c2q": "no crossing found"}), OWN, 1.2, 200e-12)
    assert not trial.works and "does not cross" in trial.reason


@pytest.mark.parametrize("end, works", [(1.2 * 0.901, True), (1.2 * 0.899, False)])
def test_end_level_just_inside_and_just_past(end, works):
    assert cells.judge(SETUP, trial_result(end=end), OWN, 1.2, 200e-12).works is works


def test_wrong_start_level_is_an_error_not_a_failed_trial():
    with pytest.raises(cells.CellError, match="before the clock edge"):
        cells.judge(SETUP, trial_result(before=1.2), OWN, 1.2, 200e-12)


@pytest.mark.parametrize("peak, works", [(0.119, True), (0.121, False)])
def test_removal_works_while_q_stays_low(peak, works):
    result = trial_result(c2q=None, end=0.0, peak=peak)
    assert cells.judge(REMOVAL, result, {key: OWN[key] for key in ("end", "before", "peak")}, 1.2, None).works is works


def test_missing_measure_fails():
    result = trial_result()
    del result["measures"]["p0_end"]
    with pytest.raises(KeyError):
        cells.judge(SETUP, result, OWN, 1.2, 200e-12)


# edges, states and areas

def test_ramp_follows_the_slew_thresholds_and_derate(tmp_path):
    header = devices.liberty_header("sky130A")
    assert header.ramp_s("rise", 60e-12) == pytest.approx(100e-12, rel=1e-12)
    derated = kits.LibertyHeader(**{**header.__dict__, "slew_derate": 0.5})
    assert derated.ramp_s("rise", 60e-12) == pytest.approx(50e-12, rel=1e-12)


def test_flip_flop_program_moves_q_both_ways_on_the_clock():
    spec = cells.cell_spec("ihp-sg13g2", "sg13g2_dfrbp_1")
    plan = cells.program(spec)
    levels, seen = plan.outputs, []
    for segment in plan.segments:
        for pin, edge in cells.changes(levels, segment).items():
            seen.append((segment.pin, pin, edge, segment.fast))
        levels = dict(segment.levels)
    timed = [entry[:3] for entry in seen if not entry[3]]
    for edge in ("rise", "fall"):
        assert ("CLK", "Q", edge) in timed
    # the clear once with CLK low and once with CLK high
    assert timed.count(("RESET_B", "Q", "fall")) == 2 and timed.count(("RESET_B", "Q_N", "rise")) == 2


# clear arcs in each state of CLK

IHP_FLOP = ("ihp-sg13g2", "sg13g2_dfrbp_1")


def clock_levels(plan):
    """Level of CLK while each segment's own edge moves."""
    level, out = plan.inputs["CLK"], []
    for segment in plan.segments:
        out.append(level)
        if segment.pin == "CLK":
            level = 1 if segment.edge == "rise" else 0
    return out


def test_clear_arcs_in_both_clock_states():
    spec = cells.cell_spec(*IHP_FLOP)
    clears = [arc for arc in spec.arcs if arc.related == "RESET_B"]
    assert sorted((arc.pin, arc.condition, arc.power) for arc in clears) == [
        ("Q", "!CLK", False), ("Q", "CLK", True), ("Q_N", "!CLK", False), ("Q_N", "CLK", True)]
    assert all(arc.timing_type == "clear" for arc in clears)
    assert len({arc.label for arc in spec.arcs}) == len(spec.arcs) == 6
    # no other arc depends on a state
    assert all(not arc.when for kit in ("sky130A", "ihp-sg13g2") for other in cells.cell_specs(kit)
               for arc in other.arcs if arc.related != "RESET_B")


@pytest.mark.parametrize("quiet", [True, False])
def test_each_clear_arc_is_timed_in_its_own_clock_state(quiet):
    spec = cells.cell_spec(*IHP_FLOP)
    plan = cells.program(spec, quiet)
    timed = cells.timed_segments(spec, plan)
    levels = clock_levels(plan)
    clears = {(arc.pin, arc.when): plan.segments[number] for (arc, _), number in timed.items() if arc.related == "RESET_B"}
    assert {key: segment.name for key, segment in clears.items()} == {
        ("Q", (("CLK", 0),)): "clear_clock_low", ("Q_N", (("CLK", 0),)): "clear_clock_low",
        ("Q", (("CLK", 1),)): "clear", ("Q_N", (("CLK", 1),)): "clear"}
    for (arc, edge), number in timed.items():
        segment = plan.segments[number]
        assert segment.pin == arc.related and not segment.fast
        for pin, level in arc.when:
            assert pin == "CLK" and levels[number] == level, (arc.label, segment.name)


@pytest.mark.parametrize("quiet", [True, False])
def test_clear_with_clock_low_comes_last(quiet):
    spec = cells.cell_spec(*IHP_FLOP)
    segments = cells.program(spec, quiet).segments
    names = [segment.name for segment in segments]
    assert names[names.index("clear"):] == ["clear", "clear_release", "clock_release_3", "load_one_2",
                                            "load_one_release", "clear_clock_low"]
    # the release of the clear takes its indexed transition only where the library reads its energy
    assert segments[names.index("clear_release")].fast is not quiet


def test_a_missing_clock_state_fails():
    spec = cells.cell_spec(*IHP_FLOP)
    plan = cells.program(spec)
    dropped = ("clock_release_3", "load_one_2", "load_one_release", "clear_clock_low")
    short = cells.Program(plan.inputs, plan.outputs, tuple(s for s in plan.segments if s.name not in dropped))
    with pytest.raises(cells.CellError, match="no segment times reset_b_q_clk_low fall, reset_b_q_n_clk_low rise$"):
        cells.timed_segments(spec, short)
    with pytest.raises(cells.CellError, match="no segment times reset_b_q_clk_low fall"):
        cells.arc_deck(IHP_FLOP[0], spec, [cells.Point(10e-12, 5e-15, "Q")], cells.conditions(IHP_FLOP[0]), plan=short)


def test_a_clear_in_a_state_without_its_arc_fails():
    spec = cells.cell_spec(*IHP_FLOP)
    high_only = dataclasses.replace(spec, arcs=tuple(arc for arc in spec.arcs if arc.when != (("CLK", 0),)))
    with pytest.raises(cells.CellError, match="segment clear_clock_low moves Q from RESET_B with CLK=0 D=1, where "
                                              "none of its arcs holds"):
        cells.timed_segments(high_only, cells.program(spec))


@pytest.mark.parametrize("loaded", ["Q", "Q_N"])
def test_arc_deck_measures_each_clear_in_its_own_segment(loaded):
    kit, name = IHP_FLOP
    spec = cells.cell_spec(kit, name)
    plan = cells.arc_deck(kit, spec, [cells.Point(10e-12, 5e-15, loaded)], cells.conditions(kit))
    names = [segment.name for segment in plan.segments]
    found = {key: names[number] for _, kind, number, key in plan.items[0] if kind in ("time", "transition")}
    pin = loaded.lower()
    delay, transition = cells.TABLE_NAMES["fall" if loaded == "Q" else "rise"]
    for state, segment in (("low", "clear_clock_low"), ("high", "clear")):
        assert found[(f"reset_b_{pin}_clk_{state}", delay)] == segment
        assert found[(f"reset_b_{pin}_clk_{state}", transition)] == segment
    assert len(found) == 8


def test_leakage_states_of_a_flip_flop_with_a_clear():
    spec = cells.cell_spec("ihp-sg13g2", "sg13g2_dfrbp_1")
    states = cells.leakage_states(spec)
    # RESET_B low leaves only Q = 0
    assert len(states) == 4 * 2 + 4 * 1
    assert all(state.q == 0 for state in states if dict(state.inputs)["RESET_B"] == 0)
    assert states[0].when(spec) == "!CLK&!D&!RESET_B&!Q"


def test_output_levels_follow_the_functions():
    spec = cells.cell_spec("sky130A", "sky130_fd_sc_hd__clkinv_4")
    assert cells.output_levels(spec, cells.State((("A", 1),))) == {"Y": 0}
    flop = cells.cell_spec("ihp-sg13g2", "sg13g2_dfrbp_1")
    state = cells.State((("CLK", 0), ("D", 1), ("RESET_B", 1)), q=1)
    assert cells.output_levels(flop, state) == {"Q": 1, "Q_N": 0}


def test_unknown_cell_and_kit():
    with pytest.raises(cells.CellError, match="not characterized"):
        cells.cell_spec("sky130A", "sky130_fd_sc_hd__buf_1")
    with pytest.raises(cells.CellError):
        cells.cell_specs("nokit")


def test_area_from_the_kit_lef():
    assert liberty.cell_area_um2("sky130A", "sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72, rel=1e-12)
    assert liberty.cell_area_um2("ihp-sg13g2", "sg13g2_inv_4") == pytest.approx(2.88 * 3.78, rel=1e-12)


@pytest.mark.parametrize("text, match", [
    ("MACRO one\n  SIZE 1.0 BY 2.0 ;\nEND one\n", "no SIZE of MACRO two"),
    ("MACRO two\n  SIZE 1.0 BY ;\nEND two\n", "is not 'SIZE w BY h ;'"),
    ("MACRO two\n  SIZE -1.0 BY 2.0 ;\nEND two\n", "not positive"),
])
def test_garbled_lef_fails(tmp_path, text, match):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(cells.CellError, match=match):
        liberty.cell_area_um2("sky130A", "two", path)


# decks that stop on a too small time step

def fake_runner(stops, calls):
    """A stand-in for spice.run: a deck whose text is in `stops` fails as ngspice does on a too small step."""
    def run(decks, jobs=None, root=None):
        calls.append([deck.text for deck in decks])
        failures = [deck.text for deck in decks if deck.text in stops]
        if failures:
            raise cells.spice.SpiceError(f"{len(failures)} of {len(decks)} decks failed\ndeck {failures[0]}: ngspice "
                                         "reported: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return [{"measures": {"text": deck.text}} for deck in decks]
    return run


def make(item, trtol):
    return cells.spice.Deck(text=f"{item} at {trtol:g}")


def test_decks_that_run_need_one_run_each(monkeypatch):
    calls = []
    monkeypatch.setattr(cells.spice, "run", fake_runner(set(), calls))
    ran = cells.run_decks(make, ["a", "b"], jobs=2)
    assert [result["measures"]["text"] for result, _ in ran] == ["a at 1", "b at 1"]
    assert sorted(calls) == [["a at 1"], ["b at 1"]]


def test_a_stopped_deck_runs_again_looser_and_only_it(monkeypatch):
    calls = []
    monkeypatch.setattr(cells.spice, "run", fake_runner({"b at 1"}, calls))
    ran = cells.run_decks(make, ["a", "b", "c"], jobs=2)
    assert [result["measures"]["text"] for result, _ in ran] == ["a at 1", "b at 2", "c at 1"]
    assert sorted(calls) == [["a at 1"], ["b at 1"], ["b at 2"], ["c at 1"]]


def test_a_deck_that_stops_at_every_tolerance_fails(monkeypatch):
    monkeypatch.setattr(cells.spice, "run", fake_runner({"a at 1", "a at 2", "a at 7"}, []))
    with pytest.raises(cells.spice.SpiceError, match="Timestep too small"):
        cells.run_decks(make, ["a"])


def test_another_failure_is_not_retried(monkeypatch):
    calls = []

    def run(decks, jobs=None, root=None):
        calls.append(decks)
        raise cells.spice.SpiceError("deck a: measure p0_d1_x was not printed")
    monkeypatch.setattr(cells.spice, "run", run)
    with pytest.raises(cells.spice.SpiceError, match="was not printed"):
        cells.run_decks(make, ["a"])
    assert len(calls) == 1


def test_shared_slots_serve_every_part_and_cannot_nest(monkeypatch):
    calls = []
    monkeypatch.setattr(cells.spice, "run", fake_runner(set(), calls))
    with cells.shared_slots(2):
        assert cells._slots is not None
        cells.run_decks(make, ["a"])
        with pytest.raises(cells.CellError, match="already shared"):
            with cells.shared_slots(2):
                pass
    assert cells._slots is None and calls == [["a at 1"]]


# which segment feeds each power table

def test_power_segments_of_a_flip_flop_with_a_clear():
    spec = cells.cell_spec("ihp-sg13g2", "sg13g2_dfrbp_1")
    quiet = liberty.quiet_segments(spec)
    assert quiet == {("D", "rise"): "d_rise", ("CLK", "fall"): "clock_fall", ("D", "fall"): "d_fall",
                     ("CLK", "rise"): "clock_rise_quiet", ("RESET_B", "rise"): "clear_release"}
    clock_q = spec.arc("Q", "CLK")
    assert liberty.arc_segments(spec, clock_q) == {"rise": "clock_q_rise", "fall": "clock_q_fall"}
    assert liberty.arc_segments(spec, spec.arc("Q_N", "RESET_B", {"CLK": 1})) == {"rise": "clear"}
    assert liberty.arc_segments(spec, spec.arc("Q_N", "RESET_B", {"CLK": 0})) == {"rise": "clear_clock_low"}
    assert liberty.arc_segments(spec, spec.arc("Q", "RESET_B", {"CLK": 0})) == {"fall": "clear_clock_low"}


def fake_flop_data(kit, name):
    """Characterization figures of a flip-flop made up so that each arc's tables and each segment's energy differ."""
    spec = cells.cell_spec(kit, name)
    xs, ys = (10e-12, 50e-12), (1e-15, 5e-15)
    figures = {}
    for number, arc in enumerate(spec.arcs):
        for edge in arc.edges:
            for kind, table in enumerate(cells.TABLE_NAMES[edge]):
                figures[f"time|{arc.label}|{table}"] = (number + 1) * 100e-12 + kind * 10e-12
    for loaded in spec.outputs:
        for number, segment in enumerate(cells.program(spec).segments):
            figures[f"energy|{loaded}|{segment.name}"] = (number + 1) * 1e-15
            figures[f"length|{loaded}|{segment.name}"] = 1e-9
    known = {(x, y): dict(figures) for x in xs for y in ys}
    return liberty.CellData(spec, 10.0, cells.Refined(xs, ys, known, [], 1),
                            {search: 20e-12 for search in cells.searches(kit, spec)},
                            {state: 1e-9 for state in cells.leakage_states(spec)}, {pin: 2e-15 for pin in spec.inputs})


def test_library_writes_each_clear_arc_with_its_state(tmp_path):
    kit, name = IHP_FLOP
    data = fake_flop_data(kit, name)
    path = tmp_path / "flop.lib"
    path.write_text(liberty.library_text(kit, [data], "test"))
    spec = data.spec
    for number, arc in enumerate(spec.arcs):
        if arc.related != "RESET_B":
            continue
        state = dict(arc.when)
        assert state and arc.condition == ("CLK" if state["CLK"] else "!CLK")
        for kind, table in enumerate(cells.TABLE_NAMES[arc.edges[0]]):
            _, _, values = mapping.delay_table(path, name, table, pin=arc.pin, related="RESET_B", state=state)
            assert values == [[pytest.approx((number + 1) * 100e-12 + kind * 10e-12)] * 2] * 2, (arc.label, table)
    text = path.read_text()
    assert text.count('when : "CLK";') == 2 and text.count('when : "!CLK";') == 2
    assert "sdf_cond" not in text
    # one internal power of RESET_B, from the clear with CLK high
    powers = re.findall(r'internal_power \(\) \{\s*related_pin : "RESET_B";\s*fall_power \(\S+\) \{\s*values \( \\\s*"([^"]*)"',
                        text)
    segments = [segment.name for segment in cells.program(spec).segments]
    leakage = 1e-9 * 1e-9
    assert len(powers) == 1
    assert float(powers[0].split(",")[0]) == pytest.approx(((segments.index("clear") + 1) * 1e-15 - leakage) / 1e-12)
    assert set(mapping.read_cells(path)) == {name}


def test_power_segments_of_an_inverter():
    spec = cells.cell_spec("sky130A", "sky130_fd_sc_hd__clkinv_4")
    assert liberty.quiet_segments(spec) == {}
    assert liberty.arc_segments(spec, spec.arcs[0]) == {"fall": "a_rise", "rise": "a_fall"}


def test_internal_energy_takes_off_leakage_and_the_charged_load():
    spec = cells.cell_spec("sky130A", "sky130_fd_sc_hd__buf_8")
    point = (100e-12, 10e-15)
    known = {point: {"energy|X|a_rise": 100e-15, "length|X|a_rise": 10e-9}}
    arcs = cells.Refined((100e-12,), (10e-15,), known, [], 1)
    states = {cells.State((("A", 0),)): 0.5e-9, cells.State((("A", 1),)): 1.5e-9}
    data = liberty.CellData(spec, 1.0, arcs, {}, states, {"A": 1e-15})
    # 100 fJ less 1 nW over 10 ns, less 10 fF at 1.8 V squared where X rises
    rising = liberty.internal_energy(data, 1.8, "X", "a_rise", True, *point)
    falling = liberty.internal_energy(data, 1.8, "X", "a_rise", False, *point)
    assert rising == pytest.approx(100e-15 - 0.01e-15 - 32.4e-15, rel=1e-12, abs=0)
    assert falling == pytest.approx(100e-15 - 0.01e-15, rel=1e-12, abs=0)


def test_deck_groups_keep_loads_together():
    points = [cells.Point(transition, load, "X") for load in (0.5e-15, 1e-15, 5e-15, 600e-15)
              for transition in (10e-12, 50e-12, 200e-12)]
    groups = cells.deck_groups(points[::-1], 4)
    assert [[(point.load, point.transition) for point in group] for group in groups] == [
        [(0.5e-15, 10e-12), (0.5e-15, 50e-12), (0.5e-15, 200e-12), (1e-15, 10e-12)],
        [(1e-15, 50e-12), (1e-15, 200e-12)],
        [(5e-15, 10e-12), (5e-15, 50e-12), (5e-15, 200e-12)],
        [(600e-15, 10e-12), (600e-15, 50e-12), (600e-15, 200e-12)],
    ]


def grid_data(name, missed):
    spec = cells.CellSpec(name, ("A",), (("X", "A"),), ())
    misses = [("time|a_x|cell_fall", (1.5e-9, 10.625e-15), 1.107)] if missed else []
    return liberty.CellData(spec, 1.0, cells.Refined((1e-9, 2e-9), (1e-15, 2e-14), {}, misses, 1), {}, {}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_whose_grid_misses_is_left_out(order):
    datas = [grid_data("kept", False), grid_data("missed", True)][::order]
    kept, lines = liberty.split_misses(datas)
    assert [data.spec.name for data in kept] == ["kept"]
    assert len(lines) == 1
    assert lines[0].startswith("missed left out of the library: time a_x cell_fall at 1500 ps and 10.62 fF lies 1.107")


def test_the_lib_command_writes_the_cells_that_pass_and_fails(tmp_path, monkeypatch, capsys):
    from whirl import __main__ as command

    written = []

    def library_text(kit, datas, text, *rest):
        written.extend(data.spec.name for data in datas)
        return "library\n"
    monkeypatch.setattr(liberty, "characterize_library",
                        lambda kit, **keywords: [grid_data("kept", False), grid_data("missed", True)])
    monkeypatch.setattr(liberty, "library_text", library_text)
    assert command.main(["lib", "--kit", "sky130A", "--out", str(tmp_path)]) == 1
    assert written == ["kept"]
    assert "grid miss: missed left out of the library" in capsys.readouterr().err
    assert liberty.library_path("sky130A", tmp_path).read_text() == "library\n"


def test_the_lib_command_passes_where_every_grid_meets_its_bound(tmp_path, monkeypatch):
    from whirl import __main__ as command

    monkeypatch.setattr(liberty, "characterize_library", lambda kit, **keywords: [grid_data("kept", False)])
    monkeypatch.setattr(liberty, "library_text", lambda kit, datas, text, *rest: "library\n")
    assert command.main(["lib", "--kit", "sky130A", "--out", str(tmp_path)]) == 0


def test_a_cell_that_misses_at_a_new_corner_is_left_out_and_the_rest_written(tmp_path, monkeypatch, capsys):
    from whirl import __main__ as command

    asked = []

    def characterize(kit, **keywords):
        asked.append(keywords)
        return [grid_data("kept", False), grid_data("missed", True)]
    monkeypatch.setattr(liberty, "characterize_library", characterize)
    monkeypatch.setattr(liberty, "library_text", lambda kit, datas, text, at, part: f"{[d.spec.name for d in datas]} "
                                                                                   f"{at.corner.name} {part}\n")
    assert command.main(["lib", "--kit", "ihp-sg13g2", "--corner", "slow", "--out", str(tmp_path)]) == 0
    assert asked[0]["at"].corner == corners.corner("ihp-sg13g2", "slow") and asked[0]["names"] is None
    path = liberty.library_path("ihp-sg13g2", tmp_path, corners.corner("ihp-sg13g2", "slow"))
    assert path.name == "whirl_sg13g2_ss.lib" and path.read_text() == "['kept'] slow \n"
    summary = json.loads((path.parent / "summary.json").read_text())
    assert (summary["cells"]["kept"]["kept"], summary["cells"]["missed"]["kept"]) == (True, False)
    assert summary["cells"]["missed"]["misses"][0][1] == pytest.approx(1.107, abs=1e-3)
    err = capsys.readouterr().err
    assert "grid miss: missed left out of the library" in err and "left out of whirl_sg13g2_ss.lib" in err
    # the drivers alone
    assert command.main(["lib", "--kit", "sky130A", "--corner", "ff", "--part", "drivers", "--out", str(tmp_path)]) == 0
    assert asked[1]["names"] == ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkinv_4")
    assert (tmp_path / "sky130A_ff_drivers" / "whirl_sky130A_ff_drivers.lib").is_file()
    with pytest.raises(SystemExit):
        command.main(["lib", "--kit", "sky130A", "--part", "flops"])
    assert command.main(["lib", "--kit", "sky130A", "--corner", "nocorner", "--out", str(tmp_path)]) == 2


# figures of the committed libraries that the sign-off does not simulate

LIBRARIES = {
    "sky130A": Path(__file__).parent.parent / "lib" / "sky130A_tt" / "whirl_sky130A_tt.lib",
    "ihp-sg13g2": Path(__file__).parent.parent / "lib" / "ihp-sg13g2_tt" / "whirl_sg13g2_tt.lib",
}


def cell_text(kit, cell):
    text = LIBRARIES[kit].read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def index_values(kit, template, index):
    text = LIBRARIES[kit].read_text()
    block = text[text.index(f"({template}) {{"):]
    found = re.search(rf'index_{index} \("([^"]*)"\);', block[:block.index("}")])
    return [float(value) for value in found.group(1).split(",")]


@pytest.mark.parametrize("kit", sorted(LIBRARIES))
def test_limits_are_the_ends_of_each_grid(kit):
    for spec in cells.cell_specs(kit):
        text = cell_text(kit, spec.name)
        loads = index_values(kit, f"{spec.name}_delay", 2)
        transitions = index_values(kit, f"{spec.name}_delay", 1)
        assert [float(value) for value in re.findall(r"max_capacitance : (\S+);", text)] == [loads[-1]] * len(spec.outputs)
        assert [float(value) for value in re.findall(r"max_transition : (\S+);", text)] == [transitions[-1]] * len(spec.inputs)


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("point", [(1050e-12, 27.5e-15), (1300e-12, 20e-15)])
def test_buf_8_at_the_centre_of_a_grid_cell(point, table):
    # 1050 ps and 27.5 fF lie halfway across the start grid's cell of 600 to 1500 ps and 5 to 50 fF in
    # both axes, where the curvatures of the transition and the load add up. A grid that holds that
    # centre makes it a grid point, so 1300 ps and 20 fF, off the grid and the probes of either, stay.
    kit, cell = "sky130A", "sky130_fd_sc_hd__buf_8"
    transitions, loads, values = mapping.delay_table(mapping.COMMITTED[kit], cell, table)
    library = cells.interpolate(transitions, loads, values, *point)

    simulate = cells.arc_simulator(kit, cells.cell_spec(kit, cell), cells.conditions(kit), jobs=1)
    simulated = simulate([point])[point][f"time|a_x|{table}"]
    assert abs(library - simulated) <= max(0.05 * simulated, 2e-12), (library, simulated)


# driver tables against converged runs

DRIVER_LIBRARIES = {
    ("ihp-sg13g2", "typ"): Path(__file__).parent.parent / "lib" / "ihp-sg13g2_tt" / "whirl_sg13g2_tt.lib",
    ("ihp-sg13g2", "slow"): Path(__file__).parent.parent / "lib" / "ihp-sg13g2_ss_drivers" / "whirl_sg13g2_ss_drivers.lib",
    ("sky130A", "ss"): Path(__file__).parent.parent / "lib" / "sky130A_ss_drivers" / "whirl_sky130A_ss_drivers.lib",
}


def driver_figure(kit, corner_name, cell, table, transition, load, largest_step):
    # A straight ramp on A whose time between the slew thresholds is the index transition, and a
    # lumped capacitor on the output. The deck is written here, apart from the characterization's.
    at = cells.conditions(kit, corners.corner(kit, corner_name))
    header, vdd = at.header, at.vdd
    input_pin, output_pin = cells.driver_pins(cell)
    kind = "delay" if table.startswith("cell_") else "transition"
    edge = table.removeprefix("cell_").removesuffix("_transition")
    input_edge = {"rise": "fall", "fall": "rise"}[edge] if cells.is_inverting(kit, cell) else edge
    ramp = header.ramp_s(input_edge, transition)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    if kind == "transition":
        first, second = (header.slew_lower, header.slew_upper) if edge == "rise" else (header.slew_upper, header.slew_lower)
        measure = (f"meas tran figure trig v(y) val={first[edge] * vdd!r} {edge}=1 "
                   f"targ v(y) val={second[edge] * vdd!r} {edge}=1")
    else:
        measure = (f"meas tran figure trig v(a) val={header.input_threshold[input_edge] * vdd!r} {input_edge}=1 "
                   f"targ v(y) val={header.output_threshold[edge] * vdd!r} {edge}=1")
    deck_text = "\n".join([
        f"converged run of a driver's {table}",
        devices.models_line(kit, at.corner),
        cells.netlist_line(kit),
        f".temp {at.temperature:g}",
        ".option reltol=1e-4 trtol=1",
        f"vdd vdd 0 {vdd:g}",
        f"va a 0 pwl(0 {start:g} 0.2n {start:g} {0.2e-9 + ramp!r} {end:g})",
        cells.instance(kit, cell, "driver", {input_pin: "a", output_pin: "y"}),
        f"cy y 0 {load!r}",
        ".control",
        "save v(a) v(y)",
        f"tran 0.1p {0.2e-9 + ramp + 1.5e-9!r} 0 {largest_step!r}",
        measure,
        f"meas tran y_end find v(y) at={0.2e-9 + ramp + 1.4e-9!r}",
        ".endc",
        ".end",
    ]) + "\n"
    deck = spice.Deck(text=deck_text, measures=("figure", "y_end"), init=devices.init_lines(kit),
                      name=f"converged-{cell}")
    measured = spice.run_one(deck)["measures"]
    assert abs(measured["y_end"] - (vdd if edge == "rise" else 0.0)) < 0.01 * vdd
    return measured["figure"] / (header.slew_derate if kind == "transition" else 1.0)


def converged_figure(kit, corner_name, cell, table, transition, load):
    # halving the largest step from 1 ps moves the figure by no more than 0.02 ps
    fine = driver_figure(kit, corner_name, cell, table, transition, load, largest_step=1e-12)
    finer = driver_figure(kit, corner_name, cell, table, transition, load, largest_step=0.5e-12)
    assert abs(fine - finer) <= 0.02e-12, (fine, finer)
    return finer


@pytest.mark.parametrize("kit, corner_name, cell, table, point", [
    # midpoint of 50 to 200 ps at the smallest load, where the allowance is the 2 ps floor
    ("ihp-sg13g2", "slow", "sg13g2_buf_8", "rise_transition", (125e-12, 0.5e-15)),
    ("ihp-sg13g2", "slow", "sg13g2_buf_8", "fall_transition", (125e-12, 0.5e-15)),
    # where the table missed at trtol 1, then the centre of its grid cell of 50 to 125 ps and 5 to 16.25 fF
    ("sky130A", "ss", "sky130_fd_sc_hd__clkinv_4", "fall_transition", (87.5e-12, 10.625e-15)),
    # where the tables missed while only centres and midpoints were judged, at 0.4 and 0.2 of the grid
    # cell of 50 to 200 ps and 5 to 50 fF, and at 0.4 and 0.5 of the cell of 50 to 125 ps and 5 to 16.25 fF
    ("ihp-sg13g2", "typ", "sg13g2_buf_8", "cell_rise", (110e-12, 14e-15)),
    ("sky130A", "ss", "sky130_fd_sc_hd__clkinv_4", "fall_transition", (80e-12, 10.625e-15)),
])
def test_driver_table_against_a_converged_run(kit, corner_name, cell, table, point):
    converged = converged_figure(kit, corner_name, cell, table, *point)
    transitions, loads, values = mapping.delay_table(DRIVER_LIBRARIES[(kit, corner_name)], cell, table)
    library = cells.interpolate(transitions, loads, values, *point)
    assert abs(library - converged) <= max(0.05 * converged, 2e-12), \
        f"library {library * 1e12:.2f} ps, converged ngspice {converged * 1e12:.2f} ps"


@pytest.mark.parametrize("kit, corner_name, cell, table, point", [
    ("ihp-sg13g2", "slow", "sg13g2_buf_8", "rise_transition", (200e-12, 0.5e-15)),
    ("sky130A", "ss", "sky130_fd_sc_hd__clkinv_4", "fall_transition", (50e-12, 5e-15)),
])
def test_characterization_runs_come_near_a_converged_run_at_fast_edges(kit, corner_name, cell, table, point):
    # The runs that set a table and judge its refinement must lie within a twentieth of the
    # allowance of a converged run, or a table they judge to hold can still miss.
    converged = converged_figure(kit, corner_name, cell, table, *point)
    spec = cells.cell_spec(kit, cell)
    label = spec.arcs[0].label
    simulate = cells.arc_simulator(kit, spec, cells.conditions(kit, corners.corner(kit, corner_name)), jobs=1)
    run = simulate([point])[point][f"time|{label}|{table}"]
    allowance = max(0.05 * converged, 2e-12)
    assert abs(run - converged) <= 0.05 * allowance, \
        f"characterization {run * 1e12:.3f} ps, converged ngspice {converged * 1e12:.3f} ps"


@pytest.mark.parametrize("smallest_first", [True, False])
@pytest.mark.parametrize("share, fast", [(0.999, True), (1.001, False)])
def test_arc_decks_of_fast_edges_take_the_tighter_trtol(share, fast, smallest_first):
    # the deck's smallest load decides, whichever point holds it
    kit, cell = "sky130A", "sky130_fd_sc_hd__buf_8"
    spec = cells.cell_spec(kit, cell)
    smallest = share * cells.FAST_EDGE_RC_S / (spec.drive_kohm * 1e3)
    points = [cells.Point(50e-12, smallest, "X"), cells.Point(50e-12, 3 * smallest, "X")]
    points = points if smallest_first else points[::-1]
    plan = cells.arc_deck(kit, spec, points, cells.conditions(kit), trtol=2)
    expected = 2 * cells.FAST_TRTOL_SHARE if fast else 2
    assert re.search(r"^\.option reltol=\S+ trtol=(\S+)$", plan.deck.text, re.M).group(1) == f"{expected:g}"


def test_reset_release_energy_against_a_second_simulation():
    # The sign-off finds no input sequence that shows the energy of RESET_B, so a deck written here
    # releases RESET_B with Q cleared, CLK and D high as in the characterization, and integrates the
    # supply current over 2 ns, less the leakage just before. A fall of RESET_B clears Q and draws
    # tens of fJ, so a swapped edge falls far outside.
    kit, cell = "ihp-sg13g2", "sg13g2_dfrbp_1"
    header = devices.liberty_header(kit)
    vdd = header.nom_voltage
    transition = 50e-12
    ramp = header.ramp_s("rise", transition)
    text = cell_text(kit, cell)
    reset = text[text.index("    pin (RESET_B) {"):]
    values = re.search(r'rise_power \(\S+\) \{\s*values \("([^"]*)"\);', reset).group(1)
    index = index_values(kit, f"{cell}_pin_power", 1)
    assert index[1] == pytest.approx(transition / 1e-9, rel=1e-9)
    library = float(values.split(",")[1]) * 1e-12

    pins = {"Q": "q", "Q_N": "qn", "CLK": "clk", "D": "d", "RESET_B": "rb"}
    deck_text = "\n".join([
        "second simulation of the RESET_B release energy",
        devices.models_line(kit),
        cells.netlist_line(kit),
        f".temp {header.nom_temperature:g}",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 {vdd}",
        f"vd d 0 {vdd}",
        f"vrb rb 0 pwl(0 0 2n 0 {2e-9 + ramp!r} {vdd})",
        cells.instance(kit, cell, "flop", pins),
        "cq q 0 0.5f",
        ".control",
        "tran 1p 4.2n 0 2p",
        "meas tran charge integ i(vdd) from=2n to=4n",
        "meas tran leak avg i(vdd) from=1.5n to=1.95n",
        "meas tran q_end find v(q) at=4.1n",
        ".endc",
        ".end",
    ]) + "\n"
    deck = spice.Deck(text=deck_text, measures=("charge", "leak", "q_end"), init=devices.init_lines(kit),
                      name="second-reset-energy")
    measured = spice.run_one(deck)["measures"]
    assert measured["q_end"] < 0.01 * vdd
    second = -vdd * (measured["charge"] - measured["leak"] * 2e-9)
    assert library == pytest.approx(second, rel=0.1, abs=0.1e-15), (library, second)


# the clear arc of Q_N with CLK resting low

CLEAR_POINT = (30e-12, 27.5e-15)
# WHIRL_LIB names another ihp-sg13g2 typical library to hold beside the committed one, such as one just built
CLEAR_LIBRARIES = [pytest.param(LIBRARIES["ihp-sg13g2"], id="committed")] + (
    [pytest.param(Path(os.environ["WHIRL_LIB"]), id="WHIRL_LIB")] if os.environ.get("WHIRL_LIB") else [])


def clear_with_clock_low(kit, cell, transition, load):
    # A fast clock pulse stores Q = 1 and CLK then rests low while RESET_B falls at the table's
    # transition. The sequence is written here and runs through the characterization's own deck.
    spec = cells.cell_spec(kit, cell)
    arc = cells.Arc("Q_N", spec.clear, "clear", "negative_unate", ("rise",))
    spec = dataclasses.replace(spec, arcs=(arc,))
    low, high = (("Q", 0), ("Q_N", 1)), (("Q", 1), ("Q_N", 0))
    plan = cells.Program({"CLK": 0, "D": 0, spec.clear: 1}, None, (
        cells.Segment("load_zero", "CLK", "rise", True, low),
        cells.Segment("load_zero_release", "CLK", "fall", True, low),
        cells.Segment("d_rise", "D", "rise", True, low),
        cells.Segment("load_one", "CLK", "rise", True, high),
        cells.Segment("load_one_release", "CLK", "fall", True, high),
        cells.Segment("clear", spec.clear, "fall", False, low),
    ))
    at = cells.conditions(kit)
    point = cells.Point(transition, load, "Q_N")
    [(result, deck)] = cells.run_decks(
        lambda _, trtol: cells.arc_deck(kit, spec, [point], at, trtol=trtol, plan=plan), [None], jobs=1)
    [read] = cells.read_arc_deck(deck, result, spec, at)
    return read.times[(arc.label, "cell_rise")]


@pytest.mark.parametrize("path", CLEAR_LIBRARIES)
def test_clear_of_q_n_with_clock_low_against_the_library(path):
    kit, cell = "ihp-sg13g2", "sg13g2_dfrbp_1"
    transitions, loads, values = mapping.delay_table(path, cell, "cell_rise", pin="Q_N", related="RESET_B",
                                                     state={"CLK": 0})
    library = cells.interpolate(transitions, loads, values, *CLEAR_POINT)
    simulated = clear_with_clock_low(kit, cell, *CLEAR_POINT)
    assert abs(library - simulated) <= max(0.05 * simulated, 2e-12), \
        f"library {library * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps"


# refinement along the load axis, and on a table of both axes

def load_bend(centre, height):
    # a tent of the given share of 100 ps, centred on a load midpoint and zero at its neighbours
    return lambda x, y: 100e-12 * height * max(0.0, 1 - abs(y - centre) / 5.0)


def test_refine_adds_a_load_midpoint_where_only_the_load_axis_bends():
    bend = load_bend(15.0, 0.2)
    result = cells.refine([1.0, 2.0], [10.0, 20.0], grid_simulator(lambda x, y: 100e-12 + bend(x, y)), 6)
    assert result.xs == (1.0, 2.0)
    assert result.ys == (10.0, 15.0, 20.0)
    assert result.misses == []


@pytest.mark.parametrize("first_worse", [True, False])
def test_refine_takes_the_worst_load_midpoint_when_one_place_is_left(first_worse):
    # bends at loads 15 and 25 of unequal height; with room for one load the worse one goes in
    heights = (0.3, 0.1) if first_worse else (0.1, 0.3)
    low, high = load_bend(15.0, heights[0]), load_bend(25.0, heights[1])
    result = cells.refine([1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(lambda x, y: 100e-12 + low(x, y) + high(x, y)), 4)
    assert result.xs == (1.0, 2.0)
    assert result.ys == ((10.0, 15.0, 20.0, 30.0) if first_worse else (10.0, 20.0, 25.0, 30.0))
    left = {point[1] for _, point, ratio in result.misses if ratio > 1}
    assert left == {25.0 if first_worse else 15.0}


def bend_table(x, y, height_x, height_y):
    # bilinear part with four unequal corners, which interpolation follows exactly, and a bend in the
    # last interval of each axis, off the start grid, of the given shares of 100 ps
    plain = 100e-12 * (1 + 0.1 * x + 0.01 * y + 0.003 * x * y)
    bend_x = 100e-12 * height_x * max(0.0, 1 - 2 * abs(x - 1.5))
    bend_y = 100e-12 * height_y * max(0.0, 1 - abs(y - 25.0) / 5.0)
    return plain + bend_x + bend_y


def corners_table(x, y):
    return bend_table(x, y, 0.2, 0.3)


def test_corners_of_the_test_table_all_differ():
    corners = [corners_table(x, y) for x in (0.0, 2.0) for y in (10.0, 30.0)]
    assert len(set(corners)) == 4


def test_refine_follows_bends_of_both_axes_in_their_last_intervals():
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(corners_table), 6)
    assert result.xs == (0.0, 1.0, 1.5, 2.0)
    assert result.ys == (10.0, 20.0, 25.0, 30.0)
    assert result.misses == [] and result.rounds == 2


def test_refine_probes_off_the_grid_in_both_axes_and_agrees_with_the_interpolation():
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(corners_table), 6)
    name = "time|a_x|cell_rise"
    table = [[result.known[(x, y)][name] for y in result.ys] for x in result.xs]
    # every probed point off the final grid lies within the bound of the table's own interpolation
    probes = [point for point in result.known if point[0] not in result.xs or point[1] not in result.ys]
    assert {point[0] for point in probes} - set(result.xs) and {point[1] for point in probes} - set(result.ys)
    for x, y in probes:
        assert cells.misses(result.known[(x, y)][name], cells.interpolate(result.xs, result.ys, table, x, y)) <= 1


@pytest.mark.parametrize("first_worse", [True, False])
def test_refine_keeps_the_worst_midpoint_ratio_of_each_figure(first_worse):
    # bumps inside the bound at loads 15 and 25, unequal, so nothing is added and the larger is kept
    heights = (0.04, 0.02) if first_worse else (0.02, 0.04)
    low, high = load_bend(15.0, heights[0]), load_bend(25.0, heights[1])

    def simulate(points):
        return {(x, y): {"time|a_x|cell_rise": 100e-12 + low(x, y) + high(x, y), "time|a_x|cell_fall": 100e-12 * (1 + x)}
                for x, y in points}
    result = cells.refine([1.0, 2.0], [10.0, 20.0, 30.0], simulate, 6)
    assert result.ys == (10.0, 20.0, 30.0) and result.misses == []
    ratio, point = result.worst["time|a_x|cell_rise"]
    # the bump is 4 ps over 100 ps, and the allowance is 5% of the simulated 104 ps
    assert ratio == pytest.approx(4.0 / 5.2, rel=1e-9)
    assert point[1] == (15.0 if first_worse else 25.0)
    assert result.worst["time|a_x|cell_fall"][0] == pytest.approx(0.0, abs=1e-9)


# the centre of a grid cell

def test_refine_holds_a_cell_centre_where_the_bends_of_both_axes_add_up():
    # bends of 5 ps in the last interval of each axis: every one-axis midpoint of the start grid holds
    # its bound, while at the centre of the last cell (1.5, 25) both bends add up to 10 ps
    def table(x, y):
        return bend_table(x, y, 0.05, 0.05)
    name = "time|a_x|cell_rise"
    start_x, start_y = [0.0, 1.0, 2.0], [10.0, 20.0, 30.0]
    start = [[table(x, y) for y in start_y] for x in start_x]
    for point in ((1.5, 20.0), (1.5, 30.0), (1.0, 25.0), (2.0, 25.0)):
        assert cells.misses(table(*point), cells.interpolate(start_x, start_y, start, *point)) < 0.7
    assert cells.misses(table(1.5, 25.0), cells.interpolate(start_x, start_y, start, 1.5, 25.0)) > 1.2

    result = cells.refine(start_x, start_y, grid_simulator(table), 6)
    final = [[result.known[(x, y)][name] for y in result.ys] for x in result.xs]
    ratio = cells.misses(table(1.5, 25.0), cells.interpolate(result.xs, result.ys, final, 1.5, 25.0))
    assert ratio <= 1, (result.xs, result.ys, ratio)
    assert result.misses == []


def centre_bump(x, y, share, centre=(1.5, 25.0)):
    # a product of tents over one cell of the start grid, zero on every grid line, so no one-axis
    # midpoint sees it; at the centre it is the share of the plain table there
    tent = max(0.0, 1 - 2 * abs(x - centre[0])) * max(0.0, 1 - abs(y - centre[1]) / 5.0)
    return share * bend_table(*centre, 0.0, 0.0) * tent


def bump_table(*bumps):
    return lambda x, y: bend_table(x, y, 0.0, 0.0) + sum(centre_bump(x, y, *bump) for bump in bumps)


@pytest.mark.parametrize("share, ratio", [(0.0527, 1.0012), (0.0520, 0.9886)])
def test_refine_adds_a_centre_just_past_the_bound_and_not_one_just_inside(share, ratio):
    # the ratio at the centre is share / (0.05 (1 + share)), past 1 above a share of 0.05263
    name = "time|a_x|cell_rise"
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(bump_table((share,))), 6)
    assert result.misses == []
    if ratio > 1:
        assert result.xs == (0.0, 1.0, 1.5, 2.0) and result.ys == (10.0, 20.0, 25.0, 30.0)
        assert result.rounds == 2 and result.worst[name][0] < 1e-9
    else:
        assert result.xs == (0.0, 1.0, 2.0) and result.ys == (10.0, 20.0, 30.0) and result.rounds == 1
        assert result.worst[name] == (pytest.approx(ratio, abs=1e-4), (1.5, 25.0))

        # the summary of the library reads the centre as the worst point
        data = liberty.CellData(cells.CellSpec("kept", ("A",), (("X", "A"),), ()), 1.0, result, {}, {}, {})
        summary = liberty.summary([data], [data], corners.corner("sky130A"))
        assert summary["cells"]["kept"]["worst_point"] == pytest.approx(ratio, abs=1e-4)


@pytest.mark.parametrize("split_x, split_y, axes", [
    (99e-12, 97e-12, ("x",)),  # both splits would do, x leaves less
    (97e-12, 99e-12, ("y",)),
    (95.01e-12, 90e-12, ("x",)),  # the x split just inside
    (94.99e-12, 90e-12, ("x", "y")),  # just past, and the y split far past
    (90e-12, 95.01e-12, ("y",)),
    (90e-12, 94.99e-12, ("x", "y")),
])
def test_centre_axes_take_the_split_that_holds_the_centre(split_x, split_y, axes):
    assert cells.centre_axes(100e-12, split_x, split_y) == axes


@pytest.mark.parametrize("split_x, split_y, full, axes", [
    (99e-12, 97e-12, ("x",), ("y",)),  # the better split has no room, the other holds
    (97e-12, 99e-12, ("y",), ("x",)),
    (99e-12, 90e-12, ("x",), ("x",)),  # only the full axis would hold, so the centre stays a miss there
    (99e-12, 97e-12, ("x", "y"), ("x",)),
    (90e-12, 90e-12, ("x",), ("x", "y")),  # neither would
])
def test_centre_axes_skip_a_full_axis(split_x, split_y, full, axes):
    assert cells.centre_axes(100e-12, split_x, split_y, full) == axes


def test_refine_splits_one_axis_where_that_holds_the_centre():
    # bends of 5 ps on the transition axis and 2 ps on the load axis: the centre misses, and the
    # transition midpoint alone brings it within its bound
    name = "time|a_x|cell_rise"
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(lambda x, y: bend_table(x, y, 0.06, 0.02)), 6)
    assert result.xs == (0.0, 1.0, 1.5, 2.0) and result.ys == (10.0, 20.0, 30.0)
    assert result.misses == [] and result.worst[name][0] < 1


def test_refine_splits_the_axis_with_room_where_the_better_one_is_full():
    # as above, with the transition axis full, so the load midpoint holds the centre instead
    name = "time|a_x|cell_rise"
    result = cells.refine([0.0, 0.5, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(lambda x, y: bend_table(x, y, 0.06, 0.02)), 4)
    assert result.xs == (0.0, 0.5, 1.0, 2.0) and result.ys == (10.0, 20.0, 25.0, 30.0)
    assert result.misses == [] and result.worst[name][0] < 1


@pytest.mark.parametrize("first_worse", [True, False])
def test_refine_takes_the_worst_centre_when_one_place_is_left(first_worse):
    # centres of unequal misses in the first and the last cell; each axis has room for one point
    name = "time|a_x|cell_rise"
    heights = (0.3, 0.1) if first_worse else (0.1, 0.3)
    table = bump_table((heights[0], (0.5, 15.0)), (heights[1], (1.5, 25.0)))
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(table), 4)
    worse, other = ((0.5, 15.0), (1.5, 25.0)) if first_worse else ((1.5, 25.0), (0.5, 15.0))
    assert result.xs == tuple(sorted((0.0, 1.0, 2.0, worse[0])))
    assert result.ys == tuple(sorted((10.0, 20.0, 30.0, worse[1])))
    # the other centre stays as one listed miss
    assert [(figure, point) for figure, point, _ in result.misses] == [(name, other)]
    assert result.misses[0][2] > 1


def test_refine_lists_a_centre_that_misses_at_the_count_and_the_cell_is_left_out():
    name = "time|a_x|cell_rise"
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], grid_simulator(bump_table((0.2,))), 3)
    assert result.rounds == 1
    assert [(figure, point) for figure, point, _ in result.misses] == [(name, (1.5, 25.0))]
    assert result.misses[0][2] == pytest.approx(0.2 / (0.05 * 1.2), rel=1e-9)
    data = liberty.CellData(cells.CellSpec("missed", ("A",), (("X", "A"),), ()), 1.0, result, {}, {}, {})
    kept, lines = liberty.split_misses([data])
    assert kept == [] and len(lines) == 1 and lines[0].startswith("missed left out of the library")


def garbled_at_the_centre(change):
    def simulate(points):
        found = {point: {"time|a_x|cell_rise": bend_table(*point, 0.0, 0.0)} for point in points}
        if (0.5, 15.0) in found:
            change(found)
        return found
    return simulate


@pytest.mark.parametrize("change, match", [
    (lambda found: found.pop((0.5, 15.0)), "1 points were not simulated, the first at \\(0.5, 15.0\\)"),
    (lambda found: found[(0.5, 15.0)].update({"time|a_x|cell_rise": math.nan}), "at \\(0.5, 15.0\\) gave nan"),
    (lambda found: found[(0.5, 15.0)].update({"time|a_x|cell_rise": "1e-10"}), "gave '1e-10'"),
    (lambda found: found[(0.5, 15.0)].pop("time|a_x|cell_rise"), "gave None for time"),
])
def test_refine_fails_on_a_garbled_centre(change, match):
    with pytest.raises(cells.CellError, match=match):
        cells.refine([0.0, 1.0], [10.0, 20.0], garbled_at_the_centre(change), 4)


def test_refine_fails_where_the_simulation_gives_no_figures():
    with pytest.raises(cells.CellError, match="gave no figures"):
        cells.refine([0.0, 1.0], [10.0, 20.0], lambda points: {point: {} for point in points}, 4)


# points inside a grid cell

LAST_CELL = (1.0, 2.0, 20.0, 30.0)


def inside_point(box, fractions):
    return (box[0] + fractions[0] * (box[1] - box[0]), box[2] + fractions[1] * (box[3] - box[2]))


def inside_bump(x, y, share, at):
    # a product of tents reaching a tenth of the cell either way, so it is zero on the grid lines,
    # at the cell's centre and edge midpoints and at every other inside point
    return share * bend_table(*at, 0.0, 0.0) * max(0.0, 1 - 10 * abs(x - at[0])) * max(0.0, 1 - abs(y - at[1]))


def share_for(ratio):
    # the bump share whose point reads the given ratio of 5% of its own value
    return 0.05 * ratio / (1 - 0.05 * ratio)


def opening():
    # a centre bump between the closeness and the bound
    return share_for(0.5 * (1 + cells.CLOSE_SHARE))


def two_figures(closeness, inside):
    # cell_rise opens the cells to their inside points with bumps at their centres, and cell_fall
    # holds the bumps at inside points alone
    def simulate(points):
        return {(x, y): {"time|a_x|cell_rise": bump_table(*closeness)(x, y),
                         "time|a_x|cell_fall": bend_table(x, y, 0.0, 0.0) + sum(inside_bump(x, y, *bump) for bump in inside)}
                for x, y in points}
    return simulate


def test_split_reading_takes_the_half_cell_of_the_point():
    box = (1.0, 2.0, 20.0, 30.0)
    name = "time|a_x|cell_rise"
    known = {point: {name: bend_table(*point, 0.2, 0.3)} for point in
             [(x, y) for x in (1.0, 1.5, 2.0) for y in (20.0, 30.0)] + [(x, y) for x in (1.0, 2.0) for y in (25.0,)]}
    value = lambda point: known[point][name]
    for point in ((1.2, 27.0), (1.8, 22.0)):
        low, high = (1.0, 1.5) if point[0] < 1.5 else (1.5, 2.0)
        assert cells.split_reading(known, name, box, point, "x") == pytest.approx(hand_bilinear(
            low, high, 20.0, 30.0, value((low, 20.0)), value((low, 30.0)), value((high, 20.0)), value((high, 30.0)), *point))
        low, high = (20.0, 25.0) if point[1] < 25.0 else (25.0, 30.0)
        assert cells.split_reading(known, name, box, point, "y") == pytest.approx(hand_bilinear(
            1.0, 2.0, low, high, value((1.0, low)), value((1.0, high)), value((2.0, low)), value((2.0, high)), *point))
    # at the centre, the mean of the cell's two midpoints on the split axis
    assert cells.split_reading(known, name, box, (1.5, 25.0), "x") == pytest.approx(0.5 * (value((1.5, 20.0)) + value((1.5, 30.0))))


@pytest.mark.parametrize("above", [True, False])
def test_inside_points_run_where_the_cell_comes_just_past_its_closeness(above):
    calls = []
    closeness = ((share_for(cells.CLOSE_SHARE + (0.001 if above else -0.001)),),)
    at = inside_point(LAST_CELL, cells.INSIDE[0])
    simulate = two_figures(closeness, [(share_for(1.5), at)])
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], lambda points: calls.append(points) or simulate(points), 6)
    probed = at in {point for call in calls for point in call}
    assert probed is above
    if above:
        assert 1.5 in result.xs and 25.0 in result.ys
    else:
        # the cell reads under its closeness, so the miss inside stays unseen
        assert result.xs == (0.0, 1.0, 2.0) and result.ys == (10.0, 20.0, 30.0)
        assert result.worst["time|a_x|cell_fall"][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.001, 0.999])
def test_refine_adds_the_cell_midpoints_of_an_inside_point_just_past_the_bound(ratio):
    at = inside_point(LAST_CELL, cells.INSIDE[0])
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], two_figures(((opening(),),), [(share_for(ratio), at)]), 6)
    assert result.misses == []
    if ratio > 1:
        # neither split alone holds a point a tenth of the cell wide, so both axes split
        assert result.xs == (0.0, 1.0, 1.5, 2.0) and result.ys == (10.0, 20.0, 25.0, 30.0)
    else:
        assert result.xs == (0.0, 1.0, 2.0) and result.ys == (10.0, 20.0, 30.0)
        assert result.worst["time|a_x|cell_fall"] == (pytest.approx(ratio, rel=1e-9), at)


@pytest.mark.parametrize("first_worse", [True, False])
def test_refine_takes_the_worst_inside_point_when_one_place_is_left(first_worse):
    first_cell = (0.0, 1.0, 10.0, 20.0)
    first, last = inside_point(first_cell, cells.INSIDE[0]), inside_point(LAST_CELL, cells.INSIDE[-1])
    ratios = (1.6, 1.2) if first_worse else (1.2, 1.6)
    closeness = ((opening(), (0.5, 15.0)), (opening(), (1.5, 25.0)))
    simulate = two_figures(closeness, [(share_for(ratios[0]), first), (share_for(ratios[1]), last)])
    result = cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], simulate, 4)
    taken, other = (((0.5, 15.0), last) if first_worse else ((1.5, 25.0), first))
    assert result.xs == tuple(sorted((0.0, 1.0, 2.0, taken[0])))
    assert result.ys == tuple(sorted((10.0, 20.0, 30.0, taken[1])))
    assert [(figure, point) for figure, point, _ in result.misses] == [("time|a_x|cell_fall", other)]
    assert result.misses[0][2] == pytest.approx(min(ratios), rel=1e-9)


@pytest.mark.parametrize("change, match", [
    (lambda found, at: found.pop(at), "1 points were not simulated"),
    (lambda found, at: found[at].update({"time|a_x|cell_fall": math.nan}), "gave nan for time\\|a_x\\|cell_fall"),
    (lambda found, at: found[at].pop("time|a_x|cell_fall"), "gave None for time\\|a_x\\|cell_fall"),
])
def test_refine_fails_on_a_garbled_inside_point(change, match):
    at = inside_point(LAST_CELL, cells.INSIDE[0])
    simulate = two_figures(((opening(),),), [])

    def garbled(points):
        found = simulate(points)
        if at in found:
            change(found, at)
        return found
    with pytest.raises(cells.CellError, match=match):
        cells.refine([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], garbled, 6)


# PWL text of the cells' decks

def test_pwl_writes_each_point():
    text = cells._pwl([(0.0, 0.0), (1e-9, 1.8), (1.00000001e-9, 0.0)], "vtest")
    assert text == "0 0 1e-09 1.8 1.00000001e-09 0"


@pytest.mark.parametrize("points, match", [
    ([(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)], "must rise, got 1e-09 s then 1e-09 s"),
    ([(0.0, 0.0), (2e-9, 1.8), (1e-9, 0.0)], "must rise, got 2e-09 s then 1e-09 s"),
    # apart as numbers, equal once written
    ([(0.0, 0.0), (1e-9, 1.8), (1e-9 + 1e-19, 0.0)], "must rise, got 1e-09 s then 1e-09 s"),
    ([(-1e-15, 0.0), (1e-9, 1.8)], "before zero"),
    ([(0.0, 0.0), (float("nan"), 1.8)], "must be finite"),
    ([(0.0, 0.0), (1e-9, float("inf"))], "must be finite"),
    ([], "at least one point"),
])
def test_pwl_refuses_garbled_points(points, match):
    with pytest.raises(cells.CellError, match=f"vtest: .*{re.escape(match)}"):
        cells._pwl(points, "vtest")


def test_pwl_takes_rising_times_in_either_order_of_values():
    assert cells._pwl([(0.0, 1.8), (1e-9, 0.0)], "vtest") == "0 1.8 1e-09 0"
    assert cells._pwl([(0.0, 0.0), (1e-9, 1.8)], "vtest") == "0 0 1e-09 1.8"


def pwl_times(text):
    """Times of every PWL source in a deck, by source name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(v\S+) \S+ 0 pwl\(([^)]*)\)", line.strip())
        if match:
            words = match.group(2).split()
            assert len(words) % 2 == 0, line
            found[match.group(1)] = [float(word) for word in words[::2]]
    return found


def cell_decks(kit, spec):
    """Text of each characterization deck of a cell that carries PWL sources, and how many sources it has."""
    at = cells.conditions(kit)
    states = cells.leakage_states(spec)
    decks = [("leakage", cells.leakage_deck(kit, spec, states, at)[0].text, len(states) * len(spec.inputs))]
    points = [cells.Point(transition, load, spec.outputs[0]) for transition in (10e-12, 1.5e-9) for load in (0.5e-15, 600e-15)]
    decks.append(("arcs", cells.arc_deck(kit, spec, points, at).deck.text, len(points) * len(spec.inputs)))
    if spec.clock:
        jobs = [(search, offset * cells.search_span(search, at.header)) for search in cells.searches(kit, spec)
                for offset in (-1.0, 0.0, 1.0)]
        text = cells.constraint_deck(kit, spec, jobs, at, "constraint searches").deck.text
        decks.append(("constraints", text, len(jobs) * len(spec.inputs)))
        tied = {pin: "0" for pin in spec.inputs if pin != spec.clock}
        text = cells.pin_capacitance_deck(kit, spec.name, spec.clock, tied, at.temperature, at.vdd).text
        decks.append(("pin capacitance", text, 1))
    return decks


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_every_pwl_of_the_cells_decks_rises(kit):
    for spec in cells.cell_specs(kit):
        for part, text, count in cell_decks(kit, spec):
            sources = pwl_times(text)
            assert len(sources) == count, (spec.name, part, sorted(sources))
            for source, times in sources.items():
                assert times[0] == 0.0 and all(later > earlier for earlier, later in zip(times, times[1:])), \
                    (spec.name, part, source, times)


# the stored value of each flip-flop leakage state

FLOPS = {"sky130A": "sky130_fd_sc_hd__dfxtp_1", "ihp-sg13g2": "sg13g2_dfrbp_1"}


@pytest.mark.parametrize("kit", sorted(FLOPS))
def test_each_flip_flop_leakage_state_holds_its_q(kit):
    # characterize_leakage reads Q (and Q_N) of every state at the end of its own deck and fails
    # the cell where one is off its level, so a run that returns every state has held each q
    spec = cells.cell_spec(kit, FLOPS[kit])
    at = cells.conditions(kit)
    states = cells.leakage_states(spec)
    deck, names = cells.leakage_deck(kit, spec, states, at)
    end = re.search(rf"meas tran {names[0]['current']} avg \S+ from=\S+ to=(\S+)", deck.text).group(1)
    for index, own in enumerate(names):
        for pin in spec.outputs:
            assert f"meas tran {own[pin]} find v(p{index}_{pin.lower()}) at={end}" in deck.text
    powers = cells.characterize_leakage(kit, spec, at)
    assert list(powers) == states
    assert all(power > 0 for power in powers.values()), powers


def fake_leakage(monkeypatch, kit, readings, dropped=()):
    """A stand-in for run_decks on the leakage deck of a flip-flop: every output at its level unless
    `readings` gives (state index, pin) a voltage of its own, each supply drawing 1 nA, and the
    measures of `dropped` (state index, key) left out."""
    spec = cells.cell_spec(kit, FLOPS[kit])
    at = cells.conditions(kit)

    def run(make, items, jobs=None, root=None):
        [states] = items
        deck, names = make(states, cells.TRTOL)
        measures = {}
        for index, (state, own) in enumerate(zip(states, names)):
            levels = cells.output_levels(spec, state)
            for key, name in own.items():
                if (index, key) in dropped:
                    continue
                if key in levels:
                    measures[name] = readings.get((index, key), levels[key] * at.vdd)
                else:
                    measures[name] = -1e-9 if key == "current" else 0.0
        return [({"measures": measures}, (deck, names))]

    monkeypatch.setattr(cells, "run_decks", run)
    return spec, at, cells.leakage_states(spec)


def state_index(states, q, **inputs):
    return next(index for index, state in enumerate(states)
                if state.q == q and all(dict(state.inputs)[pin] == level for pin, level in inputs.items()))


@pytest.mark.parametrize("kit", sorted(FLOPS))
@pytest.mark.parametrize("q, share, works", [
    (1, 0.981, True), (1, 0.979, False),  # 2% of the supply below the high level
    (0, 0.019, True), (0, 0.021, False),  # 2% above the low level
    (1, 1.019, True), (1, 1.021, False),
    (0, -0.019, True), (0, -0.021, False),
])
def test_leakage_q_just_inside_and_just_past_its_level(monkeypatch, kit, q, share, works):
    index = state_index(cells.leakage_states(cells.cell_spec(kit, FLOPS[kit])), q, CLK=0, D=1 - q)
    spec, at, states = fake_leakage(monkeypatch, kit, {(index, "Q"): share * cells.conditions(kit).vdd})
    if works:
        powers = cells.characterize_leakage(kit, spec, at)
        assert powers[states[index]] == pytest.approx(at.vdd * 1e-9, rel=1e-12)
    else:
        with pytest.raises(cells.CellError, match=rf"{spec.name} in state {re.escape(states[index].when(spec))}: Q reads"):
            cells.characterize_leakage(kit, spec, at)


@pytest.mark.parametrize("q", [0, 1])
def test_leakage_q_n_off_its_level_fails(monkeypatch, q):
    kit = "ihp-sg13g2"
    index = state_index(cells.leakage_states(cells.cell_spec(kit, FLOPS[kit])), q, CLK=1, D=q, RESET_B=1)
    spec, at, states = fake_leakage(monkeypatch, kit, {(index, "Q_N"): q * cells.conditions(kit).vdd})
    with pytest.raises(cells.CellError, match=rf"in state {re.escape(states[index].when(spec))}: Q_N reads"):
        cells.characterize_leakage(kit, spec, at)


@pytest.mark.parametrize("kit", sorted(FLOPS))
def test_leakage_without_a_q_reading_fails(monkeypatch, kit):
    spec, at, _ = fake_leakage(monkeypatch, kit, {}, dropped={(3, "Q")})
    with pytest.raises(KeyError, match="p3_q_end"):
        cells.characterize_leakage(kit, spec, at)


@pytest.mark.parametrize("kit", sorted(FLOPS))
def test_leakage_with_the_wrong_q_loaded_fails(tmp_path, kit):
    root = Path(__file__).parent.parent
    copy = tmp_path / "copy"
    for folder in ("whirl", "decks"):
        shutil.copytree(root / folder, copy / folder)
    patch = (root / "tests" / "faults" / "leakage_d_loads_wrong_q.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=copy, text=True, check=True, capture_output=True)
    script = ("import sys\n"
              "from whirl import cells\n"
              "assert cells.__file__.startswith(sys.argv[2]), cells.__file__\n"
              "kit = sys.argv[1]\n"
              "spec = cells.cell_spec(kit, cells.roles(kit).load)\n"
              "cells.characterize_leakage(kit, spec, cells.conditions(kit))\n")
    environment = {**os.environ, "WHIRL_RUNS": str(spice.runs_root()), "PYTHONPATH": str(copy)}
    result = subprocess.run([sys.executable, "-c", script, kit, str(copy)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(rf"CellError: {FLOPS[kit]} in state \S+: Q reads", result.stderr), result.stderr

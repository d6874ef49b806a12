import copy
import json
from pathlib import Path

import pytest

from whirl import clock_to_q

CASE = Path(__file__).parent / "cases" / "signoff_report_clock_to_q.json"
CELL = "sg13g2_dfrbp_1"


def test_points_read_from_the_report():
    points = clock_to_q.signoff_points(CASE, CELL)
    assert points["rise"] == clock_to_q.SignoffPoint("rise", 50e-12, 50e-15, 324e-12)
    assert points["fall"] == clock_to_q.SignoffPoint("fall", 200e-12, 0.5e-15, 224.9e-12)


def edited(tmp_path, change):
    report = json.loads(CASE.read_text())
    change(report["checks"]["arcs"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_missing_report_fails(tmp_path):
    with pytest.raises(clock_to_q.CheckError, match="report is missing"):
        clock_to_q.signoff_points(tmp_path / "report.json", CELL)


def test_report_without_arcs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {}}}))
    with pytest.raises(clock_to_q.CheckError, match="no arcs items"):
        clock_to_q.signoff_points(path, CELL)


def test_missing_item_fails(tmp_path):
    path = edited(tmp_path, lambda items: items.pop(2))
    with pytest.raises(clock_to_q.CheckError, match="0 items named sg13g2_dfrbp_1/tt/delay/CLK-Q/rise"):
        clock_to_q.signoff_points(path, CELL)


def test_item_twice_fails(tmp_path):
    path = edited(tmp_path, lambda items: items.append(copy.deepcopy(items[2])))
    with pytest.raises(clock_to_q.CheckError, match="2 items named"):
        clock_to_q.signoff_points(path, CELL)


@pytest.mark.parametrize("text", [
    "the table gives 334 ps at slew 50 ps, load 50 fF; ngspice 324 ps",
    "the table gives 334 ps at slew fifty ps (a straight ramp), load 50 fF; ngspice 324 ps",
    "the table gives 334 ps at slew 50 ps (a straight ramp), load 0 fF; ngspice 324 ps",
])
def test_garbled_text_fails(tmp_path, text):
    def change(items):
        items[2]["text"] = text
    with pytest.raises(clock_to_q.CheckError, match="not a slew|garbled|not positive"):
        clock_to_q.signoff_points(edited(tmp_path, change), CELL)


@pytest.mark.parametrize("values", [[], None, ["324"], [324.0, 330.0]])
def test_ngspice_values_that_give_no_single_delay_fail(tmp_path, values):
    def change(items):
        items[2]["ngspice_ps"] = values
    with pytest.raises(clock_to_q.CheckError, match="ngspice_ps|side states"):
        clock_to_q.signoff_points(edited(tmp_path, change), CELL)


POINT = clock_to_q.SignoffPoint("rise", 50e-12, 50e-15, 300e-12)


@pytest.mark.parametrize("same, passes", [(314.9e-12, True), (315.1e-12, False), (285.1e-12, True), (284.9e-12, False)])
def test_allowance_just_inside_and_just_past(same, passes):
    assert clock_to_q.Comparison("rise", POINT, same, 250e-12).passed is passes


def test_floor_of_two_picoseconds():
    small = clock_to_q.SignoffPoint("fall", 10e-12, 1e-15, 20e-12)
    assert clock_to_q.Comparison("fall", small, 21.9e-12, 40e-12).passed
    assert not clock_to_q.Comparison("fall", small, 22.1e-12, 40e-12).passed


@pytest.mark.parametrize("other, tells", [(284.9e-12, True), (285.1e-12, False), (315.1e-12, True)])
def test_other_edge_must_lie_outside_the_allowance(other, tells):
    assert clock_to_q.Comparison("rise", POINT, 300e-12, other).tells_a_swap is tells


def test_unknown_kit():
    with pytest.raises(clock_to_q.CheckError, match="nokit"):
        clock_to_q.report_path("nokit")


def test_study_measurement_gives_both_q_edges_apart():
    # one point of the flip-flop with a clear: Q rises after RESET_B and then falls
    measured = clock_to_q.study_clock_to_q("ihp-sg13g2", 50e-12, 50e-15, 300e-12, jobs=1)
    assert 150e-12 < measured["rise"] < 600e-12 and 150e-12 < measured["fall"] < 600e-12
    assert abs(measured["rise"] - measured["fall"]) > clock_to_q.allowance(measured["rise"])

import json

import pytest

from whirl import corner_table
from whirl.corner_table import TableError


def item(name, table, *ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": list(ngspice)}


@pytest.mark.parametrize("table, ngspice, ratio", [
    (105.0, (100.0,), 1.0),  # 5% of 100 ps
    (105.1, (100.0,), 1.02),
    (12.0, (10.0,), 1.0),  # the 2 ps floor
    (12.1, (10.0,), 1.05),
    (100.0, (106.0, 94.0), 6 / 5.3),  # the nearest side state, over 5% of itself
    (100.0, (94.0, 106.0), 6 / 5.3),
])
def test_arc_ratio_at_its_bounds(table, ngspice, ratio):
    assert corner_table.arc_ratio(item("c/ss/delay/A-X/rise", table, *ngspice)) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("broken", [{"name": "x", "table_ps": 1.0}, {"name": "x", "table_ps": "1", "ngspice_ps": [1.0]},
                                    {"name": "x", "table_ps": 1.0, "ngspice_ps": []}])
def test_arc_ratio_of_a_garbled_item_fails(broken):
    with pytest.raises(TableError, match="no table_ps and ngspice_ps"):
        corner_table.arc_ratio(broken)


def report(items, figures=None):
    return {"checks": {"arcs": {"items": items}}, "figures": figures or {}}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_arc_of_one_corner_in_both_orders(reverse):
    items = [item("buf/ss/delay/A-X/rise", 103.0, 100.0),  # 0.6
             item("buf/ss/slew/A-X/fall/between", 30.0, 28.5),  # 0.75 on the floor
             item("buf/ff/delay/A-X/rise", 200.0, 100.0),  # another corner
             {"name": "buf/ss/capacitance/A", "status": "pass", "text": "6 fF"},  # no table entry
             item("buf/ss/delay/A-X/fall", 99.0, 100.0)]  # 0.2
    ratio, name = corner_table.worst_arc(report(items[::-1] if reverse else items), "ss")
    assert (ratio, name) == (pytest.approx(0.75), "buf/ss/slew/A-X/fall/between")
    assert corner_table.worst_arc(report(items), "ff")[0] == pytest.approx(20.0)
    with pytest.raises(TableError, match="no delay or slew item at corner tt"):
        corner_table.worst_arc(report(items), "tt")
    with pytest.raises(TableError, match="no arcs items"):
        corner_table.worst_arc({"checks": {}}, "ss")


def test_kit_median_must_be_given():
    assert corner_table.kit_median(report([], {"kit_median_error_ss_plain_pct": 12.5}), "ss") == 12.5
    with pytest.raises(TableError, match="no kit_median_error_ff_plain_pct"):
        corner_table.kit_median(report([], {"kit_median_error_ss_plain_pct": 12.5}), "ff")
    with pytest.raises(TableError, match="no kit_median_error_ss_plain_pct"):
        corner_table.kit_median(report([], {"kit_median_error_ss_plain_pct": float("nan")}), "ss")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_corners_in_both_orders(reverse):
    values = {"tt": 0.41, "ss": 0.87, "ff": 0.52}
    items = list(values.items())
    assert corner_table.worst_over(dict(items[::-1] if reverse else items)) == ("ss", 0.87)
    assert corner_table.worst_over({"tt": 0.5, "ff": 0.5}) == ("tt", 0.5)
    with pytest.raises(TableError, match="no corners"):
        corner_table.worst_over({})


def written(tmp_path, folder, kit, corner, cells, report_name=None, figures=None, items=None):
    library = tmp_path / "lib" / folder / f"{folder}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library () {}\n")
    (library.parent / "summary.json").write_text(json.dumps({"kit": kit, "corner": corner, "cells": cells}))
    if report_name:
        path = tmp_path / "signoff" / report_name / "report.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(report(items or [], figures)))
    return library


CELL = {"kept": True, "transitions": 7, "loads": 9, "worst_point": 0.61, "worst_table": "a_x cell_rise",
        "misses": [], "seconds": {}}


def test_row_of_a_driver_library(tmp_path):
    other = dict(CELL, worst_point=0.93, worst_table="a_y rise_transition", kept=False, misses=[["x", 1.2]])
    library = written(tmp_path, "sky130A_ss_drivers", "sky130A", "ss",
                      {"sky130_fd_sc_hd__buf_8": CELL, "sky130_fd_sc_hd__clkinv_4": other},
                      "whirl_sky130_drivers", {"kit_median_error_ss_plain_pct": 14.0},
                      [item("sky130_fd_sc_hd__buf_8/ss/delay/A-X/rise", 101.0, 100.0)])
    found = corner_table.row(library, tmp_path / "signoff")
    assert (found.kit, found.corner, found.kept, found.left_out) == ("sky130A", "ss", ["sky130_fd_sc_hd__buf_8"],
                                                                     ["sky130_fd_sc_hd__clkinv_4"])
    # a cell left out has no worst point in the table
    assert found.worst_point == (0.61, "sky130_fd_sc_hd__buf_8 a_x cell_rise")
    assert (found.median_pct, found.arc[0]) == (14.0, pytest.approx(0.2))
    text = "\n".join(corner_table.lines([found]))
    assert "left out sky130_fd_sc_hd__clkinv_4" in text and "worst arc over its corners 0.200" in text


def test_row_without_its_summary_or_report_fails(tmp_path):
    library = written(tmp_path, "ihp-sg13g2_ss", "ihp-sg13g2", "slow", {"sg13g2_buf_8": CELL})
    with pytest.raises(TableError, match="whirl_sg13g2_corners/report.json: the sign-off report"):
        corner_table.row(library, tmp_path / "signoff")
    (library.parent / "summary.json").unlink()
    with pytest.raises(TableError, match="no characterization summary"):
        corner_table.row(library, tmp_path / "signoff")
    with pytest.raises(TableError, match="no library written"):
        corner_table.table(tmp_path / "none", tmp_path / "signoff")

import copy
import dataclasses
import functools
import json
import math
import re
from pathlib import Path

import pytest

from whirl import __main__ as command
from whirl import johnson_path, mapping, spice
from whirl.johnson_path import Figure, PathError
from whirl.kits import KITS
from whirl.mapping import MappingError

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "johnson_path_report_sky130A.txt").read_text()
IHP_INVERTER_REPORT = (CASES / "johnson_path_report_ihp-sg13g2_inverter.txt").read_text()

NETLISTS = {kit: CASES / f"johnson_mapped_{kit}.json" for kit in KITS}
# with the inverter mapped ahead of the flip-flops; on sky130A that gives the same netlist
INVERTER_NETLISTS = {"sky130A": NETLISTS["sky130A"], "ihp-sg13g2": CASES / "johnson_inverter_mapped_ihp-sg13g2.json"}
SKY130A_VERILOG = CASES / "johnson_mapped_sky130A.v"
SKY130A_PATH = johnson_path.TimedPath("_4_", "_1_", "CLK", "D", (("_4_", "Q"), ("_5_", "Y")))
IHP_INVERTER_PATH = johnson_path.TimedPath("_8_", "_5_", "CLK", "D", (("_8_", "Q"), ("_9_", "Y")))


@functools.cache
def library(kit):
    return mapping.read_cells(mapping.COMMITTED[kit])


@functools.cache
def design(kit, inverter_first=False):
    return json.loads((INVERTER_NETLISTS if inverter_first else NETLISTS)[kit].read_text())


def wiring(kit, change=None, inverter_first=False):
    # the committed JSON netlist of a kit, with change applied to its module johnson
    edited = copy.deepcopy(design(kit, inverter_first))
    if change is not None:
        change(edited["modules"]["johnson"])
    return mapping.read_wiring(json.dumps(edited), library(kit))


def connect(instance, pin, bits):
    # a change that connects one pin of an instance to bits
    def change(module):
        module["cells"][instance]["connections"][pin] = bits
    return change


def added(*keys, value):
    # a change that sets module[keys[0]][keys[1]]... to value
    def change(module):
        for key in keys[:-1]:
            module = module[key]
        module[keys[-1]] = value
    return change


def without(*keys):
    def change(module):
        for key in keys[:-1]:
            module = module[key]
        del module[keys[-1]]
    return change


def replaced(text, old, new):
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times"
    return text.replace(old, new)


# the judge

@pytest.mark.parametrize("edge", johnson_path.EDGES)
@pytest.mark.parametrize("sta_ps, passes", [(219.9, True), (220.1, False), (180.1, True), (179.9, False)])
def test_bound(edge, sta_ps, passes):
    figure = Figure(edge, sta_ps * 1e-12, 200e-12)
    assert figure.passed == passes
    assert math.isclose(figure.error, abs(sta_ps - 200) / 200)


@pytest.mark.parametrize("first, second", [((210, 200), (230, 200)), ((230, 200), (210, 200))])
def test_worst_edge(first, second):
    figures = [Figure("rise", first[0] * 1e-12, first[1] * 1e-12), Figure("fall", second[0] * 1e-12, second[1] * 1e-12)]
    expected = figures[0] if first[0] > second[0] else figures[1]
    assert johnson_path.worst(figures) is expected
    assert not expected.passed
    assert all(figure.passed for figure in figures if figure is not expected)


@pytest.mark.parametrize("rise_ps, fall_ps, tells", [
    (200, 222.3, True), (200, 221.9, False), (222.3, 200, True), (221.9, 200, False)])
def test_swap_spread(rise_ps, fall_ps, tells):
    assert johnson_path.tells_a_swap(rise_ps * 1e-12, fall_ps * 1e-12) == tells


def path_result(name, sta_ps, spice_ps):
    # a path of the given OpenSTA and ngspice arrivals, rise then fall
    figures = [Figure(edge, sta * 1e-12, spice * 1e-12) for edge, sta, spice in zip(johnson_path.EDGES, sta_ps, spice_ps)]
    crossings = {edge: johnson_path.Crossing(edge, 5, spice * 1e-12) for edge, spice in zip(johnson_path.EDGES, spice_ps)}
    return johnson_path.PathResult(name, SKY130A_PATH, {}, figures, crossings, 1.0, Path("."))


@pytest.mark.parametrize("missing", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_one_missed_edge_of_one_path_fails(missing):
    # every path and edge at 1% but one at 10.5%, in each place
    sta = [[202.0, 202.0], [202.0, 202.0]]
    sta[missing[0]][missing[1]] = 221.0
    paths = [path_result(name, sta[index], (200.0, 200.0)) for index, name in enumerate(johnson_path.PATHS)]
    result = johnson_path.Result("sky130A", Path("."), paths)
    assert not result.passed
    assert [path.passed for path in paths] == [index != missing[0] for index in range(2)]
    assert johnson_path.Result("sky130A", Path("."), [path_result("mapped", (202.0, 202.0), (200.0, 200.0))]).passed


@pytest.mark.parametrize("first, second, tells", [
    ((200.0, 215.0), (200.0, 230.0), True), ((200.0, 230.0), (200.0, 215.0), True),
    ((200.0, 215.0), (210.0, 200.0), False)])
def test_any_path_tells_a_swap(first, second, tells):
    paths = [path_result("mapped", first, first), path_result("inverter", second, second)]
    result = johnson_path.Result("sky130A", Path("."), paths)
    assert result.tells_a_swap == tells


@pytest.mark.parametrize("arrivals", [(200.0, 230.0), (230.0, 200.0)])
def test_path_spread(arrivals):
    assert math.isclose(path_result("mapped", arrivals, arrivals).spread, 30 / 230)


# nets of the mapped netlists

def test_wiring_sky130A():
    found = mapping.read_wiring(NETLISTS["sky130A"], library("sky130A"))
    assert found.instance("_5_").nets == {"A": "count[3]", "Y": "_0_[0]"}
    assert found.instance("_2_").nets == {"CLK": "clk", "D": "count[0]", "Q": "count[1]"}
    assert found.drivers["_0_[0]"] == ("_5_", "Y")
    assert found.drivers["clk"] == (None, "clk")
    assert found.directions == {"clk": "input", **{f"count[{index}]": "output" for index in range(4)}}
    assert found == wiring("sky130A")


@pytest.mark.parametrize("inverter_first", [False, True])
@pytest.mark.parametrize("kit", KITS)
def test_committed_netlists_match_yosys(tmp_path, kit, inverter_first):
    netlist, _ = mapping.synthesize(mapping.COMMITTED[kit], root=tmp_path, inverter_first=inverter_first)
    assert mapping.read_wiring(netlist.with_suffix(".json"), library(kit)) == wiring(kit, inverter_first=inverter_first)


def test_inverter_first_keeps_the_inverter_on_ihp():
    cells = [placed.cell for placed in wiring("ihp-sg13g2", inverter_first=True).instances]
    assert sorted(cells) == ["sg13g2_dfrbp_1"] * 4 + ["sg13g2_inv_4"]
    assert "sg13g2_inv_4" not in [placed.cell for placed in wiring("ihp-sg13g2").instances]


def test_wiring_ties_constants():
    assert {placed.nets["RESET_B"] for placed in wiring("ihp-sg13g2").instances} == {"vdd"}
    assert wiring("ihp-sg13g2", connect("_4_", "RESET_B", ["0"])).instance("_4_").nets["RESET_B"] == "0"


def test_wiring_output_left_open():
    assert wiring("ihp-sg13g2", connect("_4_", "Q_N", [])).instance("_4_").nets["Q_N"] is None


def test_wiring_net_names():
    def hidden(module):
        module["netnames"]["_0_"]["hide_name"] = 1
        module["netnames"]["feedback"] = {"hide_name": 0, "bits": [7]}

    assert wiring("sky130A", hidden).instance("_5_").nets["Y"] == "feedback"
    assert wiring("sky130A", lambda module: module["netnames"].clear()).instance("_5_").nets["Y"] == "n7"

    def reversed_port(module):
        module["ports"]["count"].update(offset=4, upto=1)

    found = wiring("sky130A", reversed_port)
    assert found.instance("_1_").nets["Q"] == "count[7]"
    assert found.drivers["count[4]"] == ("_4_", "Q")


@pytest.mark.parametrize("change, message", [
    (without("cells"), "module johnson has no cells dict"),
    (without("cells", "_1_", "connections"), "instance _1_ has no connections dict"),
    (without("netnames", "clk", "hide_name"), "net clk has no hide_name int"),
    (added("ports", "count", "bits", value=3), "port count has no bit list"),
    (added("ports", "count", "offset", value="4"), "offset '4'"),
    (connect("_1_", "D", ["2"]), "holds the bit '2'"),
    (connect("_1_", "D", [True]), "holds the bit True"),
    (added("cells", "_5_", "type", value="sky130_fd_sc_hd__inv_2"), "_5_ of sky130_fd_sc_hd__inv_2: the cell is not in the library"),
    (connect("_1_", "R", [2]), r"pins \['R'\] are not in the cell"),
    (without("cells", "_1_", "connections", "Q"), r"pins \['Q'\] are not connected"),
    (connect("_1_", "D", [7, 3]), "pin D connects 2 bits"),
    (connect("_1_", "D", []), "pin D connects 0 bits"),
    (connect("_1_", "Q", ["0"]), "output Q is tied to 0"),
    (connect("_1_", "Q", [4]), r"instance _2_ of \w+: output Q drives count\[1\], which _1_ Q drives too"),
    (connect("_2_", "Q", [2]), "output Q drives clk, which port clk drives too"),
    (connect("_5_", "A", [99]), "input A is on n99, which nothing drives"),
    (connect("_1_", "D", ["x"]), "pin D is x"),
    (connect("_1_", "D", ["z"]), "pin D is z"),
    (added("ports", "clk", "direction", value="inout"), "port clk is an inout"),
    (added("ports", "spare", value={"direction": "output", "bits": [99]}), "output spare is on spare, which nothing drives"),
    (added("ports", "count", "bits", value=["0", 4, 5, 6]), r"output count\[0\] is tied to 0"),
    (added("ports", "vdd", value={"direction": "input", "bits": [99]}), "two nets named vdd"),
])
def test_wiring_fails(change, message):
    with pytest.raises(MappingError, match=message):
        wiring("sky130A", change)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-3], "garbled"),
    (lambda text: "module johnson(clk, count);\nendmodule\n", "garbled"),
    (lambda text: "[]", "the design has no modules dict"),
    (lambda text: replaced(text, '"johnson": {', '"counter": {'), r"modules \[.*'counter'.*\], expected johnson"),
    (lambda text: replaced(text, '"sky130_fd_sc_hd__buf_8": {', '"extra": {'), r"modules \[.*'extra'.*\], expected johnson"),
    (lambda text: replaced(text, '"Q": [ 3 ]', '"Q": [ 3 ],\n            "Q": [ 3 ]'), "gives Q twice"),
])
def test_wiring_garbled_text_fails(change, message):
    with pytest.raises(MappingError, match=message):
        mapping.read_wiring(change(NETLISTS["sky130A"].read_text()), library("sky130A"))


def test_wiring_missing_file_fails(tmp_path):
    with pytest.raises(MappingError, match="file not found"):
        mapping.read_wiring(tmp_path / "johnson_mapped.json", library("sky130A"))


def test_wiring_inout_pin_fails():
    cells = dict(library("sky130A"))
    inverter = cells["sky130_fd_sc_hd__clkinv_4"]
    pin = dataclasses.replace(inverter.pins["A"], direction="inout")
    cells[inverter.name] = dataclasses.replace(inverter, pins={**inverter.pins, "A": pin})
    with pytest.raises(MappingError, match="pin A is inout"):
        mapping.read_wiring(NETLISTS["sky130A"], cells)


def test_flip_flop_pins_of_the_libraries():
    for kit, cell in (("sky130A", "sky130_fd_sc_hd__dfxtp_1"), ("ihp-sg13g2", "sg13g2_dfrbp_1")):
        flop = library(kit)[cell]
        assert (flop.clocked_on, flop.next_state) == ("CLK", "D")


# the path

def test_path_sky130A():
    path = johnson_path.find_path(wiring("sky130A"), library("sky130A"))
    assert path == SKY130A_PATH
    assert path.rows == ("_4_/CLK", "_4_/Q", "_5_/Y", "_1_/D")


def test_path_ihp():
    path = johnson_path.find_path(wiring("ihp-sg13g2"), library("ihp-sg13g2"))
    assert path.rows == ("_7_/CLK", "_7_/Q_N", "_4_/D")


def test_inverter_path_ihp():
    path = johnson_path.find_path(wiring("ihp-sg13g2", inverter_first=True), library("ihp-sg13g2"))
    assert path == IHP_INVERTER_PATH
    assert path.rows == ("_8_/CLK", "_8_/Q", "_9_/Y", "_5_/D")


@pytest.mark.parametrize("change, message", [
    # count[0]'s D taken from count[2] through the inverter
    (connect("_5_", "A", [5]), "launched by _3_, not by _4_"),
    (connect("_1_", "D", ["1"]), "tied to vdd"),
    (connect("_1_", "D", [2]), "starts at port clk"),
    (connect("_2_", "CLK", [6]), "not on clk"),
])
def test_path_fails(change, message):
    with pytest.raises(PathError, match=message):
        johnson_path.find_path(wiring("sky130A", change), library("sky130A"))


def test_path_loop_fails():
    # two inverters in a ring ahead of D
    def ring(module):
        module["cells"]["_5_"]["connections"]["A"] = [50]
        module["cells"]["_6_"] = {"type": "sky130_fd_sc_hd__clkinv_4", "connections": {"A": [7], "Y": [50]}}

    with pytest.raises(PathError, match="in a loop"):
        johnson_path.find_path(wiring("sky130A", ring), library("sky130A"))


def test_path_deck():
    deck = johnson_path.path_deck("sky130A", wiring("sky130A"), SKY130A_PATH)
    lines = deck.text.splitlines()
    assert lines[0] == "WHIRL Johnson counter path of _4_ to _1_/D on sky130A"
    assert sum(line.startswith("xu") for line in lines) == 5
    assert "xu4 n_count_3_ 0 0 vdd vdd n__0__0_ sky130_fd_sc_hd__clkinv_4" in lines
    clock = next(line for line in lines if line.startswith("vclk"))
    # 100 ps between 20% and 80% is a 166.7 ps ramp
    assert "pulse(0 1.8 2.5e-09 1.66666667e-10 1.66666667e-10" in clock
    assert "meas tran d_rise when v(n__0__0_)=0.9 rise=1 td=1.125e-08" in lines
    assert deck.measures[-2:] == ("d_rise", "d_fall") and not deck.optional


@pytest.mark.parametrize("kit, inverter_first", [("sky130A", False), ("ihp-sg13g2", False), ("ihp-sg13g2", True)])
def test_deck_declares_every_clock_edge(kit, inverter_first):
    # The run cache is keyed by the deck text alone, so a cached run still holds a measure that the
    # deck no longer declares. Every measure line must be declared, and every CLK edge measured.
    found = wiring(kit, inverter_first=inverter_first)
    deck = johnson_path.path_deck(kit, found, johnson_path.find_path(found, library(kit)))
    lines = re.findall(r"^meas tran (\S+) ", deck.text, re.M)
    assert list(deck.measures) == lines
    assert [name for name in lines if name.startswith("clk_edge_")] == \
        [f"clk_edge_{number}" for number in range(1, johnson_path.CYCLES + 1)]


# ngspice crossings

CROSSINGS = {**{f"clk_edge_{number}": (number - 0.5) * 5e-9 + 8.3e-11 for number in range(1, 11)},
             "d_rise": 7.5 * 5e-9 + 8.3e-11 + 232e-12, "d_fall": 3.5 * 5e-9 + 8.3e-11 + 296e-12}


def test_read_crossings():
    crossings = johnson_path.read_crossings(CROSSINGS)
    assert crossings["rise"].clock_edge == 8 and math.isclose(crossings["rise"].arrival_s, 232e-12)
    assert crossings["fall"].clock_edge == 4 and math.isclose(crossings["fall"].arrival_s, 296e-12)


@pytest.mark.parametrize("name, value, message", [
    ("d_rise", None, "d_rise was not taken"),
    ("clk_edge_10", None, "clk_edge_10 was not taken"),
    ("d_fall", float("nan"), "d_fall was not taken"),
    ("d_fall", 1.5 * 5e-9 + 8.3e-11 + 296e-12, "warm-up"),
    ("clk_edge_3", 1e-9, "do not follow"),
])
def test_read_crossings_fails(name, value, message):
    measures = dict(CROSSINGS)
    if value is None:
        del measures[name]
    else:
        measures[name] = value
    with pytest.raises(PathError, match=message):
        johnson_path.read_crossings(measures)


def test_measure_that_does_not_trigger_fails(tmp_path):
    # the run stops after three clock edges, so clk_edge_4 onwards never trigger
    deck = johnson_path.path_deck("sky130A", wiring("sky130A"), SKY130A_PATH)
    stop = f" {johnson_path.CYCLES * johnson_path.PERIOD_S:.9g} 0 "
    short = spice.Deck(replaced(deck.text, stop, f" {3 * johnson_path.PERIOD_S:.9g} 0 "), deck.measures, init=deck.init,
                       name="johnson-path-short")
    with pytest.raises(spice.SpiceError, match="clk_edge_4|failed"):
        spice.run([short], jobs=1, root=tmp_path)


# OpenSTA report

def test_read_path_report():
    assert johnson_path.read_path_report(REPORT, SKY130A_PATH, 0.1) == {"rise": 0.2367, "fall": 0.2874}


def test_read_inverter_path_report():
    assert johnson_path.read_path_report(IHP_INVERTER_REPORT, IHP_INVERTER_PATH, 0.1) == {"rise": 0.2439, "fall": 0.2722}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("   0.0017    0.0142    0.0242    0.2722 v _9_/Y (sg13g2_inv_4)\n", ""), "has rows"),
    (lambda text: first_report(text), "1 path reports"),
    (lambda text: text.replace("0.2439 ^ _5_/D", "0.2439 v _5_/D", 1), "ends at _5_/D with edge v"),
    (lambda text: text.replace("_9_/Y (sg13g2_inv_4)", "_9_/Y (sg13g2_inv_4) extra", 1), "cannot place"),
])
def test_read_inverter_path_report_fails(change, message):
    with pytest.raises(PathError, match=message):
        johnson_path.read_path_report(change(IHP_INVERTER_REPORT), IHP_INVERTER_PATH, 0.1)


def first_report(text):
    return text[:text.index("Startpoint:", 1)]


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "0 path reports"),
    (lambda text: "No paths found.\n", "before any path report"),
    (lambda text: first_report(text), "1 path reports"),
    (lambda text: text + first_report(text), "3 path reports"),
    (lambda text: text[len(first_report(text)):] + first_report(text), "ends at _1_/D with edge v"),
    (lambda text: text.replace("   0.0011    0.0131    0.0248    0.2367 ^ _5_/Y (sky130_fd_sc_hd__clkinv_4)\n", ""),
     "has rows"),
    (lambda text: text.replace("0.2367   data arrival time", "0.2377   data arrival time", 1), "arrival lines"),
    (lambda text: text.replace("             0.1000    0.0000    0.0000 ^ _4_/CLK", "             0.2000    0.0000    0.0000 ^ _4_/CLK", 1),
     "expected a rising edge of slew 0.1"),
    (lambda text: text.replace("Endpoint: _1_", "Endpoint: _2_", 1), "Endpoint"),
    (lambda text: text.replace("Startpoint: _4_", "Startpoint: _3_", 1), "Startpoint"),
    (lambda text: text.replace("Path Type: max", "Path Type: min", 1), "Path Type"),
    (lambda text: text.replace("library setup time", "library setup time (derated)", 1), "cannot place"),
    (lambda text: text.replace("Path Group: clk\n", "Path Group: clk\nWarning: unconstrained\n", 1), "cannot place"),
    (lambda text: text.replace("5.0000 ^ _1_/CLK", "5.0000 ^ _2_/CLK", 1), "required time runs through"),
])
def test_read_path_report_fails(change, message):
    with pytest.raises(PathError, match=message):
        johnson_path.read_path_report(change(REPORT), SKY130A_PATH, 0.1)


def test_sta_warning_fails(tmp_path):
    # a capture pin the netlist does not have makes OpenSTA warn
    wrong = johnson_path.TimedPath("_4_", "_9_", "CLK", "D", SKY130A_PATH.stages)
    with pytest.raises(MappingError, match="Warning 363"):
        johnson_path.sta_arrivals(mapping.COMMITTED["sky130A"], SKY130A_VERILOG, wrong, root=tmp_path)


def test_thresholds_must_match_the_kit(tmp_path):
    path = tmp_path / "shifted.lib"
    path.write_text(replaced(mapping.COMMITTED["sky130A"].read_text(), "output_threshold_pct_rise : 50;",
                             "output_threshold_pct_rise : 40;"))
    with pytest.raises(PathError, match="output_threshold"):
        johnson_path.check("sky130A", path, root=tmp_path)


# the check on the libraries

TABLES = re.compile(r"((?:cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\w*\)\s*\{\s*values\s*\()(.*?)(\)\s*;)", re.S)


def scaled(text, factor):
    # every delay and transition table times factor
    def table(match):
        body = re.sub(r"\d+(?:\.\d+)?(?:e[-+]?\d+)?", lambda number: f"{float(number.group()) * factor:g}", match.group(2))
        return match.group(1) + body + match.group(3)

    out, count = TABLES.subn(table, text)
    assert count == text.count("cell_rise (") + text.count("cell_fall (") + text.count("rise_transition (") + \
        text.count("fall_transition (")
    return out


@functools.cache
def committed(kit):
    return johnson_path.check(kit, root=Path(mapping.ROOT / "build" / "mapping"))


def figures_of(result):
    return {(path.name, figure.edge): figure for path in result.paths for figure in path.figures}


@pytest.mark.parametrize("kit", KITS)
def test_committed_library_passes(kit):
    result = committed(kit)
    assert [path.name for path in result.paths] == list(johnson_path.PATHS)
    assert result.passed, [(key, figure.sta_s, figure.spice_s, figure.error) for key, figure in figures_of(result).items()]
    assert all(crossing.clock_edge > johnson_path.WARMUP_CYCLES
               for path in result.paths for crossing in path.crossings.values())


def test_scaled_library_fails(tmp_path):
    path = tmp_path / "scaled.lib"
    path.write_text(scaled(mapping.COMMITTED["sky130A"].read_text(), 10))
    result = johnson_path.check("sky130A", path, root=tmp_path)
    assert not result.passed
    assert {key for key, figure in figures_of(result).items() if not figure.passed} == \
        {(name, edge) for name in johnson_path.PATHS for edge in johnson_path.EDGES}
    # the same transistors, so the same ngspice figures
    assert {key: figure.spice_s for key, figure in figures_of(result).items()} == \
        {key: figure.spice_s for key, figure in figures_of(committed("sky130A")).items()}


TABLE_NAMES = re.compile(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)(\s*\()")
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
              "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def swapped(text):
    # every delay and transition table under the name of the other edge
    out, count = TABLE_NAMES.subn(lambda match: OTHER_EDGE[match.group(1)] + match.group(2), text)
    assert count == sum(text.count(f"{name} (") for name in OTHER_EDGE)
    return out


def test_swapped_tables():
    text = mapping.COMMITTED["ihp-sg13g2"].read_text()
    assert swapped(text) != text and swapped(swapped(text)) == text
    assert swapped("cell_rise (delay) {\n values (\"1\");\n}\ncell_fall (delay) {\n values (\"2\");\n}") == \
        "cell_fall (delay) {\n values (\"1\");\n}\ncell_rise (delay) {\n values (\"2\");\n}"


@pytest.mark.parametrize("kit, failing", [
    ("sky130A", {(name, edge) for name in johnson_path.PATHS for edge in johnson_path.EDGES}),
    # the mapped path's two edges lie within the bound of each other, so only the inverter path shows it
    ("ihp-sg13g2", {("inverter", "rise")}),
])
def test_swapped_library_fails(tmp_path, capsys, kit, failing):
    path = tmp_path / "swapped.lib"
    path.write_text(swapped(mapping.COMMITTED[kit].read_text()))
    assert command.main(["johnson-path", "--kit", kit, "--lib", str(path)]) == 1
    out = capsys.readouterr().out
    misses = set(re.findall(r"^FAIL (\w+) path, D (\w+): ", out, re.M))
    assert misses == failing, out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    for (name, edge), figure in figures_of(committed(kit)).items():
        # the same transistors, so the same ngspice figures, while OpenSTA's edges trade places
        assert figures[f"{name}_ngspice_{edge}_ns"] == f"{figure.spice_s * 1e9:.4f}"
        other = "fall" if edge == "rise" else "rise"
        assert figures[f"{name}_sta_{other}_ns"] == f"{figure.sta_s * 1e9:.4f}"


@pytest.mark.parametrize("kit", KITS)
def test_edges_tell_a_swap(kit):
    # a check whose paths all have their two arrivals within the bound of each other cannot show
    # swapped rise and fall tables, which is a weakness of the check and stands on the list while it holds
    from conftest import listed_miss

    result = committed(kit)
    spread = max(path.spread for path in result.paths)
    listed_miss(f"whirl:johnson_swap_{kit}", result.tells_a_swap, f"{spread:.1%}")


def test_command(capsys):
    assert command.main(["johnson-path", "--kit", "sky130A"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    names = {"sta_rise_ns", "ngspice_rise_ns", "rise_err_pct", "sta_fall_ns", "ngspice_fall_ns", "fall_err_pct",
             "ngspice_rise_fall_spread_pct"}
    assert set(figures) == {f"{path}_{name}" for path in johnson_path.PATHS for name in names}
    assert all(float(figures[f"{path}_{edge}_err_pct"]) <= 10 for path in johnson_path.PATHS for edge in johnson_path.EDGES)
    assert "# CLK: ideal ramp of 100 ps between 20% and 80%" in out
    assert "# inverter path (inverter mapped ahead of the flip-flops): _4_/CLK" in out


def test_command_unknown_kit(capsys):
    assert command.main(["johnson-path", "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err


def test_command_missing_library(tmp_path, capsys):
    assert command.main(["johnson-path", "--kit", "sky130A", "--lib", str(tmp_path / "nokit.lib")]) == 1
    assert "file not found" in capsys.readouterr().err

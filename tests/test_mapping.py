import shutil
from pathlib import Path

import pytest

from whirl import mapping
from whirl.kits import KITS, KitError
from whirl.mapping import MappingError

CASES = Path(__file__).parent / "cases"
STAND_INS = {kit: CASES / f"mapping_{kit}.lib" for kit in KITS}

# the inverter folds into Q_N on sg13g2_dfrbp_1, so no sg13g2_inv_4 is left
EXPECTED = {
    "sky130A": {"sky130_fd_sc_hd__clkinv_4": 1, "sky130_fd_sc_hd__dfxtp_1": 4},
    "ihp-sg13g2": {"sg13g2_dfrbp_1": 4},
}
INVERTERS = {"sky130A": "sky130_fd_sc_hd__clkinv_4", "ihp-sg13g2": "sg13g2_inv_4"}
BUFFERS = {"sky130A": "sky130_fd_sc_hd__buf_8", "ihp-sg13g2": "sg13g2_buf_8"}
FLIP_FLOPS = {"sky130A": "sky130_fd_sc_hd__dfxtp_1", "ihp-sg13g2": "sg13g2_dfrbp_1"}

# clock-to-Q tables of the stand-in flip-flops
Q_RISE = '"0.30, 2.50", "0.33, 2.55"'
Q_FALL = '"0.32, 1.80", "0.35, 1.85"'


def edited(tmp_path, kit, old, new, count=1):
    # copy of a stand-in with `old` replaced, which must occur `count` times
    text = STAND_INS[kit].read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {STAND_INS[kit].name}"
    path = tmp_path / f"{kit}.lib"
    path.write_text(text.replace(old, new))
    return path


def cell_block(kit, cell):
    # the text of one cell group of a stand-in, up to the next cell or the library's end
    text = STAND_INS[kit].read_text()
    start = text.index(f"  cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end + 1] if end >= 0 else text[start:text.rindex("}")]


def without_cell(tmp_path, kit, cell):
    return edited(tmp_path, kit, cell_block(kit, cell), "")


# function parser

@pytest.mark.parametrize("text, expected", [
    ("A", ("A", False)),
    ("!A", ("A", True)),
    ("A'", ("A", True)),
    ("(!A)", ("A", True)),
    ("!(A)", ("A", True)),
    ("(A)'", ("A", True)),
    ("!!A", ("A", False)),
    ("A''", ("A", False)),
    (" IN ", ("IN", False)),
])
def test_unary_function(text, expected):
    assert mapping.unary_function(text) == expected


@pytest.mark.parametrize("text", ["A&B", "A B", "A*B", "A+B", "A|B", "A^B", "!(A&B)", "", "!", "()", "(A", "A)", "1", "!0"])
def test_unary_function_refuses(text):
    with pytest.raises(MappingError):
        mapping.unary_function(text)


# Liberty reader

def test_read_cells_sky130A():
    cells = mapping.read_cells(STAND_INS["sky130A"])
    assert set(cells) == {"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__dfxtp_1"}
    flop = cells["sky130_fd_sc_hd__dfxtp_1"]
    assert flop.flip_flop
    assert {name: pin.direction for name, pin in flop.pins.items()} == {"CLK": "input", "D": "input", "Q": "output"}
    assert flop.pins["Q"].function == "IQ"
    assert cells["sky130_fd_sc_hd__clkinv_4"].pins["Y"].function == "!A"
    assert cells["sky130_fd_sc_hd__buf_8"].pins["X"].function == "A"
    assert not cells["sky130_fd_sc_hd__buf_8"].flip_flop


def test_read_cells_ihp():
    # pg_pin groups are not pins
    cells = mapping.read_cells(STAND_INS["ihp-sg13g2"])
    flop = cells["sg13g2_dfrbp_1"]
    assert flop.flip_flop
    assert set(flop.pins) == {"CLK", "D", "RESET_B", "Q", "Q_N"}
    assert flop.pins["Q_N"].function == "IQN"
    assert set(cells["sg13g2_inv_4"].pins) == {"A", "Y"}


def test_read_cells_missing(tmp_path):
    with pytest.raises(MappingError, match="file not found"):
        mapping.read_cells(tmp_path / "nokit.lib")
    assert issubclass(MappingError, KitError)


@pytest.mark.parametrize("old, new, message", [
    ('direction : output;\n      function : "IQ"', 'direction output;\n      function : "IQ"', "garbled statement"),
    ("    pin (D) {", "    pin (D {", "no closing"),
    ('function : "IQ";', 'function : "IQ;', "closing quote"),
    ("  cell (sky130_fd_sc_hd__buf_8) {", "  cell (sky130_fd_sc_hd__buf_8) {\n  }\n  }", "closes no group"),
    ('      function : "A";', '      function : "A";\n      function : "!A";', "given again"),
    ("      clock : true;", "      direction : input;", "given again"),
    ("direction : output;\n      function : \"!A\"", "direction : ouptut;\n      function : \"!A\"", "direction ouptut"),
    ("      direction : output;\n      function : \"A\"", "      function : \"A\"", "no direction"),
    ("  cell (sky130_fd_sc_hd__clkinv_4)", "  cell (sky130_fd_sc_hd__buf_8)", "given again"),
    ("capacitance : 0.0024;", "capacitance : ;", "no value"),
])
def test_read_cells_garbled(tmp_path, old, new, message):
    with pytest.raises(MappingError, match=message):
        mapping.read_cells(edited(tmp_path, "sky130A", old, new))


def test_read_cells_unclosed(tmp_path):
    text = STAND_INS["sky130A"].read_text()
    path = tmp_path / "open.lib"
    path.write_text(text[:text.rindex("}")])
    with pytest.raises(MappingError, match="group library of line 2 is not closed"):
        mapping.read_cells(path)


# techmap

def test_techmap_verilog():
    text = mapping.techmap_verilog(mapping.read_cells(STAND_INS["sky130A"]))
    assert "module \\$_NOT_  (A, Y);" in text
    assert "sky130_fd_sc_hd__clkinv_4 _TECHMAP_REPLACE_ (.A(A), .Y(Y));" in text
    assert "module \\$_BUF_  (A, Y);" in text
    assert "sky130_fd_sc_hd__buf_8 _TECHMAP_REPLACE_ (.A(A), .X(Y));" in text


@pytest.mark.parametrize("kit", KITS)
def test_techmap_needs_inverter_function(tmp_path, kit):
    path = edited(tmp_path, kit, '      function : "!A";\n', "")
    with pytest.raises(MappingError, match="has no inverter"):
        mapping.synthesize(path, root=tmp_path)
    assert not list(tmp_path.glob("yosys-*"))


def test_techmap_needs_buffer(tmp_path):
    with pytest.raises(MappingError, match="has no buffer"):
        mapping.techmap_verilog(mapping.read_cells(without_cell(tmp_path, "sky130A", BUFFERS["sky130A"])))


def test_techmap_one_input_only(tmp_path):
    # an inverter cell with a second input is no longer a one-input cell
    block = cell_block("sky130A", INVERTERS["sky130A"])
    extra = block.replace("    pin (Y) {", "    pin (B) {\n      direction : input;\n    }\n    pin (Y) {")
    with pytest.raises(MappingError, match="has no inverter"):
        mapping.techmap_verilog(mapping.read_cells(edited(tmp_path, "sky130A", block, extra)))


def test_techmap_function_of_other_pin(tmp_path):
    path = edited(tmp_path, "sky130A", 'function : "!A"', 'function : "!Z"')
    with pytest.raises(MappingError, match="has no inverter"):
        mapping.techmap_verilog(mapping.read_cells(path))


def test_techmap_two_inverters(tmp_path):
    block = cell_block("sky130A", INVERTERS["sky130A"])
    second = block.replace(INVERTERS["sky130A"], "sky130_fd_sc_hd__inv_2")
    path = edited(tmp_path, "sky130A", block, block + second)
    with pytest.raises(MappingError, match="2 inverters"):
        mapping.techmap_verilog(mapping.read_cells(path))


# mapped netlist

NETLIST = """/* Generated by Yosys */

module johnson(clk, count);
  input clk;
  wire clk;
  output [3:0] count;
  wire [3:0] count;
  wire [3:0] _0_;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(clk),
    .D(_0_[0]),
    .Q(count[0])
  );
  sky130_fd_sc_hd__dfxtp_1 \\count_reg[1]  /* _2_ */ (
    .CLK(clk),
    .D(count[0]),
    .Q(count[1])
  );
  sky130_fd_sc_hd__clkinv_4 _5_ (
    .A(count[3]),
    .Y(_0_[0])
  );
  assign _0_[3:1] = count[2:0];
endmodule
"""
INVERTER_INSTANCE = """  sky130_fd_sc_hd__clkinv_4 _5_ (
    .A(count[3]),
    .Y(_0_[0])
  );
"""


def netlist_cells():
    return mapping.read_cells(STAND_INS["sky130A"])


def test_check_netlist():
    counts = mapping.check_netlist(NETLIST, netlist_cells())
    assert counts == {"sky130_fd_sc_hd__clkinv_4": 1, "sky130_fd_sc_hd__dfxtp_1": 2}


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__clkinv_4 _5_", "\\$_NOT_  _5_", r"unmapped \$_NOT_"),
    ("sky130_fd_sc_hd__clkinv_4 _5_", "sky130_fd_sc_hd__inv_2 _5_", "not in the library"),
    (".Y(_0_[0])", ".Z(_0_[0])", "does not have"),
    ("assign _0_[3:1] = count[2:0];", "assign _0_[3:1] = ~count[2:0];", "assigns logic"),
    ("  wire [3:0] _0_;", "  reg [3:0] _0_;", "other than a cell instance"),
    ("endmodule\n", "endmodule\nmodule other();\nendmodule\n", "2 modules"),
    ("module johnson(", "module counter(", "expected johnson"),
    ("endmodule\n", "", "no endmodule"),
    ("  assign _0_[3:1] = count[2:0];\nendmodule\n", "  assign _0_[3:1] = count[2:0]", "ends inside a statement"),
])
def test_check_netlist_fails(old, new, message):
    assert NETLIST.count(old) == 1
    with pytest.raises(MappingError, match=message):
        mapping.check_netlist(NETLIST.replace(old, new), netlist_cells())


def test_check_netlist_flip_flop_count():
    # one flip-flop is enough, none fails
    flops = NETLIST[NETLIST.index("  sky130_fd_sc_hd__dfxtp_1 _1_"):NETLIST.index("  sky130_fd_sc_hd__clkinv_4")]
    first = flops[:flops.index("  sky130_fd_sc_hd__dfxtp_1 \\count_reg")]
    assert mapping.check_netlist(NETLIST.replace(flops, first), netlist_cells()) == {
        "sky130_fd_sc_hd__clkinv_4": 1, "sky130_fd_sc_hd__dfxtp_1": 1}
    with pytest.raises(MappingError, match="no flip-flop"):
        mapping.check_netlist(NETLIST.replace(flops, ""), netlist_cells())


# OpenSTA report

REPORT = """Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _1_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.3144    0.3144 ^ _4_/Q (sky130_fd_sc_hd__dfxtp_1)
   0.0275    0.3419 v _5_/Y (sky130_fd_sc_hd__clkinv_4)
             0.3419   data arrival time

  10.0000   10.0000   clock clk (rise edge)
  -0.1216    9.8784   library setup time
             9.8784   data required time
-------------------------------------------------------------
             9.8784   data required time
            -0.3419   data arrival time
-------------------------------------------------------------
             9.5365   slack (MET)
"""


def test_read_report():
    assert mapping.read_report(REPORT) == {
        "startpoint": "_4_", "endpoint": "_1_", "arrival": "0.3419", "slack": "9.5365 (MET)"}


@pytest.mark.parametrize("text, message", [
    ("No paths found.\n", "0 startpoint"),
    (REPORT + "\n" + REPORT, "2 startpoint"),
    (REPORT.replace("9.5365   slack (MET)", "-0.0100   slack (VIOLATED)"), "violates"),
    (REPORT.replace("            -0.3419   data arrival time", "            -0.3400   data arrival time"), "arrival lines"),
])
def test_read_report_fails(text, message):
    with pytest.raises(MappingError, match=message):
        mapping.read_report(text)


# Yosys and OpenSTA on the stand-ins

@pytest.mark.parametrize("kit", KITS)
def test_stand_in_maps(tmp_path, monkeypatch, kit):
    # CI runs with HOME empty
    monkeypatch.setenv("HOME", "")
    result = mapping.map_design(STAND_INS[kit], root=tmp_path)
    assert result.cells == EXPECTED[kit]
    assert result.flip_flops == 4
    assert result.slack.endswith("(MET)")
    assert float(result.arrival) > 0.0
    for folder, log in ((result.yosys_folder, "yosys.log"), (result.sta_folder, "stdout.txt")):
        assert folder.parent == tmp_path
        assert (folder / "command.txt").read_text().strip()
        assert (folder / log).is_file()
    assert "Warning" not in (result.yosys_folder / "yosys.log").read_text()


@pytest.mark.parametrize("kit", KITS)
def test_json_names_instances_as_verilog(tmp_path, kit):
    # OpenSTA reads the Verilog and the ngspice deck is built from the JSON
    netlist, _ = mapping.synthesize(STAND_INS[kit], root=tmp_path)
    wiring = mapping.read_wiring(netlist.with_suffix(".json"), mapping.read_cells(STAND_INS[kit]))
    from_json = sorted((placed.name, placed.cell, sorted(placed.nets)) for placed in wiring.instances)
    from_verilog = sorted((instance.name, instance.cell, sorted(instance.pins))
                          for instance in mapping.read_netlist(netlist.read_text()))
    assert from_json == from_verilog


def test_no_flip_flop_fails(tmp_path):
    path = without_cell(tmp_path, "sky130A", FLIP_FLOPS["sky130A"])
    with pytest.raises(MappingError, match=r"\$_DFF_P_"):
        mapping.map_design(path, root=tmp_path)


def test_garbled_library_fails(tmp_path):
    path = edited(tmp_path, "ihp-sg13g2", "    ff (IQ, IQN) {", "    ff (IQ, IQN {")
    with pytest.raises(MappingError, match="no closing"):
        mapping.map_design(path, root=tmp_path)


def test_yosys_warning_fails(tmp_path):
    design = tmp_path / "johnson.v"
    design.write_text(mapping.DESIGN.read_text().replace("endmodule", "    assign stray = count[0];\n\nendmodule"))
    with pytest.raises(MappingError, match="implicitly declared"):
        mapping.map_design(STAND_INS["sky130A"], design=design, root=tmp_path)


def test_yosys_check_fails(tmp_path):
    # an undriven net maps cleanly otherwise, so only Yosys's check finds it
    design = tmp_path / "johnson.v"
    text = mapping.DESIGN.read_text()
    assert text.count("~count[3]") == 1
    design.write_text(text.replace("~count[3]", "floating").replace("always", "wire floating;\n\n    always"))
    with pytest.raises(MappingError, match="floating is used but has no driver"):
        mapping.map_design(STAND_INS["sky130A"], design=design, root=tmp_path)


def test_yosys_check_after_techmap(tmp_path, monkeypatch):
    # a map with the inverter's pins swapped leaves _0_[0] undriven
    generate = mapping.techmap_verilog

    def swapped(cells, library):
        text = generate(cells, library)
        assert text.count(".A(A), .Y(Y)") == 1
        return text.replace(".A(A), .Y(Y)", ".A(Y), .Y(A)")

    monkeypatch.setattr(mapping, "techmap_verilog", swapped)
    with pytest.raises(MappingError, match="no driver"):
        mapping.map_design(STAND_INS["sky130A"], root=tmp_path)


def test_sta_pin_warning_fails(tmp_path):
    # the netlist connects D, which the library OpenSTA reads calls DATA
    netlist, _ = mapping.synthesize(STAND_INS["sky130A"], root=tmp_path)
    renamed = edited(tmp_path, "sky130A", "    pin (D) {", "    pin (DATA) {")
    with pytest.raises(MappingError, match="Warning 201"):
        mapping.time_netlist(renamed, netlist, root=tmp_path)


def test_sta_unknown_command_fails(tmp_path):
    script = tmp_path / "johnson.tcl"
    script.write_text(mapping.STA_SCRIPT.read_text() + "\nreport_nothing_at_all\n")
    with pytest.raises(MappingError, match="invalid command name"):
        mapping.map_design(STAND_INS["ihp-sg13g2"], script=script, root=tmp_path)


@pytest.mark.parametrize("delay, passes", [("9.84", True), ("9.86", False)])
def test_slack_limit(tmp_path, delay, passes):
    # clock-to-Q close to the 10 ns period, just inside and just past
    table = f'"{delay}, {delay}", "{delay}, {delay}"'
    path = edited(tmp_path, "sky130A", Q_RISE, table)
    path.write_text(path.read_text().replace(Q_FALL, table))
    if passes:
        assert mapping.map_design(path, root=tmp_path).slack.endswith("(MET)")
    else:
        with pytest.raises(MappingError, match="VIOLATED"):
            mapping.map_design(path, root=tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on the PATH"):
        mapping.map_design(STAND_INS["sky130A"], root=tmp_path)


def test_tools_found():
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not on the PATH"


# committed libraries

@pytest.mark.parametrize("kit", KITS)
def test_committed_library_maps(kit):
    result = mapping.map_design(mapping.COMMITTED[kit])
    assert result.cells == EXPECTED[kit]
    assert result.flip_flops == 4
    assert result.slack.endswith("(MET)")


# a library without a flip-flop maps the chain

CHAIN_NETLIST = """module chain(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__clkinv_4 i1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__buf_8 b1 (
    .A(n1),
    .X(y)
  );
endmodule
"""


@pytest.mark.parametrize("kit", KITS)
def test_chain_maps_onto_a_library_without_a_flip_flop(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("HOME", "")
    path = without_cell(tmp_path, kit, FLIP_FLOPS[kit])
    result = mapping.map_any(path, root=tmp_path)
    assert result.cells == {INVERTERS[kit]: 2, BUFFERS[kit]: 2}
    assert result.flip_flops == 0
    assert (result.startpoint, result.endpoint) == ("a", "y")
    assert result.slack.endswith("(MET)") and float(result.arrival) > 0.0
    assert "Warning" not in (result.yosys_folder / "yosys.log").read_text()
    # and a library with one maps the counter
    assert mapping.map_any(STAND_INS[kit], root=tmp_path).flip_flops == 4


def test_chain_netlist_holds_one_inverter_and_one_buffer():
    cells = netlist_cells()
    assert mapping.check_netlist(CHAIN_NETLIST, cells, "chain", flip_flops=False) == {
        "sky130_fd_sc_hd__buf_8": 1, "sky130_fd_sc_hd__clkinv_4": 1}
    with pytest.raises(MappingError, match="not onto one inverter and one buffer"):
        mapping.check_netlist(CHAIN_NETLIST.replace("sky130_fd_sc_hd__buf_8 b1", "sky130_fd_sc_hd__clkinv_4 b1")
                              .replace(".X(y)", ".Y(y)"), cells, "chain", flip_flops=False)
    flop = "  sky130_fd_sc_hd__dfxtp_1 f1 (\n    .CLK(a),\n    .D(a),\n    .Q(y)\n  );\n"
    with pytest.raises(MappingError, match="not onto one inverter and one buffer"):
        mapping.check_netlist(CHAIN_NETLIST.replace("endmodule", flop + "endmodule"), cells, "chain", flip_flops=False)
    with pytest.raises(MappingError, match="no flip-flop"):
        mapping.check_netlist(CHAIN_NETLIST, cells, "chain")

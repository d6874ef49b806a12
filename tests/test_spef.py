import re
from pathlib import Path

import pytest

from whirl import dcalc, mapping, spef, study
from whirl.reduce import Pi

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130A", "ihp-sg13g2")
ROUTE = spef.Route("pi_bench", "route", "u_drv:X", "u_ff:CLK")
PI = Pi(38.4e-15, 26.25, 190.8e-15, "moment_matched")


def file_problems(text: str, pi: Pi, route: spef.Route) -> list[str]:
    return spef.problems(text, route, spef.pi_ladder(pi))


# the writer and the file checks

def test_written_pi_passes_the_file_checks():
    text = spef.pi_text(ROUTE, PI, "a test pi")
    assert text.startswith("// a test pi\n*SPEF")
    assert "*C_UNIT 1 PF" in text and "*R_UNIT 1 OHM" in text
    assert file_problems(text, PI, ROUTE) == []


@pytest.mark.parametrize("old, new, problem", [
    ("*RES\n1 u_drv:X u_ff:CLK 26.25\n", "", "no *RES"),
    ("*CONN\n*I u_drv:X O\n*I u_ff:CLK I\n", "", "no *CONN"),
    ("*D_NET route 0.2292", "*D_NET route 0.2293", "total"),
    ("1 u_drv:X 0.0384", "1 u_drv:X 0.0385", "add up to"),
    ("2 u_ff:CLK 0.1908", "2 u_ff:CLK 190.8", "total"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF", "total"),
    ("1 u_drv:X 0.0384\n2 u_ff:CLK 0.1908", "1 u_drv:X 0.1908\n2 u_ff:CLK 0.0384", "node u_drv:X has"),
    ("u_ff:CLK 26.25", "u_ff:CLK 0.02625", "resistor u_drv:X u_ff:CLK has"),
])
def test_file_checks_fail_on_a_planted_fault(old, new, problem):
    text = spef.pi_text(ROUTE, PI, "a test pi")
    assert old in text
    problems = file_problems(text.replace(old, new), PI, ROUTE)
    assert any(problem in line for line in problems), problems


@pytest.mark.parametrize("old, new, message", [
    ("*T_UNIT 1 NS\n", "", "before the header gave T_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "cannot read the unit"),
    ("1 u_drv:X 0.0384", "1 u_drv:X 0.03x4", "is not a number"),
    ("2 u_ff:CLK 0.1908", "2 u_ff:CLK u_drv:X 0.1908", "cannot place"),
    ("*END\n", "", "has no *END"),
    ("*CAP\n", "*CAP\n*CAP\n", "given twice"),
    ("*SPEF \"IEEE 1481-1998\"\n", "", "no *SPEF"),
])
def test_reader_fails_on_a_garbled_file(old, new, message):
    text = spef.pi_text(ROUTE, PI, "a test pi")
    assert old in text
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        spef.read(text.replace(old, new))


# units of each kind as IEEE 1481 gives them, with their factors to SI
UNIT_KINDS = {
    "T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
WRITTEN_UNITS = {"T_UNIT": "1 NS", "C_UNIT": "1 PF", "R_UNIT": "1 OHM", "L_UNIT": "1 HENRY"}


def with_unit(key, given):
    text = spef.pi_text(ROUTE, PI, "a test pi")
    old = f"*{key} {WRITTEN_UNITS[key]}\n"
    assert text.count(old) == 1, old
    return text.replace(old, f"*{key} {given}\n")


@pytest.mark.parametrize("key, unit, scale", [(key, unit, scale) for key, units in UNIT_KINDS.items()
                                              for unit, scale in units.items()])
def test_reader_takes_each_unit_of_its_own_kind(key, unit, scale):
    for given in (f"2 {unit}", f"2 {unit.lower()}"):
        parsed = spef.read(with_unit(key, given))
        assert parsed.scales[key] == pytest.approx(2 * scale, rel=1e-12, abs=0), given
    net = spef.read(with_unit(key, f"1 {unit}")).nets["route"]
    if key == "C_UNIT":
        assert net.total_f == pytest.approx(0.2292 * scale, rel=1e-9, abs=0)
    if key == "R_UNIT":
        assert net.resistors[0][2] == pytest.approx(26.25 * scale, rel=1e-9, abs=0)


@pytest.mark.parametrize("key, unit", [(key, unit) for key in UNIT_KINDS for kind, units in UNIT_KINDS.items()
                                       if kind != key for unit in units])
def test_reader_refuses_a_unit_of_another_kind(key, unit):
    with pytest.raises(spef.SpefError) as error:
        spef.read(with_unit(key, f"1 {unit}"))
    message = str(error.value)
    assert "cannot read the unit" in message and f"{key} takes" in message and f"1 {unit}" in message, message
    assert " or ".join(UNIT_KINDS[key]) in message, message


def test_writer_refuses_a_pi_without_resistance():
    with pytest.raises(spef.SpefError, match="ohm"):
        spef.pi_text(ROUTE, Pi(1e-15, 0.0, 1e-15, "bad"), "a bad pi")


# the SPEF of every fixed pi point, read by OpenSTA

@pytest.fixture(scope="module")
def pi_studies():
    out = {}
    for kit in KITS:
        points = study.read_pi_points(kit)
        out[kit] = (study.prepare(kit, "narrow", tuple(sorted({point.resistivity for point in points}))), points)
    return out


def test_each_written_spef_is_read_with_no_warning(pi_studies, tmp_path):
    for kit, (prepared, points) in pi_studies.items():
        library = mapping.read_cells(mapping.COMMITTED[kit])
        for point in points:
            bench = dcalc.bench_of(kit, point.driver)
            netlist = tmp_path / f"{kit}_{point.driver}.v"
            netlist.write_text(dcalc.netlist_text(bench, library))
            for model in study.PI_MODELS:
                text = dcalc.spef_text(prepared, point, model)
                assert file_problems(text, prepared.pi(model, point.length_mm), bench.route) == [], (kit, point, model)
                path = tmp_path / dcalc.spef_name(point, model)
                path.write_text(text)
                report = dcalc.run_sta(mapping.COMMITTED[kit], netlist, path, bench, 30e-12,
                                       tmp_path / f"{path.stem}_run")
                arcs, paths = dcalc.read_report(report, bench, 0.03)
                # OpenSTA's own reduction of the net holds our pi with the load pin's capacitance on the far node
                pi = prepared.pi(model, point.length_mm)
                for arc in arcs.values():
                    assert arc.pi[0] == pytest.approx(pi.c_near * 1e12, abs=6e-5)
                    assert arc.pi[1] == pytest.approx(pi.resistance * 1e-3, abs=6e-5)
                    assert arc.pi[2] - pi.c_far * 1e12 == pytest.approx(prepared.setup.c_pin * 1e12, abs=0.5e-3)


def test_opensta_warning_fails_the_run(pi_studies, tmp_path):
    prepared, points = pi_studies["sky130A"]
    point = points[0]
    bench = dcalc.bench_of("sky130A", point.driver)
    netlist = tmp_path / "bench.v"
    netlist.write_text(dcalc.netlist_text(bench, mapping.read_cells(mapping.COMMITTED["sky130A"])))
    path = tmp_path / "wrong_pin.spef"
    path.write_text(dcalc.spef_text(prepared, point, "moment_matched_pi").replace("u_ff:CLK", "u_ff:CLKX"))
    with pytest.raises(mapping.MappingError, match="(?i)warning"):
        dcalc.run_sta(mapping.COMMITTED["sky130A"], netlist, path, bench, 30e-12, tmp_path / "run")


@pytest.mark.parametrize("sample", sorted((ROOT / "sta").glob("*.spef")), ids=lambda path: path.name)
def test_committed_samples_are_what_the_writer_gives(pi_studies, sample):
    kit = next(kit for kit in KITS if sample.name.startswith(kit + "_"))
    prepared, points = pi_studies[kit]
    written = {dcalc.spef_name(point, model): dcalc.spef_text(prepared, point, model)
               for point in points for model in study.PI_MODELS}
    assert sample.name in written
    assert sample.read_text() == written[sample.name]


def test_every_kit_has_a_committed_sample():
    assert sorted(path.name.split("_")[0] for path in (ROOT / "sta").glob("*.spef")) == sorted(KITS)


@pytest.mark.parametrize("key", sorted(UNIT_KINDS))
@pytest.mark.parametrize("multiplier", ["0", "-1"])
def test_reader_refuses_a_unit_without_a_positive_multiplier(key, multiplier):
    unit = next(iter(UNIT_KINDS[key]))
    with pytest.raises(spef.SpefError, match="positive multiplier"):
        spef.read(with_unit(key, f"{multiplier} {unit}"))


# RC ladders as detailed nets

LADDER = spef.Ladder((10e-15, 20e-15, 20e-15, 10e-15), (5.0, 5.0, 5.0))


def test_written_ladder_passes_the_file_checks():
    text = spef.net_text(ROUTE, LADDER, "a test ladder")
    assert "*D_NET route 0.06\n" in text
    assert "\n2 route:1 0.02\n3 route:2 0.02\n" in text
    assert "\n1 u_drv:X route:1 5\n2 route:1 route:2 5\n3 route:2 u_ff:CLK 5\n" in text
    assert spef.problems(text, ROUTE, LADDER) == []


@pytest.mark.parametrize("old, new, problem", [
    # a missing node, its capacitance and total dropped together
    ("*D_NET route 0.06", "*D_NET route 0.04", "total"),
    ("3 route:2 0.02\n", "", "capacitance nodes"),
    # a wrong total
    ("*D_NET route 0.06", "*D_NET route 0.061", "total"),
    # nodes out of order
    ("2 route:1 0.02\n3 route:2 0.02\n", "2 route:2 0.02\n3 route:1 0.02\n", "capacitance nodes"),
    ("2 route:1 route:2 5\n3 route:2 u_ff:CLK 5", "2 route:2 u_ff:CLK 5\n3 route:1 route:2 5", "against the chain"),
    ("2 route:1 route:2 5", "2 route:2 route:1 5", "against the chain"),
    # a section header lost, so its lines fall under *CAP, or a value moved
    ("*RES\n", "", "cannot place"),
    ("2 route:1 route:2 5", "2 route:1 route:2 6", "resistor route:1 route:2 has"),
])
def test_ladder_file_checks_fail_on_a_planted_fault(old, new, problem):
    text = spef.net_text(ROUTE, LADDER, "a test ladder")
    assert text.count(old) == 1, old
    problems = spef.problems(text.replace(old, new), ROUTE, LADDER)
    assert any(problem in line for line in problems), problems


def test_ladder_file_checks_fail_on_a_missing_node_with_a_matching_total():
    short = spef.Ladder((10e-15, 40e-15, 10e-15), (7.5, 7.5))
    problems = spef.problems(spef.net_text(ROUTE, short, "one node short"), ROUTE, LADDER)
    assert any("capacitance nodes" in line for line in problems), problems


SUBCIRCUIT = """.subckt line in out ref
cy0_o in ref 1e-14
cy1_o n1 ref 2e-14
cy2_o out ref 1e-14
rz1_1 in n1 10
rz2_1 n1 out 10
.ends line
"""


def test_ladder_of_a_subcircuit():
    assert spef.ladder_of(SUBCIRCUIT) == spef.Ladder((1e-14, 2e-14, 1e-14), (10.0, 10.0))
    # the sections in any order of lines
    lines = SUBCIRCUIT.splitlines()
    shuffled = "\n".join([lines[0], lines[5], lines[2], lines[4], lines[3], lines[1], lines[6]]) + "\n"
    assert spef.ladder_of(shuffled) == spef.ladder_of(SUBCIRCUIT)


@pytest.mark.parametrize("old, new, message", [
    ("rz2_1 n1 out 10", "lz2_1 n1 out 1e-9", "only resistors and capacitors"),
    ("cy1_o n1 ref 2e-14", "cy1_o n1 s1 2e-14\nrg1 s1 ref 100", "must go from a node to ref"),
    ("rz2_1 n1 out 10", "rz2_1 n1 out 10\nrz3_1 n1 n2 10", "2 resistors onward"),
    ("cy1_o n1 ref 2e-14", "cy1_o n1 ref 2e-14\ncy9 n9 ref 1e-15", "lie off the chain"),
    ("rz2_1 n1 out 10", "rz2_1 n1 ref 10", "to ref is a conductance"),
    ("rz1_1 in n1 10", "rz1_1 in n1 1O", "is not a number"),
    (".subckt line in out ref", ".subckt line a b ref", "not a line subcircuit"),
])
def test_ladder_of_refuses_what_a_spef_net_cannot_carry(old, new, message):
    assert old in SUBCIRCUIT
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        spef.ladder_of(SUBCIRCUIT.replace(old, new))


@pytest.mark.parametrize("kit", KITS)
def test_every_model_opensta_times_is_read_with_no_warning(kit, tmp_path):
    from whirl import sta_study

    prepared = study.prepare(kit, "narrow", (1.0,))
    bench = dcalc.bench_of(kit, "buf_8")
    netlist = tmp_path / "bench.v"
    netlist.write_text(dcalc.netlist_text(bench, mapping.read_cells(mapping.COMMITTED[kit])))
    target = prepared.target(None)
    for length in (0.5, 10.0):
        for model in sta_study.MODELS:
            network = prepared.variant_bench(study.variant(model), "buf_8", "narrow", None, length).network
            ladder = spef.ladder_of(network.subcircuit)
            assert ladder.total == pytest.approx(target.c_0 * length * 1e-3, rel=1e-9, abs=0), (model, length)
            assert len(ladder.resistors) + len(ladder.caps) == network.elements
            text = spef.net_text(bench.route, ladder, model)
            assert spef.problems(text, bench.route, ladder) == [], (model, length)
            path = tmp_path / f"{model}_{length:g}.spef"
            path.write_text(text)
            report = dcalc.run_sta(mapping.COMMITTED[kit], netlist, path, bench, 30e-12, tmp_path / path.stem,
                                   "arnoldi", with_dcalc=False)
            assert set(dcalc.read_paths(report, bench, 0.03)) == {"rise", "fall"}

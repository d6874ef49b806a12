import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whirl import dcalc, mapping, spef, spice, study
from whirl.dcalc import DcalcError
from whirl.testbench import BenchResult

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
PS = 1e-12

SKY_INV = dcalc.bench_of("sky130A", "inv_4")
IHP_BUF = dcalc.bench_of("ihp-sg13g2", "buf_8")
INV_REPORT = (CASES / "report_sky130A_inv_4_moment_matched_pi_30ps.txt").read_text()
BUF_REPORT = (CASES / "report_ihp-sg13g2_buf_8_moment_matched_pi_150ps.txt").read_text()


# the parsers, on captured reports

def test_captured_inverter_report():
    arcs, paths = dcalc.read_report(INV_REPORT, SKY_INV, 0.03)
    # the output rises when A falls
    assert arcs["rise"].delay_ns == 0.3018 and arcs["rise"].pin_ns == 0.4067 and arcs["rise"].slew_ns == 0.4031
    assert arcs["rise"].pi == (0.0384, 0.0263, 0.1922, 0.2280)
    assert paths["rise"].driver_ns == 0.3018 and paths["rise"].load_ns == 0.3069
    assert paths["rise"].load_slew_ns == 0.4068
    assert paths["fall"].wire_ns == pytest.approx(paths["fall"].load_ns - paths["fall"].driver_ns, abs=1e-12)
    assert arcs["fall"].delay_ns != arcs["rise"].delay_ns


def test_captured_buffer_report():
    arcs, paths = dcalc.read_report(BUF_REPORT, IHP_BUF, 0.15)
    assert (arcs["rise"].delay_ns, arcs["fall"].delay_ns) == (0.2644, 0.2425)
    assert (paths["rise"].load_ns, paths["fall"].load_ns) == (0.2685, 0.2465)
    assert (paths["rise"].load_slew_ns, paths["fall"].load_slew_ns) == (0.2470, 0.1897)
    assert paths["rise"].wire_ns == pytest.approx(0.0041, abs=1e-12)


def test_reports_are_read_against_their_own_cell():
    # the buffer's report read as an inverter's fails on the sense and the cell
    with pytest.raises(DcalcError, match="Cell 'sg13g2_buf_8', expected 'sky130_fd_sc_hd__clkinv_4'"):
        dcalc.read_report(BUF_REPORT, SKY_INV, 0.15)
    inverter = dcalc.Bench("ihp-sg13g2", "buf_8", "sg13g2_buf_8", "A", "X", True, "sg13g2_dfrbp_1")
    with pytest.raises(DcalcError, match="Arc sense 'positive_unate', expected 'negative_unate'"):
        dcalc.read_report(BUF_REPORT, inverter, 0.15)


def test_transition_must_be_the_asked_one():
    with pytest.raises(DcalcError, match="expected 0.03, 0 and 0"):
        dcalc.read_report(BUF_REPORT, IHP_BUF, 0.03)


def once(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    # a garbled line in each kind of report
    ("Table value = 0.2644", "Table value = 0.26A4", "cannot place"),
    ("Pi model C2=0.0806", "Pi mode C2=0.0806", "cannot place"),
    ("   0.2469    0.2644    0.2644 ^ u_drv/X", "   0.2469    0.2644    0.2644 ^^ u_drv/X", "cannot place"),
    ("                       0.2685   data arrival time", "      0.2685   data arrival", "cannot place"),
    # a missing edge
    ("A v -> X v", "A ^ -> X ^", "rise arc of sg13g2_buf_8 twice"),
    ("Delay = 0.2425", "", "has no Delay line"),
    # a path that starts or ends elsewhere
    ("Startpoint: A (input port)", "Startpoint: B (input port)", "Startpoint 'B (input port)'"),
    ("Endpoint: u_ff/CLK (internal pin)", "Endpoint: u_ff/D (internal pin)", "Endpoint 'u_ff/D (internal pin)'"),
    ("^ u_ff/CLK (sg13g2_dfrbp_1)", "v u_ff/CLK (sg13g2_dfrbp_1)", "rows"),
    ("Path Group: unconstrained", "Path Group: clk", "Path Group"),
    ("A ^ -> X ^", "B ^ -> X ^", "arc B -> X"),
    ("A ^ -> X ^", "A v -> X ^", "does not fit the sense"),
    # the two reports disagree on the driver pin
    ("   0.2469    0.2644    0.2644 ^ u_drv/X", "   0.2469    0.2645    0.2645 ^ u_drv/X", "report_dcalc gives delay"),
    ("                       0.2685   data arrival time", "                       0.2686   data arrival time",
     "but its arrival is"),
    ("   0.2469    0.2644    0.2644 ^ u_drv/X", "   0.2470    0.2644    0.2644 ^ u_drv/X", "pin slew 0.2469"),
], ids=lambda value: value if isinstance(value, str) and len(value) < 30 else None)
def test_garbled_report_fails(old, new, message):
    with pytest.raises(DcalcError, match=re.escape(message)):
        dcalc.read_report(once(BUF_REPORT, old, new), IHP_BUF, 0.15)


def test_missing_arc_fails():
    lines = BUF_REPORT.splitlines()
    start = lines.index("A v -> X v")
    end = next(index for index, line in enumerate(lines) if line.startswith("Startpoint:"))
    with pytest.raises(DcalcError, match="has no fall arc at X"):
        dcalc.read_report("\n".join(lines[:start] + lines[end:]), IHP_BUF, 0.15)


def test_missing_path_report_fails():
    lines = BUF_REPORT.splitlines()
    second = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")][1]
    with pytest.raises(DcalcError, match="gave 1 path reports, expected 2"):
        dcalc.read_report("\n".join(lines[:second]), IHP_BUF, 0.15)


def test_no_paths_found_fails():
    dcalc_part = BUF_REPORT.split("Startpoint:")[0]
    with pytest.raises(DcalcError, match="line 1 comes before any path report: No paths found."):
        dcalc.read_paths("No paths found.\n", IHP_BUF, 0.15)
    with pytest.raises(DcalcError, match="'No paths found.' before the arc line"):
        dcalc.read_report(dcalc_part + "No paths found.\n", IHP_BUF, 0.15)


def test_missing_row_fails():
    text = once(BUF_REPORT, "   0.2469    0.2644    0.2644 ^ u_drv/X (sg13g2_buf_8)\n", "")
    with pytest.raises(DcalcError, match="rows"):
        dcalc.read_report(text, IHP_BUF, 0.15)


def test_empty_report_fails():
    with pytest.raises(DcalcError, match="has Cell None"):
        dcalc.read_report("", IHP_BUF, 0.15)
    with pytest.raises(DcalcError, match="gave 0 path reports"):
        dcalc.read_paths("", IHP_BUF, 0.15)


def test_arc_without_driver_waveform_takes_the_table_slew():
    text = once(BUF_REPORT, "Driver waveform slew = 0.2469\n", "")
    arcs = dcalc.read_dcalc(text.split("Startpoint:")[0], IHP_BUF)
    assert arcs["rise"].pin_ns == arcs["rise"].slew_ns


# the netlist

def test_netlists_tie_the_load_as_the_study_does():
    sky = dcalc.netlist_text(SKY_INV, mapping.read_cells(mapping.COMMITTED["sky130A"]))
    assert "sky130_fd_sc_hd__clkinv_4 u_drv (.A(A), .Y(route));" in sky
    assert "sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(route), .D(1'b0), .Q());" in sky
    ihp = dcalc.netlist_text(IHP_BUF, mapping.read_cells(mapping.COMMITTED["ihp-sg13g2"]))
    assert "sg13g2_buf_8 u_drv (.A(A), .X(route));" in ihp
    assert "sg13g2_dfrbp_1 u_ff (.CLK(route), .D(1'b0), .RESET_B(1'b1), .Q(), .Q_N());" in ihp


def test_netlist_refuses_an_input_the_study_does_not_tie():
    library = mapping.read_cells(mapping.COMMITTED["sky130A"])
    load = library["sky130_fd_sc_hd__dfxtp_1"]
    pins = dict(load.pins)
    pins["SET_B"] = mapping.Pin("SET_B", "input", None, 0)
    library["sky130_fd_sc_hd__dfxtp_1"] = mapping.Cell(load.name, pins, True, load.line)
    with pytest.raises(DcalcError, match="input SET_B is neither CLK nor tied"):
        dcalc.netlist_text(SKY_INV, library)
    with pytest.raises(DcalcError, match="no driver 'buf_2'"):
        dcalc.bench_of("sky130A", "buf_2")


# rows and their worst

POINT = study.PiPoint("sky130A", "inv_4", "narrow", 13.5, 2.0)


def fake_row(model="elmore_pi", edge="rise", transition_ps=30, sta=None, spice=None):
    base = {"driver_delay": 300 * PS, "driver_slew": 400 * PS, "wire_delay": 5 * PS, "arrival": 305 * PS,
            "load_slew": 400 * PS}
    return dcalc.Row(POINT, model, transition_ps, edge, {**base, **(sta or {})}, {**base, **(spice or {})})


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_rows_in_both_orders(reverse):
    rows = [
        fake_row("elmore_pi", "rise", 30, sta={"driver_delay": 303 * PS, "load_slew": 404 * PS}),  # 1.0%, 1.0%
        fake_row("moment_matched_pi", "fall", 150, sta={"driver_slew": 412 * PS, "wire_delay": 5.5 * PS}),  # 3%
        fake_row("elmore_pi", "fall", 30, sta={"arrival": 311.1 * PS, "wire_delay": 3.6 * PS}),  # 2%, 0.7
    ]
    figures = dcalc.worst(rows[::-1] if reverse else rows)
    assert figures["dcalc_err_pct"][0] == pytest.approx(3.0, rel=1e-9, abs=0)
    assert figures["dcalc_err_pct"][1].endswith("moment_matched_pi fall 150 ps: driver_slew")
    assert figures["path_err_pct"][0] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert figures["path_err_pct"][1].endswith("elmore_pi fall 30 ps: arrival")
    # 1.4 ps over the 2 ps floor, against 0.5 ps
    assert figures["wire_err_ratio"][0] == pytest.approx(0.7, rel=1e-9, abs=0)
    assert "elmore_pi fall 30 ps" in figures["wire_err_ratio"][1]


@pytest.mark.parametrize("sta_ps, spice_ps, ratio", [
    (7.0, 5.0, 1.0),  # 5 ps of wire sits on the 2 ps floor
    (7.001, 5.0, 1.0005),
    (3.0, 5.0, 1.0),
    (46.2, 44.0, 1.0),  # 44 ps sits on 5% of itself
    (46.201, 44.0, 1 + 0.001 / 2.2),
])
def test_wire_ratio_at_its_bound(sta_ps, spice_ps, ratio):
    row = fake_row(sta={"wire_delay": sta_ps * PS}, spice={"wire_delay": spice_ps * PS})
    assert row.wire_ratio == pytest.approx(ratio, rel=1e-9, abs=0)


def test_worst_takes_the_first_of_equal_rows():
    rows = [fake_row("elmore_pi", "rise", 30, sta={"driver_delay": 303 * PS}),
            fake_row("moment_matched_pi", "fall", 150, sta={"driver_delay": 303 * PS})]
    assert "elmore_pi rise 30 ps" in dcalc.worst(rows)["dcalc_err_pct"][1]
    assert "moment_matched_pi fall 150 ps" in dcalc.worst(rows[::-1])["dcalc_err_pct"][1]


def test_worst_fails_on_no_rows_and_on_a_nan():
    with pytest.raises(DcalcError, match="no rows"):
        dcalc.worst([])
    with pytest.raises(DcalcError, match="is nan"):
        dcalc.worst([fake_row(sta={"driver_delay": float("nan")})])


def test_row_takes_the_pi_and_the_reference_from_their_own_runs():
    arc = dcalc.Arc("fall", 0.3, 0.39, 0.4, (0.04, 0.03, 0.19, 0.22))
    path = dcalc.Arrival("fall", 0.3, 0.4, 0.3051, 0.402)
    pi = {"driver_delay_fall_150": 301 * PS, "driver_slew_fall_150": 402 * PS, "wire_delay_fall_150": 5.2 * PS,
          "load_slew_fall_150": 999 * PS, "driver_delay_rise_150": 999 * PS}
    reference = {"driver_delay_fall_150": 296 * PS, "wire_delay_fall_150": 7 * PS, "load_slew_fall_150": 405 * PS,
                 "driver_slew_fall_150": 999 * PS}
    row = dcalc.row_of(POINT, "moment_matched_pi", "fall", 150, arc, path, pi, reference)
    assert row.sta == pytest.approx({"driver_delay": 300 * PS, "driver_slew": 400 * PS, "wire_delay": 5.1 * PS,
                                     "arrival": 305.1 * PS, "load_slew": 402 * PS}, rel=1e-9, abs=0)
    assert row.spice == pytest.approx({"driver_delay": 301 * PS, "driver_slew": 402 * PS, "wire_delay": 5.2 * PS,
                                       "arrival": 303 * PS, "load_slew": 405 * PS}, rel=1e-9, abs=0)
    del pi["driver_slew_fall_150"]
    with pytest.raises(DcalcError, match="no driver_slew_fall_150 of the pi"):
        dcalc.row_of(POINT, "moment_matched_pi", "fall", 150, arc, path, pi, reference)


# the hand check of the wire delay (ihp-sg13g2 buf_8, 2.5 mm, moment-matched pi)

HAND_POINT = study.PiPoint("ihp-sg13g2", "buf_8", "narrow", 1.0, 2.5)
HAND_SHARE = 0.05


def hold_to_hand(path, hand, tmp_path):
    """OpenSTA's wire delay of the SPEF behind ihp-sg13g2 buf_8, at both edges and transitions, within 5% of hand."""
    library = mapping.COMMITTED["ihp-sg13g2"]
    netlist = tmp_path / "bench.v"
    netlist.write_text(dcalc.netlist_text(IHP_BUF, mapping.read_cells(library)))
    for transition_ps in (30, 150):
        report = dcalc.run_sta(library, netlist, path, IHP_BUF, transition_ps * PS, tmp_path / f"run_{transition_ps}")
        _, paths = dcalc.read_report(report, IHP_BUF, transition_ps * 1e-3)
        for edge, found in paths.items():
            wire = found.wire_ns * 1e-9
            assert abs(wire - hand) <= HAND_SHARE * hand, \
                f"OpenSTA's wire delay {wire / PS:.2f} ps at {edge} {transition_ps} ps is off the hand figure {hand / PS:.2f} ps"


def test_wire_delay_against_the_hand_figure(tmp_path):
    prepared = study.prepare("ihp-sg13g2", "narrow", (1.0,))
    pi = prepared.pi("moment_matched_pi", HAND_POINT.length_mm)
    hand = pi.resistance * (pi.c_far + prepared.setup.c_pin)
    # 9.977 ohm times 0.4032 pF
    assert hand == pytest.approx(4.02 * PS, rel=0.005, abs=0)

    path = tmp_path / "pi.spef"
    path.write_text(dcalc.spef_text(prepared, HAND_POINT, "moment_matched_pi"))
    hold_to_hand(path, hand, tmp_path)


def test_ladder_wire_delay_against_the_hand_figure(tmp_path):
    prepared = study.prepare("ihp-sg13g2", "narrow", (1.0,))
    target, c_pin = prepared.target(None), prepared.setup.c_pin
    length_m = HAND_POINT.length_mm * 1e-3
    resistance, capacitance = target.r_dc * length_m, target.c_0 * length_m
    # Elmore delay into the CLK pin: two sections of R/2, with C/4, C/2 and C/4 on their nodes
    hand = resistance / 2 * (capacitance * 3 / 4 + c_pin) + resistance / 2 * (capacitance / 4 + c_pin)
    # 20.625 ohm times 0.2438 pF
    assert hand == pytest.approx(5.03 * PS, rel=0.005, abs=0)

    network = prepared.variant_bench(study.variant("rc_2"), "buf_8", "narrow", None, HAND_POINT.length_mm).network
    path = tmp_path / "rc_2.spef"
    path.write_text(spef.net_text(IHP_BUF.route, spef.ladder_of(network.subcircuit), "rc_2"))
    assert "route:1" in path.read_text()
    hold_to_hand(path, hand, tmp_path)


def patched_copy(tmp_path, patch):
    """The project's code, decks, scripts, libraries and this test file in tmp_path, with a planted patch applied.

    The copy reads and writes the shared run cache, so it simulates nothing that the project has run.
    """
    copy = tmp_path / "copy"
    for folder in ("whirl", "decks", "sta", "lib"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "tests").mkdir()
    for name in ("conftest.py", "test_dcalc.py"):
        shutil.copy(ROOT / "tests" / name, copy / "tests" / name)
    shutil.copytree(CASES, copy / "tests" / "cases" / "sta")
    text = (ROOT / "tests" / "faults" / f"{patch}.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1"], input=text, cwd=copy, text=True, check=True, capture_output=True)
    environment = {**os.environ, "WHIRL_RUNS": str(spice.runs_root()), "PYTHONPATH": str(copy)}

    # the tests in the copy must read the patched writer, not the project's
    where = subprocess.run([sys.executable, "-c", "import whirl.spef; print(whirl.spef.__file__)"],
                           cwd=copy, env=environment, capture_output=True, text=True, check=True)
    assert Path(where.stdout.strip()) == copy / "whirl" / "spef.py"
    return copy, environment


def pytest_in(copy, environment, test):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"tests/test_dcalc.py::{test}"], cwd=copy, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("patch, test", [
    ("spef_r_low", "test_wire_delay_against_the_hand_figure"),
    ("spef_caps_swapped", "test_wire_delay_against_the_hand_figure"),
    ("spef_r_low", "test_ladder_wire_delay_against_the_hand_figure"),
])
def test_planted_spef_faults_fail_the_hand_check(tmp_path, patch, test):
    copy, environment = patched_copy(tmp_path, patch)
    result = pytest_in(copy, environment, test)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "is off the hand figure" in result.stdout, result.stdout


# the wire delay of each pi against its own ngspice run

KITS = ("sky130A", "ihp-sg13g2")
MISS = "OpenSTA's wire delay is off the pi's own ngspice run"


@pytest.mark.parametrize("kit", KITS)
def test_wire_delay_of_each_pi_against_its_own_run(kit, tmp_path):
    rows, _, missing = dcalc.compare(kit, out=tmp_path)
    assert missing == []
    wanted = {(point, model, transition_ps, edge) for point in study.read_pi_points(kit) for model in study.PI_MODELS
              for transition_ps in (30, 150) for edge in dcalc.EDGES}
    wanted |= {(point, study.LONG_MODEL, transition_ps, edge) for point, _ in study.read_long_points(kit)
               for transition_ps in (30, 150) for edge in dcalc.EDGES}
    found = [(row.point, row.model, row.transition_ps, row.edge) for row in rows]
    assert len(found) == len(wanted) == 20 and set(found) == wanted, found
    misses = dcalc.wire_misses(rows)
    assert misses == [], f"{MISS} on {kit} at {len(misses)} of {len(rows)} rows:\n" + "\n".join(misses)


def test_planted_two_thirds_resistance_fails_the_wire_check_on_both_kits(tmp_path):
    copy, environment = patched_copy(tmp_path, "spef_r_two_thirds")
    result = pytest_in(copy, environment, "test_wire_delay_of_each_pi_against_its_own_run")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "2 failed" in result.stdout, result.stdout
    for kit in KITS:
        # by value: every one of the 20 rows misses, none crashed
        assert f"AssertionError: {MISS} on {kit} at 20 of 20 rows" in result.stdout, result.stdout


@pytest.mark.parametrize("sta_ps, spice_ps, misses", [
    # on 2 ps of wire 5% is 0.1 ps, so the 0.2 ps floor holds
    (2.199, 2.0, False),
    (2.201, 2.0, True),
    (1.801, 2.0, False),
    (1.799, 2.0, True),
    # 5 ps sits on 5% of itself, 0.25 ps
    (5.249, 5.0, False),
    (5.251, 5.0, True),
    (4.751, 5.0, False),
    (4.749, 5.0, True),
])
def test_wire_check_at_its_bounds(sta_ps, spice_ps, misses):
    rows = [fake_row(sta={"wire_delay": sta_ps * PS}, spice={"wire_delay": spice_ps * PS})]
    assert bool(dcalc.wire_misses(rows)) == misses
    assert dcalc.WIRE_DIGITS_FLOOR_S == pytest.approx(0.2 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_wire_check_names_every_miss_in_both_orders(reverse):
    rows = [fake_row("elmore_pi", "rise", 30, sta={"wire_delay": 5.3 * PS}),  # 0.3 ps over 0.25 ps
            fake_row("moment_matched_pi", "fall", 150, sta={"wire_delay": 4.0 * PS}),  # 1 ps over 0.25 ps
            fake_row("elmore_pi", "fall", 150, sta={"wire_delay": 5.2 * PS})]  # inside
    misses = dcalc.wire_misses(rows[::-1] if reverse else rows)
    assert len(misses) == 2, misses
    ratios = sorted(float(line.rsplit("ratio ", 1)[1]) for line in misses)
    assert ratios == [1.2, 4.0]
    assert any("elmore_pi rise 30 ps: wire delay 5.30 ps in OpenSTA against 5.00 ps" in line for line in misses)
    assert any("moment_matched_pi fall 150 ps: wire delay 4.00 ps in OpenSTA against 5.00 ps" in line
               for line in misses)


def test_wire_check_fails_on_no_rows_and_on_a_nan():
    with pytest.raises(DcalcError, match="no rows"):
        dcalc.wire_misses([])
    assert len(dcalc.wire_misses([fake_row(sta={"wire_delay": float("nan")})])) == 1
    assert len(dcalc.wire_misses([fake_row(spice={"wire_delay": float("nan")})])) == 1


# the bench on stub ngspice runs, with OpenSTA itself

@pytest.fixture(scope="module")
def sky_study():
    return study.prepare("sky130A", "narrow", (1.0, 13.5))


def stub_runs(prepared, shifted=None, failed=None, long_points=()):
    """Every figure 100 ps at every bench; the bench named by shifted gets 10 ps more on its driver delays."""
    from whirl import testbench

    edges = testbench.edges_for(False)
    points, results = [], {}
    for point in study.read_pi_points("sky130A") + list(long_points):
        pis, reference = study.pi_benches(prepared, point)
        if point in long_points:
            pis = [bench for bench in pis if bench.model == study.LONG_MODEL]
        points.append((point, pis, reference))
        for bench in pis + [reference]:
            names = testbench.figure_names(edges, driver_slew=bench.model in study.PI_MODELS)
            figures = {name: 100 * PS for name in names}
            if (bench.model, point.driver) == shifted:
                figures.update({name: 110 * PS for name in names if name.startswith("driver_delay")})
            failures = {"b0_settle_clock_1": "not settled"} if (bench.model, point.driver) == failed else {}
            results[(bench.point, bench.network.name)] = BenchResult(figures, failures)
    return study.PiRuns(prepared, points, results)


def test_bench_on_stub_runs(monkeypatch, sky_study, tmp_path):
    monkeypatch.setattr(study, "pi_runs", lambda kit, jobs=None, path=None, long_points=():
                        stub_runs(sky_study, long_points=long_points))
    figures, comments, missing = dcalc.run("sky130A", out=tmp_path)
    assert missing == []
    assert set(figures) == {"dcalc_err_pct", "path_err_pct", "wire_err_ratio"}
    rows = [line for line in comments if "(OpenSTA/ngspice)" in line]
    assert len(rows) == 2 * 2 * 2 * 2 + 2 * 2
    assert len(list(tmp_path.glob("*.spef"))) == 5
    assert any(line.startswith("long point buf_8 narrow 1 ohm cm 5.25 mm: elmore_pi only, under ") for line in comments)
    # against 100 ps everywhere, OpenSTA's 5 to 6 ps of wire is 47 ps off a 5 ps allowance
    assert figures["wire_err_ratio"] > 18


def test_bench_writes_no_spef_outside_the_proven_range(monkeypatch, sky_study, tmp_path):
    monkeypatch.setattr(study, "pi_runs", lambda kit, jobs=None, path=None, long_points=():
                        stub_runs(sky_study, shifted=("elmore_pi", "inv_4"), long_points=long_points))
    # one left from an earlier run goes too
    (tmp_path / "sky130A_inv_4_narrow_2mm_elmore_pi.spef").write_text("stale")
    figures, _, missing = dcalc.run("sky130A", out=tmp_path)
    assert figures == {}
    assert len(missing) == 1 and missing[0].startswith("elmore_pi at inv_4 narrow 13.5 ohm cm 2 mm: outside its "
                                                      "proven range (pi_delay ratio 2.000, driver_delay_fall_150)")
    assert not (tmp_path / "sky130A_inv_4_narrow_2mm_elmore_pi.spef").exists()
    assert (tmp_path / "sky130A_inv_4_narrow_2mm_moment_matched_pi.spef").exists()


def test_bench_names_a_failed_run(monkeypatch, sky_study, tmp_path):
    monkeypatch.setattr(study, "pi_runs", lambda kit, jobs=None, path=None, long_points=():
                        stub_runs(sky_study, failed=("reference", "buf_8"), long_points=long_points))
    figures, _, missing = dcalc.run("sky130A", out=tmp_path)
    assert figures == {}
    # both pis at the fixed point and the Elmore pi at the long point
    assert len(missing) == 3, missing
    assert all("pi_delay ratio inf, the reference failed: b0_settle_clock_1: not settled" in line for line in missing)


def test_bench_refuses_a_library_with_other_thresholds(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(study, "pi_runs", lambda *arguments, **keywords: ran.append(1))
    text = mapping.COMMITTED["sky130A"].read_text()
    assert "slew_lower_threshold_pct_rise : 20;" in text
    liberty = tmp_path / "other.lib"
    liberty.write_text(text.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"))
    with pytest.raises(mapping.MappingError, match="slew_lower"):
        dcalc.run("sky130A", liberty=liberty, out=tmp_path)
    assert ran == []


def test_bench_reads_the_driver_from_report_checks_under_arnoldi(monkeypatch, sky_study, tmp_path):
    monkeypatch.setattr(study, "pi_runs", lambda kit, jobs=None, path=None, long_points=():
                        stub_runs(sky_study, long_points=long_points))
    listed = tmp_path / "long.csv"
    listed.write_text("kit,driver,case,resistivity_ohm_cm,length_mm,calculator\nsky130A,buf_8,narrow,1,5.25,arnoldi\n")
    rows, comments, missing = dcalc.compare("sky130A", out=tmp_path / "out", long_path=listed)
    assert missing == []
    long_rows = [row for row in rows if row.point.length_mm == 5.25]
    assert len(long_rows) == 4 and {row.calculator for row in long_rows} == {"arnoldi"}
    assert {row.calculator for row in rows if row.point.length_mm != 5.25} == {"dmp_ceff_elmore"}
    assert "elmore_pi under arnoldi rise 30 ps" in long_rows[0].label()
    assert any("5.25 mm: elmore_pi only, under arnoldi" in line for line in comments)
    # the driver pin's arrival and slew of report_checks, and the wire beyond it
    for row in long_rows:
        assert row.sta["arrival"] - row.sta["driver_delay"] == pytest.approx(row.sta["wire_delay"], abs=1e-15)
        assert 0 < row.sta["driver_slew"] < 5e-9
    script = (tmp_path / "out" / "sky130A_buf_8_narrow_5.25mm_elmore_pi_30ps" / "run.tcl").read_text()
    assert "set calculator arnoldi\nset with_dcalc 0\n" in script

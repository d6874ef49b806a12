"""OpenSTA on the SPEF of each pi at the fixed pi points and the long points, against ngspice runs of the same points."""

from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import cells, johnson_path, mapping, spef, study
from .testbench import flip
from .mapping import MappingError

SCRIPT = mapping.STA / "dcalc.tcl"
OUT = mapping.ROOT / "build" / "sta"
TOP = "pi_bench"
PORT = "A"
NET = "route"
DRIVER = "u_drv"
LOAD = "u_ff"
LOAD_PIN = "CLK"

EDGES = ("rise", "fall")
SENSES = {"^": "rise", "v": "fall"}
TIES = {"0": "1'b0", "vdd": "1'b1"}

WIRE_SHARE, WIRE_FLOOR_S = study.PASS_SHARE, study.PASS_FLOOR_S
# OpenSTA prints each arrival to 0.1 ps at -digits 4, and a wire delay is the difference of two of them,
# so rounding alone can move it by 0.1 ps. The floor of the check of each pi is twice that.
WIRE_DIGITS_FLOOR_S = 0.2e-12

# OpenSTA's delay calculators that serve an NLDM library, cheapest first. prima needs output current
# waveforms and falls back to dmp_ceff_elmore on an NLDM library, and ccs_ceff crashed there.
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
DEFAULT_CALCULATOR = CALCULATORS[0]
# report_dcalc prints the pi that OpenSTA reduced the net to under these only
PI_CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole")


class DcalcError(MappingError):
    pass


# the bench as Verilog and SPEF

@dataclass(frozen=True)
class Bench:
    """Driver and load of one kit as OpenSTA sees them."""

    kit: str
    driver: str  # the study's short name
    cell: str
    input_pin: str
    output_pin: str
    inverting: bool
    load: str

    @property
    def route(self) -> spef.Route:
        return spef.Route(TOP, NET, f"{DRIVER}:{self.output_pin}", f"{LOAD}:{LOAD_PIN}")


def bench_of(kit: str, driver: str) -> Bench:
    roles = cells.roles(kit)
    if driver not in roles.drivers:
        raise DcalcError(f"no driver {driver!r} on {kit}; drivers are {', '.join(roles.drivers)}")
    cell = roles.drivers[driver]
    input_pin, output_pin = cells.driver_pins(cell)
    return Bench(kit, driver, cell, input_pin, output_pin, cells.is_inverting(kit, cell), roles.load)


def netlist_text(bench: Bench, library: dict[str, mapping.Cell]) -> str:
    """Port A into the driver, the route to the load's CLK, its other inputs tied as the study ties them."""
    for name in (bench.cell, bench.load):
        if name not in library:
            raise DcalcError(f"the library has no cell {name}")
    driver = library[bench.cell]
    if [pin.name for pin in driver.of_direction("input")] != [bench.input_pin] or \
            [pin.name for pin in driver.of_direction("output")] != [bench.output_pin]:
        raise DcalcError(f"{bench.cell} does not have exactly input {bench.input_pin} and output {bench.output_pin}")
    ties = study.load_ties(bench.kit)
    connections = []
    for pin in library[bench.load].pins.values():
        if pin.name == LOAD_PIN:
            connections.append(f".{pin.name}({NET})")
        elif pin.direction == "input":
            if pin.name not in ties:
                raise DcalcError(f"{bench.load} input {pin.name} is neither {LOAD_PIN} nor tied by the study")
            connections.append(f".{pin.name}({TIES[ties[pin.name]]})")
        elif pin.direction == "output":
            connections.append(f".{pin.name}()")
        else:
            raise DcalcError(f"{bench.load} pin {pin.name} is {pin.direction}")
    if f".{LOAD_PIN}({NET})" not in connections:
        raise DcalcError(f"{bench.load} has no pin {LOAD_PIN}")
    return "\n".join([
        f"module {TOP} ({PORT});",
        f"  input {PORT};",
        f"  wire {NET};",
        f"  {bench.cell} {DRIVER} (.{bench.input_pin}({PORT}), .{bench.output_pin}({NET}));",
        f"  {bench.load} {LOAD} ({', '.join(connections)});",
        "endmodule",
    ]) + "\n"


def spef_name(point: study.PiPoint, model: str) -> str:
    return f"{point.kit}_{point.driver}_{point.case}_{point.length_mm:g}mm_{model}.spef"


def spef_text(prepared: study.Study, point: study.PiPoint, model: str) -> str:
    bench = bench_of(point.kit, point.driver)
    comment = (f"Written by python3 -m whirl bench sta --kit {point.kit} (whirl/dcalc.py): the {model} of the "
               f"{point.case} line at {point.length_mm:g} mm from {bench.cell} to {bench.load} {LOAD_PIN}")
    return spef.pi_text(bench.route, prepared.pi(model, point.length_mm), comment)


# OpenSTA's reports

NUMBER = r"-?\d+\.\d+"
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
PI_LINE = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
VALUE_LINE = re.compile(rf"^(Delay|Slew|Driver waveform slew|Table value|PVT scale factor) = ({NUMBER})$")
TABLE_LINE = re.compile(rf"^(?:-+ \w+ = {NUMBER}|\|\s+\w+ = {NUMBER}|\|(?:\s+{NUMBER})+|v\s+-+|{NUMBER} \|(?:\s+{NUMBER})+)$")
CONDITIONS_LINE = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")
ARC_END = re.compile(r"^\.{10,}$")


@dataclass(frozen=True)
class Arc:
    """One driver arc of report_dcalc, in ns and pF, named by its output edge."""

    edge: str
    delay_ns: float
    slew_ns: float  # the table's, at the effective capacitance
    pin_ns: float  # the driver-pin slew: the driver waveform's where OpenSTA gives one, else the table's
    # C2 (near), Rpi, C1 (far and pin) and Ceff as OpenSTA reduced the net, in the library's units (kohm);
    # empty where report_dcalc was not read
    pi: tuple[float, ...]


def read_dcalc(text: str, bench: Bench) -> dict[str, Arc]:
    """Both arcs of the driver, each from its input pin to its output pin at the edges its sense gives.

    The report names the library, cell, sense and type once, then gives each arc, the two apart
    by a line of dots.
    """
    fields, blocks, current = {}, [], None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        key, colon, rest = stripped.partition(": ")
        if not stripped:
            continue
        if current is None and colon and key in ("Library", "Cell", "Arc sense", "Arc type"):
            if key in fields:
                raise DcalcError(f"report_dcalc line {number}: {key} given twice")
            fields[key] = rest
        elif ARC_END.match(stripped):
            if not current:
                raise DcalcError(f"report_dcalc line {number}: a line of dots after no arc")
            blocks.append(current)
            current = []
        else:
            current = (current or []) + [(number, stripped)]
    if current:
        blocks.append(current)

    sense = "negative_unate" if bench.inverting else "positive_unate"
    expected = {"Cell": bench.cell, "Arc sense": sense, "Arc type": "combinational"}
    for key, wanted in expected.items():
        if fields.get(key) != wanted:
            raise DcalcError(f"report_dcalc has {key} {fields.get(key)!r}, expected {wanted!r}")
    if "Library" not in fields:
        raise DcalcError("report_dcalc names no library")
    arcs = {}
    for block in blocks:
        arc = _read_arc(block, bench)
        if arc.edge in arcs:
            raise DcalcError(f"report_dcalc gives the {arc.edge} arc of {bench.cell} twice")
        arcs[arc.edge] = arc
    missing = [edge for edge in EDGES if edge not in arcs]
    if missing:
        raise DcalcError(f"report_dcalc of {bench.cell} has no {' or '.join(missing)} arc at {bench.output_pin}")
    return arcs


def _read_arc(block, bench):
    values, edge, pi = {}, None, None
    for number, line in block:
        where = f"report_dcalc line {number}"
        arc = ARC_LINE.match(line)
        value = VALUE_LINE.match(line)
        pi_line = PI_LINE.match(line)
        if arc:
            if edge is not None:
                raise DcalcError(f"{where}: a second arc line in one arc: {line}")
            edge = _arc_edge(arc, bench, where)
        elif edge is None:
            raise DcalcError(f"{where}: {line!r} before the arc line")
        elif pi_line:
            if pi is not None:
                raise DcalcError(f"{where}: a second pi model line in one arc")
            pi = tuple(float(group) for group in pi_line.groups())
        elif value:
            if value.group(1) in ("Delay", "Slew", "Driver waveform slew"):
                if value.group(1) in values:
                    raise DcalcError(f"{where}: {value.group(1)} given twice in one arc")
                values[value.group(1)] = float(value.group(2))
        elif not (TABLE_LINE.match(line) or CONDITIONS_LINE.match(line)):
            raise DcalcError(f"{where}: cannot place {line!r}")
    if edge is None:
        raise DcalcError(f"report_dcalc arc of {bench.cell} has no arc line")
    for key in ("Delay", "Slew"):
        if key not in values:
            raise DcalcError(f"report_dcalc {edge} arc of {bench.cell} has no {key} line")
    if pi is None:
        raise DcalcError(f"report_dcalc {edge} arc of {bench.cell} has no pi model line")
    return Arc(edge, values["Delay"], values["Slew"], values.get("Driver waveform slew", values["Slew"]), pi)


def _arc_edge(match, bench, where):
    source, source_mark, sink, sink_mark = match.groups()
    if source != bench.input_pin or sink != bench.output_pin:
        raise DcalcError(f"{where}: arc {source} -> {sink}, expected {bench.input_pin} -> {bench.output_pin}")
    edge = SENSES[sink_mark]
    wanted = flip(edge) if bench.inverting else edge
    if SENSES[source_mark] != wanted:
        raise DcalcError(f"{where}: arc {match.group(0)} does not fit the sense of {bench.cell}")
    return edge


HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type):\s*(.*?)$")
COLUMNS = ["Slew", "Delay", "Time", "Description"]
ROW = re.compile(rf"^((?:{NUMBER}\s+)*)([\^v])\s+(.+?)$")
ARRIVAL_LINE = re.compile(rf"^({NUMBER})\s+data arrival time$")
SEPARATOR = re.compile(r"^-{10,}$")


@dataclass(frozen=True)
class Arrival:
    """report_checks from the input port to the load pin at one edge of that pin, in ns."""

    edge: str
    driver_ns: float  # arrival at the driver pin
    driver_slew_ns: float
    load_ns: float  # arrival at the load pin
    load_slew_ns: float

    @property
    def wire_ns(self) -> float:
        return self.load_ns - self.driver_ns


def read_paths(text: str, bench: Bench, transition_ns: float) -> dict[str, Arrival]:
    """The rising and then the falling report_checks; each must run A, driver pin, load pin, at the asked edge."""
    reports = mapping.path_reports(text, DcalcError)
    if len(reports) != len(EDGES):
        raise DcalcError(f"OpenSTA gave {len(reports)} path reports, expected {len(EDGES)}")
    return {edge: _read_path([(number, line.strip()) for number, line in report], bench, edge, transition_ns)
            for edge, report in zip(EDGES, reports)}


def _read_path(lines, bench, edge, transition_ns):
    header, rows, arrivals, ends = {}, [], [], []
    for number, line in lines:
        where = f"report_checks of the {edge} edge, line {number}"
        match = HEADER_LINE.match(line)
        if match and not rows:
            if match.group(1) in header:
                raise DcalcError(f"{where}: {match.group(1)} given twice")
            header[match.group(1)] = match.group(2)
            continue
        if not line or SEPARATOR.match(line) or line.split() == COLUMNS:
            continue
        arrival = ARRIVAL_LINE.match(line)
        row = ROW.match(line)
        if arrival:
            arrivals.append(float(arrival.group(1)))
        elif line == "(Path is unconstrained)":
            ends.append(line)
        elif row:
            rows.append(([float(value) for value in row.group(1).split()], row.group(2), row.group(3), where))
        else:
            raise DcalcError(f"{where}: cannot place {line!r}")

    load = f"{LOAD}/{LOAD_PIN}"
    expected = {"Startpoint": f"{PORT} (input port)", "Endpoint": f"{load} (internal pin)",
                "Path Group": "unconstrained", "Path Type": "max"}
    for key, value in expected.items():
        if header.get(key) != value:
            raise DcalcError(f"report_checks of the {edge} edge has {key} {header.get(key)!r}, expected {value!r}")
    source = flip(edge) if bench.inverting else edge
    wanted = [("input external delay", source, 2), (f"{PORT} (in)", source, 3),
              (f"{DRIVER}/{bench.output_pin} ({bench.cell})", edge, 3), (f"{load} ({bench.load})", edge, 3)]
    found = [(text, SENSES[mark], len(values)) for values, mark, text, _ in rows]
    if found != wanted:
        raise DcalcError(f"report_checks of the {edge} edge has rows {found}, expected {wanted}")
    if len(arrivals) != 1 or ends != ["(Path is unconstrained)"]:
        raise DcalcError(f"report_checks of the {edge} edge has arrival lines {arrivals} and ends {ends}, "
                         "expected one unconstrained path")
    port, driver, pin = rows[1][0], rows[2][0], rows[3][0]
    if port != [transition_ns, 0.0, 0.0]:
        raise DcalcError(f"report_checks of the {edge} edge starts with slew, delay and time {port}, "
                         f"expected {transition_ns:g}, 0 and 0")
    if pin[2] != arrivals[0]:
        raise DcalcError(f"report_checks of the {edge} edge reaches {load} at {pin[2]}, but its arrival is {arrivals[0]}")
    return Arrival(edge, driver[2], driver[0], pin[2], pin[0])


def read_report(text: str, bench: Bench, transition_ns: float) -> tuple[dict[str, Arc], dict[str, Arrival]]:
    """report_dcalc and both report_checks of one run, which must agree on the driver pin."""
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.startswith("Startpoint:")), len(lines))
    arcs = read_dcalc("\n".join(lines[:first]), bench)
    paths = read_paths("\n".join(lines[first:]), bench, transition_ns)
    for edge in EDGES:
        arc, path = arcs[edge], paths[edge]
        if (arc.delay_ns, arc.pin_ns) != (path.driver_ns, path.driver_slew_ns):
            raise DcalcError(f"at the {edge} edge report_dcalc gives delay {arc.delay_ns} and pin slew {arc.pin_ns}, "
                             f"report_checks {path.driver_ns} and {path.driver_slew_ns} at {DRIVER}/{bench.output_pin}")
    return arcs, paths


def run_sta(liberty, netlist, spef_path, bench: Bench, transition_s: float, folder: Path,
            calculator: str = DEFAULT_CALCULATOR, with_dcalc: bool = True) -> str:
    """OpenSTA's report of one SPEF at one input transition under one delay calculator; any warning or
    error fails, an unknown calculator too.

    Each run sets one calculator in a fresh process: in one process OpenSTA 3.1 gave dmp_ceff_two_pole
    a wire delay of 0 after dmp_ceff_elmore had timed the same net.
    """
    if with_dcalc and calculator not in PI_CALCULATORS:
        raise DcalcError(f"report_dcalc under {calculator} prints no pi line; read report_checks alone")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.tcl").write_text(
        f"set liberty {mapping._plain(Path(liberty).resolve())}\n"
        f"set netlist {mapping._plain(Path(netlist).resolve())}\n"
        f"set top {TOP}\n"
        f"set spef {mapping._plain(Path(spef_path).resolve())}\n"
        f"set transition {transition_s * 1e9:g}\n"
        f"set driver_in {DRIVER}/{bench.input_pin}\n"
        f"set driver_out {DRIVER}/{bench.output_pin}\n"
        f"set load_pin {LOAD}/{LOAD_PIN}\n"
        f"set calculator {mapping._plain(calculator)}\n"
        f"set with_dcalc {int(with_dcalc)}\n"
        f"source {mapping._plain(SCRIPT.resolve())}\n")
    return mapping._run([mapping._tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"],
                        folder, None)


# the comparison

@dataclass(frozen=True)
class Row:
    """One point, pi model, transition and edge of the CLK pin, OpenSTA against ngspice, in s."""

    point: study.PiPoint
    model: str
    transition_ps: float
    edge: str
    sta: dict[str, float]  # driver_delay, driver_slew, wire_delay, arrival, load_slew
    spice: dict[str, float]  # the same: the first three from the pi's run, the last two from the reference's
    calculator: str = DEFAULT_CALCULATOR

    def label(self) -> str:
        point = self.point
        under = "" if self.calculator == DEFAULT_CALCULATOR else f" under {self.calculator}"
        return (f"{point.driver} {point.case} {point.resistivity:g} ohm cm {point.length_mm:g} mm {self.model}{under} "
                f"{self.edge} {self.transition_ps:g} ps")

    def share(self, name: str) -> float:
        return abs(self.sta[name] - self.spice[name]) / abs(self.spice[name])

    @property
    def dcalc_err(self) -> tuple[float, str]:
        return max((self.share(name), name) for name in ("driver_delay", "driver_slew"))

    @property
    def path_err(self) -> tuple[float, str]:
        return max((self.share(name), name) for name in ("arrival", "load_slew"))

    @property
    def wire_ratio(self) -> float:
        return study.error_ratio(self.sta["wire_delay"], self.spice["wire_delay"], WIRE_SHARE, WIRE_FLOOR_S)

    @property
    def wire_digits_ratio(self) -> float:
        return study.error_ratio(self.sta["wire_delay"], self.spice["wire_delay"], WIRE_SHARE, WIRE_DIGITS_FLOOR_S)


QUANTITIES = ("driver_delay", "driver_slew", "wire_delay", "arrival", "load_slew")


def row_of(point, model, edge, transition_ps, arc: Arc, path: Arrival, pi, reference,
           calculator: str = DEFAULT_CALCULATOR) -> Row:
    """A row from OpenSTA's reports and the figures of the pi's and the reference's ngspice runs."""
    name = f"{edge}_{transition_ps:g}"
    wanted = [(label, figures, f"{kind}_{name}") for label, figures, kinds in
              (("pi", pi, ("driver_delay", "driver_slew", "wire_delay")),
               ("reference", reference, ("driver_delay", "wire_delay", "load_slew"))) for kind in kinds]
    absent = [f"{key} of the {label}" for label, figures, key in wanted if key not in figures]
    if absent:
        raise DcalcError(f"{point.driver} {point.length_mm:g} mm {model}: ngspice gave no {', '.join(absent)}")
    sta = {"driver_delay": arc.delay_ns * 1e-9, "driver_slew": arc.pin_ns * 1e-9, "wire_delay": path.wire_ns * 1e-9,
           "arrival": path.load_ns * 1e-9, "load_slew": path.load_slew_ns * 1e-9}
    spice = {"driver_delay": pi[f"driver_delay_{name}"], "driver_slew": pi[f"driver_slew_{name}"],
             "wire_delay": pi[f"wire_delay_{name}"],
             "arrival": reference[f"driver_delay_{name}"] + reference[f"wire_delay_{name}"],
             "load_slew": reference[f"load_slew_{name}"]}
    return Row(point, model, transition_ps, edge, sta, spice, calculator)


def worst(rows: list[Row]) -> dict[str, tuple[float, str]]:
    """Each figure's worst over the rows, with where it was; the first row wins a tie."""
    if not rows:
        raise DcalcError("no rows to judge")
    figures = {}
    for name, pick in (("dcalc_err_pct", lambda row: (100 * row.dcalc_err[0], row.dcalc_err[1])),
                       ("path_err_pct", lambda row: (100 * row.path_err[0], row.path_err[1])),
                       ("wire_err_ratio", lambda row: (row.wire_ratio, "wire_delay"))):
        best = None
        for row in rows:
            value, quantity = pick(row)
            if not math.isfinite(value):
                raise DcalcError(f"{name} of {row.label()} is {value}")
            if best is None or value > best[0]:
                best = (value, f"{row.label()}: {quantity}")
        figures[name] = best
    return figures


def wire_misses(rows: list[Row]) -> list[str]:
    """Each row whose OpenSTA wire delay lies more than max(5%, 0.2 ps) from the same pi's ngspice run."""
    if not rows:
        raise DcalcError("no rows to judge")
    misses = []
    for row in rows:
        ratio = row.wire_digits_ratio
        if not ratio <= 1.0:
            misses.append(f"{row.point.kit} {row.label()}: wire delay {row.sta['wire_delay'] * 1e12:.2f} ps in "
                          f"OpenSTA against {row.spice['wire_delay'] * 1e12:.2f} ps in ngspice, ratio {ratio:.3f}")
    return misses


def row_line(row: Row) -> str:
    pairs = ", ".join(f"{name.replace('_', ' ')} {row.sta[name] * 1e12:.2f}/{row.spice[name] * 1e12:.2f}"
                      for name in QUANTITIES)
    return (f"{row.label()}: {pairs} ps (OpenSTA/ngspice); dcalc {100 * row.dcalc_err[0]:.2f}%, "
            f"path {100 * row.path_err[0]:.2f}%, wire {row.wire_ratio:.3f}")


def arcs_from_paths(paths: dict[str, Arrival]) -> dict[str, Arc]:
    """The driver's figures as report_checks gives them at the driver pin, where report_dcalc is not read."""
    return {edge: Arc(edge, path.driver_ns, path.driver_slew_ns, path.driver_slew_ns, ()) for edge, path in paths.items()}


def compare(kit: str, jobs: int | None = None, path=None, liberty=None, out=None,
            long_path=None) -> tuple[list[Row], list[str], list[str]]:
    """Every row of the kit's fixed and long points, comment lines on where they came from, and every pi
    left unwritten."""
    liberty = Path(liberty) if liberty is not None else mapping.COMMITTED.get(kit)
    if liberty is None:
        raise DcalcError(f"no committed library for kit {kit!r}; kits are {', '.join(mapping.COMMITTED)}")
    # both tools must measure at the same thresholds
    johnson_path.check_thresholds(kit, liberty)
    library = mapping.read_cells(liberty)
    long_points = study.read_long_points(kit, long_path)
    calculators = {point: calculator for point, calculator in long_points}
    unknown = sorted({calculator for calculator in calculators.values() if calculator not in CALCULATORS})
    if unknown:
        raise DcalcError(f"the long points of {kit} name the delay calculator {', '.join(unknown)}; "
                         f"the calculators are {', '.join(CALCULATORS)}")
    runs = study.pi_runs(kit, jobs, path, [point for point, _ in long_points])
    folder = Path(out) if out is not None else OUT / kit
    folder.mkdir(parents=True, exist_ok=True)
    judged = {(point, bench.model): (ratio, figure) for point, bench, ratio, figure in runs.ratios()}

    comments = [f"OpenSTA on {Path(liberty).name}, SPEF in {folder}"]
    for point, calculator in long_points:
        comments.append(f"long point {point.driver} {point.case} {point.resistivity:g} ohm cm {point.length_mm:g} mm: "
                        f"{study.LONG_MODEL} only, under {calculator}, the calculator that OpenSTA over the whole "
                        "study names for its group; the moment-matched pi lies far outside its proven range there "
                        "and is not timed")
    rows, missing = [], []
    for point, pis, reference in runs.points:
        bench = bench_of(kit, point.driver)
        calculator = calculators.get(point, DEFAULT_CALCULATOR)
        netlist = folder / f"{TOP}_{point.driver}.v"
        netlist.write_text(netlist_text(bench, library))
        base = runs.result(reference)
        for pi_bench in pis:
            where = f"{pi_bench.model} at {point.driver} {point.case} {point.resistivity:g} ohm cm {point.length_mm:g} mm"
            # a SPEF stands only where pi_delay holds the model, and a failed run gives no ratio there
            ratio, figure = judged[(point, pi_bench.model)]
            spef_path = folder / spef_name(point, pi_bench.model)
            if not ratio <= 1.0:
                spef_path.unlink(missing_ok=True)
                missing.append(f"{where}: outside its proven range (pi_delay ratio {ratio:.3f}, {figure}), "
                               "so no SPEF is written")
                continue
            result = runs.result(pi_bench)
            spef_path.write_text(spef_text(runs.study, point, pi_bench.model))
            with_dcalc = calculator in PI_CALCULATORS
            for transition_ps in study.timed_transitions(kit):
                text = run_sta(liberty, netlist, spef_path, bench, transition_ps * 1e-12,
                               folder / f"{spef_path.stem}_{transition_ps:g}ps", calculator, with_dcalc)
                if with_dcalc:
                    arcs, paths = read_report(text, bench, transition_ps * 1e-3)
                else:
                    paths = read_paths(text, bench, transition_ps * 1e-3)
                    arcs = arcs_from_paths(paths)
                for edge in EDGES:
                    rows.append(row_of(point, pi_bench.model, edge, transition_ps, arcs[edge], paths[edge],
                                       result.figures, base.figures, calculator))
    return rows, comments, missing


def run(kit: str, jobs: int | None = None, path=None, liberty=None, out=None,
        long_path=None) -> tuple[dict, list[str], list[str]]:
    """The three figures, a comment line for each row and every figure that could not be computed."""
    rows, comments, missing = compare(kit, jobs, path, liberty, out, long_path)
    comments = comments + [row_line(row) for row in rows]
    figures = {}
    if missing:
        return figures, comments, missing
    for name, (value, where) in worst(rows).items():
        figures[name] = value
        comments.append(f"{name} largest at {where}")
    return figures, comments, missing

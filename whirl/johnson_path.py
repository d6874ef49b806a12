"""Arrival at the D pin of register-to-register paths of the Johnson counter, OpenSTA against ngspice."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells, devices, kits, mapping, spice
from .mapping import HIGH, LOW, MappingError

SCRIPT = mapping.STA / "johnson_path.tcl"
CLOCK_PORT = "clk"
LAUNCH_PORT = "count[3]"
CAPTURE_PORT = "count[0]"

# Path names, each with whether techmap puts the inverter in ahead of dfflibmap. On sg13g2_dfrbp_1
# dfflibmap folds the inverter into Q_N, whose two edges lie too close to show swapped rise and
# fall tables, so the second mapping keeps a path through the library's inverter.
PATHS = {"mapped": False, "inverter": True}

# CLK edges between the slew thresholds, the same in both tools
CLOCK_TRANSITION_S = 100e-12
PERIOD_S = 5e-9
# b(t) = not b(t-4) on every bit, so 8 measured cycles hold both edges of every D pin
WARMUP_CYCLES = 2
CYCLES = 10

SHARE = 0.10

STEP_S = 1e-12
# a 1 ps largest step moved the arrivals by 0.3 ps at most, at four times the CPU time
MAX_STEP_S = 5e-12
RELTOL = 1e-4
TRTOL = 1

EDGES = ("rise", "fall")
MARKS = {"rise": "^", "fall": "v"}
PLAIN_NAME = re.compile(r"[A-Za-z_]\w*")


class PathError(MappingError):
    pass


# the path in the mapped netlist

@dataclass(frozen=True)
class TimedPath:
    launch: str
    capture: str
    clock_pin: str  # of the launching flip-flop
    data_pin: str  # of the capturing flip-flop
    stages: tuple[tuple[str, str], ...]  # (instance, output pin) from the launching flip-flop on

    @property
    def rows(self) -> tuple[str, ...]:
        """Pins of the path as OpenSTA lists them, CLK first and D last."""
        return (f"{self.launch}/{self.clock_pin}", *(f"{name}/{pin}" for name, pin in self.stages),
                f"{self.capture}/{self.data_pin}")


def _plain_pin(function, cell, what):
    if function is None:
        raise PathError(f"{cell.name} has no {what}")
    pin, inverted = mapping.unary_function(function)
    if inverted or pin not in cell.pins or cell.pins[pin].direction != "input":
        raise PathError(f"{cell.name} has {what} '{function}', which is not one of its input pins")
    return pin


def find_path(wiring: mapping.Wiring, library: dict[str, mapping.Cell]) -> TimedPath:
    """The path from the flip-flop of count[3] through one-input cells into D of the flip-flop of count[0]."""
    if wiring.directions.get(CLOCK_PORT) != "input":
        raise PathError(f"the netlist has no input port {CLOCK_PORT}")
    clock = wiring.ports[CLOCK_PORT]
    flops = [placed for placed in wiring.instances if library[placed.cell].flip_flop]
    for placed in flops:
        pin = _plain_pin(library[placed.cell].clocked_on, library[placed.cell], "clocked_on")
        if placed.nets[pin] != clock:
            raise PathError(f"flip-flop {placed.name} has {pin} on {placed.nets[pin]}, not on {CLOCK_PORT}")

    def flop_of(port):
        if wiring.directions.get(port) != "output":
            raise PathError(f"the netlist has no output port {port}")
        name, _ = wiring.drivers[wiring.ports[port]]
        if name is None or not library[wiring.instance(name).cell].flip_flop:
            raise PathError(f"{port} is not driven by a flip-flop")
        return wiring.instance(name)

    launch, capture = flop_of(LAUNCH_PORT), flop_of(CAPTURE_PORT)
    data_pin = _plain_pin(library[capture.cell].next_state, library[capture.cell], "next_state")

    # back from D, one driver at a time
    stages = []
    net = capture.nets[data_pin]
    for _ in wiring.instances:
        if net in (HIGH, LOW):
            raise PathError(f"the path into {capture.name}/{data_pin} is tied to {net}")
        name, pin = wiring.drivers[net]
        if name is None:
            raise PathError(f"the path into {capture.name}/{data_pin} starts at port {pin}")
        placed = wiring.instance(name)
        stages.insert(0, (name, pin))
        if library[placed.cell].flip_flop:
            break
        inputs = [other for other in placed.nets if library[placed.cell].pins[other].direction == "input"]
        if len(inputs) != 1:
            raise PathError(f"the path into {capture.name}/{data_pin} meets {name} of {placed.cell}, "
                            f"which has {len(inputs)} inputs")
        net = placed.nets[inputs[0]]
    else:
        raise PathError(f"the path into {capture.name}/{data_pin} runs in a loop")
    if stages[0][0] != launch.name:
        raise PathError(f"{capture.name}/{data_pin} is launched by {stages[0][0]}, not by {launch.name}, "
                        f"the flip-flop of {LAUNCH_PORT}")

    clock_pin = _plain_pin(library[launch.cell].clocked_on, library[launch.cell], "clocked_on")
    for name in (launch.name, capture.name, *(name for name, _ in stages)):
        if not PLAIN_NAME.fullmatch(name):
            raise PathError(f"instance {name} needs escaping, which the OpenSTA script does not do")
    return TimedPath(launch.name, capture.name, clock_pin, data_pin, tuple(stages))


# ngspice

def _nodes(wiring):
    # deck node of every net, which must stay distinct once the brackets are gone
    nets = set(wiring.ports.values()) | {net for placed in wiring.instances for net in placed.nets.values()}
    nodes = {HIGH: "vdd", LOW: "0"}
    for net in sorted(net for net in nets if net not in (HIGH, LOW, None)):
        nodes[net] = "n_" + re.sub(r"\W", "_", net)
    if len(set(nodes.values())) != len(nodes):
        raise PathError(f"the nets {sorted(net for net in nodes)} do not give distinct deck nodes")
    return nodes


def clock_edges(header: kits.LibertyHeader) -> tuple[float, float]:
    """Full ramps of the rising and falling CLK edge."""
    return header.ramp_s("rise", CLOCK_TRANSITION_S), header.ramp_s("fall", CLOCK_TRANSITION_S)


def warmup_end_s() -> float:
    # a quarter period into the low phase before the first measured edge
    return (WARMUP_CYCLES + 0.25) * PERIOD_S


def path_deck(kit: str, wiring: mapping.Wiring, path: TimedPath, max_step: float = MAX_STEP_S,
              name: str = "mapped", at: cells.Conditions | None = None) -> spice.Deck:
    at = at or cells.conditions(kit)
    header, vdd = at.header, at.vdd
    nodes = _nodes(wiring)
    rise, fall = clock_edges(header)

    instances = []
    for index, placed in enumerate(wiring.instances):
        pins = {pin: nodes[net] if net is not None else f"open_{index}_{pin.lower()}"
                for pin, net in placed.nets.items()}
        instances.append(f"* {placed.name}")
        instances.append(cells.instance(kit, placed.cell, f"u{index}", pins))

    clock = nodes[wiring.ports[CLOCK_PORT]]
    data = nodes[wiring.instance(path.capture).nets[path.data_pin]]
    measures = [f"meas tran clk_edge_{number} when v({clock})={header.input_threshold['rise'] * vdd:.6g} rise={number}"
                for number in range(1, CYCLES + 1)]
    for edge in EDGES:
        measures.append(f"meas tran d_{edge} when v({data})={header.output_threshold[edge] * vdd:.6g} "
                        f"{edge}=1 td={warmup_end_s():.9g}")
    text = spice.render(
        "johnson_path.sp",
        launch=path.launch,
        capture=f"{path.capture}/{path.data_pin}",
        kit=kit,
        models=devices.models_line(kit, at.corner),
        netlist=cells.netlist_line(kit),
        temperature=f"{at.temperature:g}",
        reltol=f"{RELTOL:g}",
        trtol=f"{TRTOL:g}",
        vdd=f"{vdd:g}",
        clock=clock,
        delay=f"{PERIOD_S / 2:.9g}",
        rise=f"{rise:.9g}",
        fall=f"{fall:.9g}",
        width=f"{PERIOD_S / 2 - (rise + fall) / 2:.9g}",
        period=f"{PERIOD_S:.9g}",
        instances="\n".join(instances),
        saved=f"v({clock}) v({data})",
        step=f"{STEP_S:g}",
        stop=f"{CYCLES * PERIOD_S:.9g}",
        max_step=f"{max_step:g}",
        measures="\n".join(measures),
    )
    names = tuple(f"clk_edge_{number}" for number in range(1, CYCLES + 1)) + tuple(f"d_{edge}" for edge in EDGES)
    return spice.Deck(text=text, measures=names, init=devices.init_lines(kit),
                      name=f"johnson-path-{name}-{kit}-{at.corner.name}")


@dataclass(frozen=True)
class Crossing:
    edge: str  # of the D pin
    clock_edge: int  # counted from 1
    arrival_s: float


def read_crossings(measures: dict) -> dict[str, Crossing]:
    """Arrival of each D edge after the latest CLK crossing before it, which must follow the warm-up."""
    def taken(name):
        value = measures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"measure {name} was not taken")
        return value

    clocks = [taken(f"clk_edge_{number}") for number in range(1, CYCLES + 1)]
    if any(later <= earlier for earlier, later in zip(clocks, clocks[1:])):
        raise PathError(f"CLK crossings {clocks} do not follow one another")
    out = {}
    for edge in EDGES:
        time = taken(f"d_{edge}")
        before = [number for number, clock in enumerate(clocks, start=1) if clock <= time]
        if not before or before[-1] <= WARMUP_CYCLES:
            raise PathError(f"D {edge} at {time * 1e9:.4f} ns does not follow a clock edge after the "
                            f"{WARMUP_CYCLES} of the warm-up")
        out[edge] = Crossing(edge, before[-1], time - clocks[before[-1] - 1])
    return out


# OpenSTA

NUMBER = r"-?\d+\.\d+"
PIN_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
TEXT_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)*)(\S.*?)\s*$")
SEPARATOR = re.compile(r"^-{10,}$")
COLUMNS = ["Cap", "Slew", "Delay", "Time", "Description"]
HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type):\s*(.*?)\s*$")
FLOP = "(rising edge-triggered flip-flop clocked by clk)"
ROW_TEXTS = {"clock clk (rise edge)", "clock network delay (ideal)", "clock reconvergence pessimism",
             "library setup time", "data required time", "data arrival time", "slack (MET)", "slack (VIOLATED)"}


def _numbers(text):
    return [float(value) for value in text.split()]


def read_path_report(text: str, path: TimedPath, transition_ns: float) -> dict[str, float]:
    """Arrival at D in ns of the rising and then the falling report_checks of a path.

    Each report must run from the launching CLK pin, at time 0 with the clock transition as its slew,
    through every pin of the path, to D at the asked edge. A line that none of the rows of a report
    fits fails, as does a report with fewer or other rows.
    """
    reports = mapping.path_reports(text, PathError)
    if len(reports) != len(EDGES):
        raise PathError(f"OpenSTA gave {len(reports)} path reports, expected {len(EDGES)}:\n{text}")
    return {edge: _read_one(report, path, edge, transition_ns) for edge, report in zip(EDGES, reports)}


def _read_one(lines, path, edge, transition_ns):
    header, rows, arrivals = {}, [], []
    section = "header"
    for number, line in lines:
        where = f"OpenSTA report of D {edge}, line {number}"
        stripped = line.strip()
        match = HEADER_LINE.match(stripped)
        if section == "header" and match:
            header[match.group(1)] = match.group(2)
            continue
        if not stripped or SEPARATOR.match(stripped):
            continue
        if stripped.split() == COLUMNS and section == "header":
            section = "arrival"
            continue
        pin = PIN_ROW.match(line)
        text = TEXT_ROW.match(line)
        if section != "header" and pin:
            if section == "arrival":
                rows.append((_numbers(pin.group(1)), pin.group(2), pin.group(3)))
            elif pin.group(3) != f"{path.capture}/{path.clock_pin}":
                raise PathError(f"{where}: the required time runs through {pin.group(3)}")
            continue
        if section != "header" and text and text.group(2) in ROW_TEXTS:
            values = _numbers(text.group(1))
            if text.group(2) == "data arrival time":
                if len(values) != 1:
                    raise PathError(f"{where}: cannot read {stripped}")
                arrivals.append(values[0])
                section = "required"
            elif text.group(2) == "clock clk (rise edge)" and section == "arrival" and values[-1:] != [0.0]:
                raise PathError(f"{where}: the launching clock edge is at {stripped}, not 0")
            continue
        raise PathError(f"{where}: cannot place {stripped!r}")

    expected = {"Startpoint": f"{path.launch} {FLOP}", "Endpoint": f"{path.capture} {FLOP}",
                "Path Group": "clk", "Path Type": "max"}
    for key, value in expected.items():
        if header.get(key) != value:
            raise PathError(f"OpenSTA report of D {edge} has {key} {header.get(key)!r}, expected {value!r}")
    names = tuple(name for _, _, name in rows)
    if names != path.rows:
        raise PathError(f"OpenSTA report of D {edge} has rows {list(names)}, expected {list(path.rows)}")
    if len(arrivals) != 2 or arrivals[0] != -arrivals[1]:
        raise PathError(f"OpenSTA report of D {edge} has arrival lines {arrivals}, expected one path")

    clock, last = rows[0], rows[-1]
    if clock[1] != "^" or len(clock[0]) != 3 or clock[0][2] != 0.0 or abs(clock[0][0] - transition_ns) > 5e-5:
        raise PathError(f"OpenSTA report of D {edge} starts at {path.rows[0]} with {clock[1]} {clock[0]}, "
                        f"expected a rising edge of slew {transition_ns:g} at time 0")
    if last[1] != MARKS[edge]:
        raise PathError(f"OpenSTA report of D {edge} ends at {path.rows[-1]} with edge {last[1]}")
    if last[0][-1] != arrivals[0]:
        raise PathError(f"OpenSTA report of D {edge} reaches D at {last[0][-1]}, but its arrival is {arrivals[0]}")
    return arrivals[0]


def sta_arrivals(liberty, netlist, path: TimedPath, script=SCRIPT, root=None) -> tuple[Path, dict[str, float]]:
    """OpenSTA arrival at D in s of both edges, and its run folder."""
    folder = mapping._folder(root, "sta-path")
    (folder / "run.tcl").write_text(
        f"set liberty {mapping._plain(Path(liberty).resolve())}\n"
        f"set netlist {mapping._plain(Path(netlist).resolve())}\n"
        f"set period {PERIOD_S * 1e9:g}\n"
        f"set clock_transition {CLOCK_TRANSITION_S * 1e9:g}\n"
        f"set launch {path.rows[0]}\n"
        f"set capture {path.rows[-1]}\n"
        f"source {mapping._plain(Path(script).resolve())}\n")
    stdout = mapping._run([mapping._tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"],
                          folder, None)
    arrivals = read_path_report(stdout, path, CLOCK_TRANSITION_S * 1e9)
    return folder, {edge: value * 1e-9 for edge, value in arrivals.items()}


# the judge

@dataclass(frozen=True)
class Figure:
    edge: str
    sta_s: float
    spice_s: float

    @property
    def error(self) -> float:
        return abs(self.sta_s - self.spice_s) / self.spice_s

    @property
    def passed(self) -> bool:
        return self.error <= SHARE


def worst(figures: list[Figure]) -> Figure:
    return max(figures, key=lambda figure: figure.error)


def tells_a_swap(spice_rise: float, spice_fall: float) -> bool:
    """Whether the two ngspice arrivals lie farther apart than the allowance of either."""
    return abs(spice_rise - spice_fall) > SHARE * max(spice_rise, spice_fall)


def check_thresholds(kit: str, liberty, at: cells.Conditions | None = None) -> kits.LibertyHeader:
    """The kit's header of the corner, which must give the library's own delay and slew thresholds,
    and its voltage and temperature."""
    at = at or cells.conditions(kit)
    header, own = at.header, kits.read_liberty_header(liberty)
    for attribute in ("input_threshold", "output_threshold", "slew_lower", "slew_upper", "slew_derate",
                      "nom_voltage", "nom_temperature"):
        if getattr(header, attribute) != getattr(own, attribute):
            raise PathError(f"{liberty}: {attribute} {getattr(own, attribute)} differs from the kit's "
                            f"{getattr(header, attribute)} at its {at.corner.name} corner")
    return header


@dataclass(frozen=True)
class PathResult:
    name: str
    path: TimedPath
    cells: dict[str, str]  # instance to cell on the path
    figures: list[Figure]
    crossings: dict[str, Crossing]
    cpu_s: float
    sta_folder: Path

    @property
    def passed(self) -> bool:
        return all(figure.passed for figure in self.figures)

    @property
    def spread(self) -> float:
        rise, fall = self.crossings["rise"].arrival_s, self.crossings["fall"].arrival_s
        return abs(rise - fall) / max(rise, fall)

    @property
    def tells_a_swap(self) -> bool:
        return tells_a_swap(self.crossings["rise"].arrival_s, self.crossings["fall"].arrival_s)


@dataclass(frozen=True)
class Result:
    kit: str
    liberty: Path
    paths: list[PathResult]

    @property
    def passed(self) -> bool:
        return all(path.passed for path in self.paths)

    @property
    def tells_a_swap(self) -> bool:
        return any(path.tells_a_swap for path in self.paths)


def check(kit: str, liberty=None, max_step: float = MAX_STEP_S, root=None, runs=None,
          at: cells.Conditions | None = None) -> Result:
    """Map the counter onto the library both ways and hold OpenSTA's arrival at D of each path to the
    kit netlists in ngspice at the library's corner."""
    liberty = Path(liberty) if liberty is not None else mapping.COMMITTED.get(kit)
    if liberty is None:
        raise PathError(f"no committed library for kit {kit!r}; kits are {', '.join(mapping.COMMITTED)}")
    at = at or cells.conditions(kit)
    library = mapping.read_cells(liberty)
    check_thresholds(kit, liberty, at)

    timed = []
    for name, inverter_first in PATHS.items():
        netlist, _ = mapping.synthesize(liberty, root=root, inverter_first=inverter_first)
        wiring = mapping.read_wiring(netlist.with_suffix(".json"), library)
        try:
            path = find_path(wiring, library)
            folder, sta = sta_arrivals(liberty, netlist, path, root=root)
        except PathError as error:
            raise PathError(f"{name} path: {error}") from None
        timed.append((name, wiring, path, folder, sta))

    # one deck a path, one ngspice thread each
    decks = [path_deck(kit, wiring, path, max_step, name, at) for name, wiring, path, _, _ in timed]
    runs_done = spice.run(decks, root=runs)

    results = []
    for (name, wiring, path, folder, sta), done in zip(timed, runs_done):
        try:
            crossings = read_crossings(done["measures"])
        except PathError as error:
            raise PathError(f"{name} path: {error}") from None
        figures = [Figure(edge, sta[edge], crossings[edge].arrival_s) for edge in EDGES]
        on_path = {instance: wiring.instance(instance).cell
                   for instance in (path.launch, *(instance for instance, _ in path.stages), path.capture)}
        results.append(PathResult(name, path, on_path, figures, crossings, done["seconds"]["user"], folder))
    return Result(kit, liberty, results)


def run(kit: str, liberty=None, at: cells.Conditions | None = None) -> int:
    at = at or cells.conditions(kit)
    result = check(kit, liberty, at=at)
    header = at.header
    rise, fall = clock_edges(header)
    swing = f"{header.slew_lower['rise'] * 100:g}% and {header.slew_upper['rise'] * 100:g}%"
    comments = [f"Johnson counter mapped onto {result.liberty}, against the kit netlists at the {at.corner.name} "
                f"corner ({at.vdd:g} V, {at.temperature:g} C, models {at.corner.section})"]
    for path in result.paths:
        pins = " -> ".join(f"{row} ({path.cells[row.split('/')[0]]})" for row in path.path.rows)
        how = "inverter mapped ahead of the flip-flops" if PATHS[path.name] else "as Yosys maps it"
        comments.append(f"{path.name} path ({how}): {pins}")
    comments += [
        f"CLK: ideal ramp of {CLOCK_TRANSITION_S * 1e12:g} ps between {swing} ({rise * 1e12:.1f} ps rail to rail), "
        f"{PERIOD_S * 1e9:g} ns period, every flip-flop clocked; OpenSTA takes it as an ideal clock at 0",
        f"arrival: CLK crossing {header.input_threshold['rise'] * 100:g}% rising to the D pin crossing "
        f"{header.output_threshold['rise'] * 100:g}% rising or {header.output_threshold['fall'] * 100:g}% falling",
        "loads: every cell pin at transistor level in ngspice and its Liberty capacitance in OpenSTA; "
        "the output ports are open in ngspice and set to 0 in OpenSTA",
        f"ngspice: {CYCLES - WARMUP_CYCLES} cycles after {WARMUP_CYCLES} of warm-up, largest step {MAX_STEP_S * 1e12:g} ps, "
        "one deck a path",
    ]
    for path in result.paths:
        comments.append(f"{path.name} path: D rising after CLK edge {path.crossings['rise'].clock_edge} and falling "
                        f"after edge {path.crossings['fall'].clock_edge}, {path.cpu_s:.1f} CPU-s")
    comments.append(f"bound: |OpenSTA - ngspice| / ngspice within {SHARE * 100:g}% on each edge of each path")
    for line in comments:
        print(f"# {line}")
    for path in result.paths:
        for figure in path.figures:
            print(f"{path.name}_sta_{figure.edge}_ns = {figure.sta_s * 1e9:.4f}")
            print(f"{path.name}_ngspice_{figure.edge}_ns = {figure.spice_s * 1e9:.4f}")
            print(f"{path.name}_{figure.edge}_err_pct = {figure.error * 100:.2f}")
        print(f"{path.name}_ngspice_rise_fall_spread_pct = {path.spread * 100:.2f}")

    status = 0
    for path in result.paths:
        for figure in path.figures:
            if not figure.passed:
                print(f"FAIL {path.name} path, D {figure.edge}: OpenSTA {figure.sta_s * 1e9:.4f} ns against ngspice "
                      f"{figure.spice_s * 1e9:.4f} ns, {figure.error * 100:.2f}% past the {SHARE * 100:g}% bound")
                status = 1
    for path in result.paths:
        if not path.tells_a_swap:
            print(f"# note: the ngspice rise and fall arrivals of the {path.name} path lie within {SHARE * 100:g}% "
                  "of each other, so that path cannot show swapped rise and fall tables")
    if not result.tells_a_swap:
        print("# note: no path of this run can show swapped rise and fall tables")
    return status

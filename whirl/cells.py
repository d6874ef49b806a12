"""Kit cells at transistor level: ports, instance lines and pin capacitance."""

from __future__ import annotations

import bisect
import contextlib
import functools
import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import corners, devices, spice
from . import kits
from .kits import KitError, pdk_root


@dataclass(frozen=True)
class CellRoles:
    drivers: dict[str, str]  # short name to the kit cell
    load: str
    supplies: dict[str, str]  # supply port to the deck node it is tied to
    inverting: frozenset[str]
    reset: str | None  # active-low clear pin of the load, if it has one


ROLES = {
    "sky130A": CellRoles(
        drivers={"buf_8": "sky130_fd_sc_hd__buf_8", "inv_4": "sky130_fd_sc_hd__clkinv_4"},
        load="sky130_fd_sc_hd__dfxtp_1",
        supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
        inverting=frozenset({"sky130_fd_sc_hd__clkinv_4"}),
        reset=None,
    ),
    "ihp-sg13g2": CellRoles(
        drivers={"buf_8": "sg13g2_buf_8", "inv_4": "sg13g2_inv_4"},
        load="sg13g2_dfrbp_1",
        supplies={"VDD": "vdd", "VSS": "0"},
        inverting=frozenset({"sg13g2_inv_4"}),
        reset="RESET_B",
    ),
}

# the inverters name their output Y
OUTPUT_PIN = {"sky130_fd_sc_hd__clkinv_4": "Y", "sg13g2_inv_4": "Y"}


class CellError(KitError):
    pass


def roles(kit: str) -> CellRoles:
    if kit not in ROLES:
        raise CellError(f"no cell roles for kit {kit!r}; kits are {', '.join(ROLES)}")
    return ROLES[kit]


def netlist_path(kit: str):
    path = pdk_root() / devices.setup(kit).cell_netlist
    if not path.is_file():
        raise CellError(f"{path}: cell netlist is missing")
    return path


@functools.lru_cache(maxsize=16)
def _port_lists(path) -> dict[str, tuple[tuple[str, ...], int]]:
    ports: dict[str, tuple[tuple[str, ...], int]] = {}
    lines = path.read_text(errors="replace").splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        number = index + 1
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 3:
            raise CellError(f"{path}:{number}: .subckt line without ports")
        names = tuple(word for word in words[2:] if "=" not in word)
        ports[words[1]] = (names, number)
    return ports


def ports(kit: str, cell: str) -> tuple[str, ...]:
    """Port order of a cell, read from the kit's netlist."""
    path = netlist_path(kit)
    found = _port_lists(path).get(cell)
    if found is None:
        raise CellError(f"{path}: no .subckt {cell}")
    return found[0]


def instance(kit: str, cell: str, name: str, pins: dict[str, str], supply: str = "vdd") -> str:
    """Instance line of a kit cell with its supplies tied and every signal pin connected by name.

    The supply ports tied to vdd go to the node `supply` instead, where a point needs a supply of its own.
    """
    supplies = {port: supply if node == "vdd" else node for port, node in roles(kit).supplies.items()}
    order = ports(kit, cell)
    unknown = set(pins) - set(order)
    if unknown:
        raise CellError(f"{cell} has no pin {', '.join(sorted(unknown))}; its ports are {' '.join(order)}")
    nodes = []
    for port in order:
        if port in pins:
            nodes.append(pins[port])
        elif port in supplies:
            nodes.append(supplies[port])
        else:
            raise CellError(f"pin {port} of {cell} is left unconnected")
    return f"x{name} {' '.join(nodes)} {cell}"


def driver_pins(cell: str) -> tuple[str, str]:
    return "A", OUTPUT_PIN.get(cell, "X")


def is_inverting(kit: str, cell: str) -> bool:
    return cell in roles(kit).inverting


def netlist_line(kit: str) -> str:
    return f".include {netlist_path(kit)}"


# load pin capacitance

PIN_RAMP_S = 100e-12
PIN_SETTLE_S = 2e-9


def pin_capacitance_deck(kit: str, cell: str, pin: str, tied: dict[str, str], temperature: float, vdd: float,
                         corner: corners.Corner | None = None) -> spice.Deck:
    """Charge into a pin over a full rise and a full fall of an ideal ramp, other inputs tied as given, under
    the corner's models (the kit's typical ones by default)."""
    for node in tied.values():
        if node not in ("0", "vdd"):
            raise CellError(f"a tied pin goes to 0 or vdd, not {node!r}")
    pins = dict(tied)
    pins[pin] = "pin"
    for port in ports(kit, cell):
        if port not in pins and port not in roles(kit).supplies:
            pins[port] = f"open_{port.lower()}"
    start, rise_end = PIN_SETTLE_S, PIN_SETTLE_S + PIN_RAMP_S
    fall_start = rise_end + PIN_SETTLE_S
    fall_end = fall_start + PIN_RAMP_S
    stop = fall_end + PIN_SETTLE_S
    text = spice.render(
        "char_pin_cap.sp",
        cell=cell,
        pin=pin,
        models=devices.models_line(kit, corner),
        netlist=netlist_line(kit),
        temperature=f"{temperature:g}",
        vdd=f"{vdd:g}",
        instance=instance(kit, cell, "cell", pins),
        ramp=_pwl([(0.0, 0.0), (start, 0.0), (rise_end, vdd), (fall_start, vdd), (fall_end, 0.0)], f"{cell} vpin"),
        stop=f"{stop:.6g}",
        rise_from=f"{start - 0.5 * PIN_SETTLE_S:.6g}",
        rise_to=f"{rise_end + 0.5 * PIN_SETTLE_S:.6g}",
        fall_from=f"{fall_start - 0.5 * PIN_SETTLE_S:.6g}",
        fall_to=f"{fall_end + 0.5 * PIN_SETTLE_S:.6g}",
    )
    return spice.Deck(text=text, measures=("charge_rise", "charge_fall"), init=devices.init_lines(kit),
                      name=f"pin_cap-{cell}-{pin}")


def pin_capacitance(kit: str, cell: str, pin: str, tied: dict[str, str], temperature: float, vdd: float,
                    jobs: int | None = None, corner: corners.Corner | None = None) -> float:
    """Input capacitance (F) as charge over swing, the mean of the rising and the falling ramp."""
    result = spice.run([pin_capacitance_deck(kit, cell, pin, tied, temperature, vdd, corner)], jobs=jobs)[0]["measures"]
    # the source's branch current flows into its positive node, so charging the pin reads negative
    rise, fall = -result["charge_rise"] / vdd, result["charge_fall"] / vdd
    if not (rise > 0 and fall > 0):
        raise CellError(f"{cell} pin {pin}: charge over swing is not positive (rise {rise:.4g} F, fall {fall:.4g} F)")
    return 0.5 * (rise + fall)


# characterization: what each cell has

@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    timing_type: str  # combinational, rising_edge or clear
    timing_sense: str
    edges: tuple[str, ...]  # output edges of the arc
    when: tuple[tuple[str, int], ...] = ()  # input levels the arc holds in, none for every state
    power: bool = True  # its segment gives the internal power of the related pin

    @property
    def label(self) -> str:
        state = "".join(f"_{pin}_{'high' if level else 'low'}" for pin, level in self.when)
        return f"{self.related}_{self.pin}{state}".lower()

    @property
    def condition(self) -> str:
        return "&".join(pin if level else f"!{pin}" for pin, level in self.when)

    def holds(self, levels: dict[str, int]) -> bool:
        return all(levels.get(pin) == level for pin, level in self.when)


@dataclass(frozen=True)
class Check:
    pin: str
    related: str
    timing_type: str  # setup_rising, hold_rising, recovery_rising or removal_rising
    edges: tuple[str, ...]  # edges of the constrained pin


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]  # output pin and its Liberty function
    arcs: tuple[Arc, ...]
    checks: tuple[Check, ...] = ()
    clock: str | None = None
    clear: str | None = None  # active-low
    drive_kohm: float = 1.0  # rough output resistance, for window lengths only

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(pin for pin, _ in self.functions)

    def arc(self, pin: str, related: str, levels: dict[str, int] | None = None) -> Arc | None:
        """The arc from `related` to `pin`, the one that holds at the given input levels where there are several."""
        for arc in self.arcs:
            if arc.pin == pin and arc.related == related and (levels is None or arc.holds(levels)):
                return arc
        return None


# Rough output resistances set the window lengths, and which arc decks hold the tighter trtol of
# fast edges. Every window ends in a settle check, so a figure too small here fails a run and never
# shortens a measurement.
DRIVE_KOHM = {
    "sky130_fd_sc_hd__buf_8": 1.0,
    "sky130_fd_sc_hd__clkinv_4": 0.8,
    "sky130_fd_sc_hd__dfxtp_1": 3.0,
    "sg13g2_buf_8": 0.3,
    "sg13g2_inv_4": 0.6,
    "sg13g2_dfrbp_1": 2.5,
}


def cell_specs(kit: str) -> tuple[CellSpec, ...]:
    kit_roles = roles(kit)
    specs = []
    for cell in kit_roles.drivers.values():
        input_pin, output_pin = driver_pins(cell)
        inverting = is_inverting(kit, cell)
        arc = Arc(output_pin, input_pin, "combinational", "negative_unate" if inverting else "positive_unate", ("rise", "fall"))
        specs.append(CellSpec(cell, (input_pin,), ((output_pin, f"!{input_pin}" if inverting else input_pin),), (arc,),
                              drive_kohm=DRIVE_KOHM[cell]))

    load = kit_roles.load
    functions = [("Q", "IQ")]
    if "Q_N" in ports(kit, load):
        functions.append(("Q_N", "IQN"))
    arcs = [Arc(pin, "CLK", "rising_edge", "non_unate", ("rise", "fall")) for pin, _ in functions]
    checks = [Check("D", "CLK", "setup_rising", ("rise", "fall")), Check("D", "CLK", "hold_rising", ("rise", "fall"))]
    inputs = ("CLK", "D")
    reset = kit_roles.reset
    if reset:
        inputs += (reset,)
        # The clear's delay depends on the level of CLK, so each output has a clear arc for each
        # level. The internal power of RESET_B is the one taken with CLK high.
        for level in (1, 0):
            when = (("CLK", level),)
            arcs.append(Arc("Q", reset, "clear", "positive_unate", ("fall",), when, power=bool(level)))
            if len(functions) > 1:
                arcs.append(Arc("Q_N", reset, "clear", "negative_unate", ("rise",), when, power=bool(level)))
        checks += [Check(reset, "CLK", "recovery_rising", ("rise",)), Check(reset, "CLK", "removal_rising", ("rise",))]
    specs.append(CellSpec(load, inputs, tuple(functions), tuple(arcs), tuple(checks), clock="CLK", clear=reset,
                          drive_kohm=DRIVE_KOHM[load]))
    return tuple(specs)


def cell_spec(kit: str, cell: str) -> CellSpec:
    for spec in cell_specs(kit):
        if spec.name == cell:
            return spec
    raise CellError(f"{cell} is not characterized on {kit}; the cells are "
                    f"{', '.join(spec.name for spec in cell_specs(kit))}")


# the order of edges in a transient: each segment starts with one input edge

@dataclass(frozen=True)
class Segment:
    name: str
    pin: str
    edge: str
    fast: bool  # an edge that only sets a state, not one of the table's transitions
    levels: tuple[tuple[str, int], ...]  # outputs known at the end of the segment


def _flop_levels(q: int, spec: CellSpec) -> tuple[tuple[str, int], ...]:
    levels = [("Q", q)]
    if "Q_N" in spec.outputs:
        levels.append(("Q_N", 1 - q))
    return tuple(levels)


@dataclass(frozen=True)
class Program:
    inputs: dict[str, int]  # input levels at the start
    outputs: dict[str, int] | None  # output levels at the start, None where the state is unknown
    segments: tuple[Segment, ...]


def program(spec: CellSpec, quiet: bool = True) -> Program:
    """Levels at the start and the segments of a characterization transient.

    Without `quiet`, a flip-flop leaves out the rise of CLK that serves only its internal power, and
    releases the clear with a fast edge, as the library reads the energy of an input whose edge
    moves no output at the smallest load alone.
    """
    if spec.clock is None:
        (output, function), = spec.functions
        pin = spec.inputs[0]
        high = 0 if function.startswith("!") else 1
        return Program({pin: 0}, {output: 1 - high}, (
            Segment(f"{pin.lower()}_rise", pin, "rise", False, ((output, high),)),
            Segment(f"{pin.lower()}_fall", pin, "fall", False, ((output, 1 - high),)),
        ))

    # A first fast clock edge loads D = 0, as the flip-flop powers up in either state.
    start = {"CLK": 0, "D": 0}
    if spec.clear:
        start[spec.clear] = 1
    low, high = _flop_levels(0, spec), _flop_levels(1, spec)
    segments = [
        Segment("load_zero", "CLK", "rise", True, low),
        Segment("load_zero_release", "CLK", "fall", True, low),
        Segment("d_rise", "D", "rise", False, low),
        Segment("clock_q_rise", "CLK", "rise", False, high),
        Segment("clock_fall", "CLK", "fall", False, high),
        Segment("d_fall", "D", "fall", False, high),
        Segment("clock_q_fall", "CLK", "rise", False, low),
        Segment("clock_release", "CLK", "fall", True, low),
    ]
    if quiet:
        segments += [
            Segment("clock_rise_quiet", "CLK", "rise", False, low),
            Segment("clock_release_2", "CLK", "fall", True, low),
        ]
    if spec.clear:
        # The clear with CLK low comes last, so that every segment before it runs from the same
        # history as in a sequence without it.
        segments += [
            Segment("d_rise_2", "D", "rise", True, low),
            Segment("load_one", "CLK", "rise", True, high),
            Segment("clear", spec.clear, "fall", False, low),
            Segment("clear_release", spec.clear, "rise", not quiet, low),
            Segment("clock_release_3", "CLK", "fall", True, low),
            Segment("load_one_2", "CLK", "rise", True, high),
            Segment("load_one_release", "CLK", "fall", True, high),
            Segment("clear_clock_low", spec.clear, "fall", False, low),
        ]
    return Program(start, None, tuple(segments))


def timed_segments(spec: CellSpec, plan: Program) -> dict[tuple[Arc, str], int]:
    """Index of the segment that times each arc on each of its output edges, the first where several could.

    A segment whose input edge moves an output holds the other inputs at their levels, and one of
    the arcs from that input must hold there. Every edge of every arc must have its segment.
    """
    inputs, levels, out = dict(plan.inputs), plan.outputs, {}
    for number, segment in enumerate(plan.segments):
        held = {pin: level for pin, level in inputs.items() if pin != segment.pin}
        for pin, edge in changes(levels, segment).items():
            if segment.fast or spec.arc(pin, segment.pin) is None:
                continue
            arc = spec.arc(pin, segment.pin, held)
            if arc is None:
                state = " ".join(f"{name}={level}" for name, level in held.items())
                raise CellError(f"{spec.name}: segment {segment.name} moves {pin} from {segment.pin} with {state}, "
                                f"where none of its arcs holds")
            if edge in arc.edges:
                out.setdefault((arc, edge), number)
        inputs[segment.pin] = 1 if segment.edge == "rise" else 0
        levels = dict(segment.levels)
    missing = [f"{arc.label} {edge}" for arc in spec.arcs for edge in arc.edges if (arc, edge) not in out]
    if missing:
        raise CellError(f"{spec.name}: no segment times {', '.join(missing)}")
    return out


def changes(start_levels: dict[str, int] | None, segment: Segment) -> dict[str, str]:
    """Outputs that switch in a segment, with their edge; nothing is known to switch out of an unknown state."""
    if start_levels is None:
        return {}
    moved = {}
    for pin, level in segment.levels:
        if pin in start_levels and start_levels[pin] != level:
            moved[pin] = "rise" if level else "fall"
    return moved


# characterization: transients of many points side by side

LEAD_S = 0.2e-9
FAST_TRANSITION_S = 20e-12  # state-setting edges, between the slew thresholds
QUIET_S = 1.0e-9  # time every segment allows past its ramp, for the cell's own delay
SETTLE_TAUS = 7.0  # output time constants a segment allows for its load
SETTLE_SHARE = 0.02  # of the swing, at the end of each segment
SETTLE_LEAD_S = 2e-12
STEP_S = 1e-12
# The largest step is 5 ps where an output edge can be fast. A slow input ramp into a small load
# gave output transitions 4 ps too long at a 100 ps largest step, where 5 ps came within 0.4 ps
# of a 1 ps step. A deck of large loads only has slow output edges and steps up to 2% of R C.
FINE_STEP_S = 5e-12
MAX_STEP_S = 100e-12
STEP_SHARE = 0.02
RELTOL = 1e-4
TRTOL = 1
# Where R C at a deck's smallest load is 10 ps or less, its output edges are fast enough that the 2 ps
# floor bounds their figures, and at trtol 1 their transitions read up to 0.35 ps above a converged
# run. Such a deck runs at a twentieth of the trtol, which holds them within 0.07 ps.
FAST_EDGE_RC_S = 10e-12
FAST_TRTOL_SHARE = 0.05

TABLE_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True)
class Point:
    transition: float  # s, in the library's terms (the header's slew thresholds, derated)
    load: float  # F
    loaded: str  # the output that carries the load; any other output is left open


@dataclass
class PointResult:
    times: dict[tuple[str, str], float]  # (arc label, table name) to seconds
    energies: dict[str, float]  # segment name to the energy drawn from the supply, J
    lengths: dict[str, float]  # segment name to its length, s


class NotSettled(CellError):
    pass


@dataclass(frozen=True)
class Conditions:
    """A corner as the decks take it: its kit header, supply, temperature and model section."""

    header: kits.LibertyHeader
    vdd: float
    temperature: float
    corner: corners.Corner


def conditions(kit: str, corner: corners.Corner | None = None) -> Conditions:
    corner = corner or corners.corner(kit)
    if corner.kit != kit:
        raise CellError(f"corner {corner.label} is not of kit {kit}")
    header = corners.header(corner)
    return Conditions(header, header.nom_voltage, header.nom_temperature, corner)


# ngspice can stop with "Timestep too small" at a breakpoint where a fast edge starts, as it did
# on a sg13g2_dfrbp_1 deck at trtol 1. Such a deck runs again at the next, looser tolerance.
TRTOLS = (TRTOL, 2, 7)


# characterize_library sets a pool of ngspice slots that every part of a kit shares
_slots: ThreadPoolExecutor | None = None


@contextlib.contextmanager
def shared_slots(jobs: int):
    """Every run_decks call inside runs its decks on the same `jobs` ngspice processes at a time."""
    global _slots
    if _slots is not None:
        raise CellError("ngspice slots are already shared")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        _slots = pool
        try:
            yield
        finally:
            _slots = None


def run_decks(make, items: list, jobs: int | None = None, root=None) -> list[tuple[dict, object]]:
    """Result and plan of make(item, trtol) for each item, each at the tightest tolerance that runs.

    Each deck is one ngspice run on a slot of the shared pool, or of a pool of `jobs` of its own.
    """
    levels = [0] * len(items)
    done: list = [None] * len(items)
    own = None if _slots is not None else ThreadPoolExecutor(max_workers=jobs or spice.available_cores())
    pool = _slots or own
    try:
        while any(item is None for item in done):
            waiting = [index for index, item in enumerate(done) if item is None]
            plans = {index: make(items[index], TRTOLS[levels[index]]) for index in waiting}
            futures = {index: pool.submit(spice.run, [_deck_of(plans[index])], 1, root) for index in waiting}
            for index, future in futures.items():
                try:
                    done[index] = (future.result()[0], plans[index])
                except spice.SpiceError as error:
                    if not spice.stalled(error) or levels[index] + 1 == len(TRTOLS):
                        raise
                    levels[index] += 1
        return done
    finally:
        if own is not None:
            own.shutdown()


def _deck_of(plan) -> spice.Deck:
    if isinstance(plan, spice.Deck):
        return plan
    if isinstance(plan, tuple):
        return plan[0]
    return plan.deck


def largest_step(spec: CellSpec, load: float) -> float:
    return min(MAX_STEP_S, max(FINE_STEP_S, STEP_SHARE * spec.drive_kohm * 1e3 * load))


def arc_trtol(spec: CellSpec, load: float, trtol: float) -> float:
    """The trtol of an arc deck whose smallest load is `load`, given the tolerance of its run."""
    return trtol * FAST_TRTOL_SHARE if spec.drive_kohm * 1e3 * load <= FAST_EDGE_RC_S else trtol


def _pwl(points, source: str) -> str:
    try:
        return spice.pwl(points, source)
    except spice.SpiceError as error:
        raise CellError(str(error)) from None


def segment_lengths(spec: CellSpec, plan: Program, header: kits.LibertyHeader,
                    transition: float, load: float, stretch: float = 1.0) -> list[float]:
    lengths, levels = [], plan.outputs
    for segment in plan.segments:
        length = header.ramp_s(segment.edge, FAST_TRANSITION_S if segment.fast else transition) + QUIET_S
        if levels is None or changes(levels, segment):
            length += stretch * SETTLE_TAUS * spec.drive_kohm * 1e3 * load
        lengths.append(length)
        levels = dict(segment.levels)
    return lengths


@dataclass
class ArcDeck:
    deck: spice.Deck
    points: list[Point]
    starts: list[float]  # segment starts, and the stop as the last entry
    items: list[list[tuple]]  # per point: (measure name, kind, segment index, key)
    segments: tuple[Segment, ...]


def arc_deck(kit: str, spec: CellSpec, points: list[Point], at: Conditions, stretch: float = 1.0,
             trtol: float = TRTOL, quiet: bool = True, plan: Program | None = None) -> ArcDeck:
    """A transient of the points side by side, through the cell's own program unless `plan` gives another."""
    header, vdd = at.header, at.vdd
    plan = plan or program(spec, quiet)
    start_levels, segments = plan.inputs, plan.segments
    timed = {(number, arc.pin, edge): arc for (arc, edge), number in timed_segments(spec, plan).items()}
    lengths = segment_lengths(spec, plan, header, max(p.transition for p in points), max(p.load for p in points), stretch)
    starts = [LEAD_S]
    for length in lengths:
        starts.append(starts[-1] + length)

    elements, saved, lines, items = [], [], [], []
    for index, point in enumerate(points):
        prefix = f"p{index}"
        supply = f"s{index}"
        nodes = {pin: f"{prefix}_{pin.lower()}" for pin in spec.inputs + spec.outputs}
        elements.append(f"v{supply} {supply} 0 {vdd:g}")

        # inputs: each pin holds its level until a segment moves it
        for pin in spec.inputs:
            level = start_levels[pin] * vdd
            wave = [(0.0, level)]
            for segment, begin in zip(segments, starts):
                if segment.pin != pin:
                    continue
                target = vdd if segment.edge == "rise" else 0.0
                ramp = header.ramp_s(segment.edge, FAST_TRANSITION_S if segment.fast else point.transition)
                wave += [(begin, level), (begin + ramp, target)]
                level = target
            source = f"v{prefix}_{pin.lower()}"
            elements.append(f"{source} {nodes[pin]} 0 pwl({_pwl(wave, f'{spec.name} {source}')})")
        pins = {pin: nodes[pin] for pin in spec.inputs + spec.outputs}
        elements.append(instance(kit, spec.name, prefix, pins, supply=supply))
        elements.append(f"c{prefix} {nodes[point.loaded]} 0 {point.load:.6g}")
        saved += [f"v({nodes[pin]})" for pin in spec.inputs + spec.outputs] + [f"i(v{supply})"]

        # measures of each segment
        own, levels = [], plan.outputs
        for number, segment in enumerate(segments):
            begin, end = starts[number], starts[number + 1]
            for pin, edge in changes(levels, segment).items():
                arc = timed.get((number, pin, edge))
                if arc is None or pin != point.loaded:
                    continue
                delay, transition = TABLE_NAMES[edge]
                name = f"{prefix}_d{number}_{pin.lower()}"
                lines.append(f"meas tran {name} trig v({nodes[segment.pin]}) "
                             f"val={header.input_threshold[segment.edge] * vdd:.6g} td={begin:.9g} {segment.edge}=1 "
                             f"targ v({nodes[pin]}) val={header.output_threshold[edge] * vdd:.6g} td={begin:.9g} {edge}=1")
                own.append((name, "time", number, (arc.label, delay)))
                first, second = ((header.slew_lower, header.slew_upper) if edge == "rise"
                                 else (header.slew_upper, header.slew_lower))
                name = f"{prefix}_t{number}_{pin.lower()}"
                lines.append(f"meas tran {name} trig v({nodes[pin]}) val={first[edge] * vdd:.6g} td={begin:.9g} {edge}=1 "
                             f"targ v({nodes[pin]}) val={second[edge] * vdd:.6g} td={begin:.9g} {edge}=1")
                own.append((name, "transition", number, (arc.label, transition)))
            name = f"{prefix}_e{number}"
            lines.append(f"meas tran {name} integ i(v{supply}) from={begin:.9g} to={end:.9g}")
            own.append((name, "energy", number, segment.name))
            for pin, level in segment.levels:
                name = f"{prefix}_s{number}_{pin.lower()}"
                lines.append(f"meas tran {name} find v({nodes[pin]}) at={end - SETTLE_LEAD_S:.9g}")
                own.append((name, "settle", number, (pin, level)))
            levels = dict(segment.levels)
        items.append(own)

    text = spice.render(
        "char_tran.sp",
        cell=spec.name,
        what=f"delay, transition and energy at {len(points)} points",
        options="",
        max_step=f"{largest_step(spec, min(point.load for point in points)):g}",
        models=devices.models_line(kit, at.corner),
        netlist=netlist_line(kit),
        temperature=f"{at.temperature:g}",
        elements="\n".join(elements),
        saved=" ".join(saved),
        step=f"{STEP_S:g}",
        stop=f"{starts[-1]:.9g}",
        reltol=f"{RELTOL:g}",
        trtol=f"{arc_trtol(spec, min(point.load for point in points), trtol):g}",
        measures="\n".join(lines),
    )
    names = tuple(name for own in items for name, *_ in own)
    deck = spice.Deck(text=text, measures=names, init=devices.init_lines(kit), name=f"arcs-{spec.name}")
    return ArcDeck(deck, list(points), starts, items, segments)


def read_arc_deck(plan: ArcDeck, result: dict, spec: CellSpec, at: Conditions) -> list[PointResult]:
    """Figures of each point; a node that has not settled or a crossing outside its segment fails."""
    values, crossings = result["measures"], result.get("crossings", {})
    segments = plan.segments
    out = []
    for point, own in zip(plan.points, plan.items):
        found = PointResult({}, {}, {s.name: plan.starts[i + 1] - plan.starts[i] for i, s in enumerate(segments)})
        for name, kind, number, key in own:
            value = values[name]
            begin, end = plan.starts[number], plan.starts[number + 1]
            where = (f"{spec.name} at {point.transition * 1e12:.4g} ps and {point.load * 1e15:.4g} fF, "
                     f"segment {segments[number].name}")
            if kind == "settle":
                pin, level = key
                if abs(value - level * at.vdd) > SETTLE_SHARE * at.vdd:
                    raise NotSettled(f"{where}: {pin} reads {value:.4g} V at the end, not {level * at.vdd:.4g} V")
            elif kind == "energy":
                # the supply's branch current flows into its positive node, so delivered charge reads negative
                found.energies[key] = -at.vdd * value
            else:
                times = crossings.get(name, {})
                if set(times) != {"trig", "targ"}:
                    raise CellError(f"{where}: measure {name} printed no crossing times")
                outside = [f"{k} at {t * 1e9:.4f} ns" for k, t in sorted(times.items()) if not begin <= t <= end]
                if outside:
                    raise CellError(f"{where}: measure {name} has {', '.join(outside)}, outside "
                                    f"{begin * 1e9:.4f} to {end * 1e9:.4f} ns")
                # a slow input edge can cross its threshold after the output does, so only a transition must be positive
                if kind == "transition" and not value > 0:
                    raise CellError(f"{where}: measure {name} reads {value:.4g} s")
                found.times[key] = value / at.header.slew_derate if kind == "transition" else value
        out.append(found)
    return out


# characterization: index grids refined where interpolation misses

REFINE_SHARE = 0.05
REFINE_FLOOR_S = 2e-12


def interpolate(xs, ys, table, x: float, y: float) -> float:
    """Bilinear interpolation, and extrapolation from the end intervals, as OpenSTA reads an NLDM table."""
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("a table needs two points on each axis")
    if len(table) != len(xs) or any(len(row) != len(ys) for row in table):
        raise ValueError(f"a table of {len(xs)} by {len(ys)} points has rows of {[len(row) for row in table]}")
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def misses(simulated: float, interpolated: float, share: float = REFINE_SHARE, floor: float = REFINE_FLOOR_S) -> float:
    """How far an interpolation is off, over its allowance; above 1 is a miss."""
    return abs(interpolated - simulated) / max(share * abs(simulated), floor)


@dataclass
class Refined:
    xs: tuple[float, ...]
    ys: tuple[float, ...]
    known: dict[tuple[float, float], dict]  # every simulated point: figure name to value
    misses: list[tuple[str, tuple[float, float], float]]  # figure, judged point and ratio left at the count limit
    rounds: int
    worst: dict[str, tuple[float, tuple[float, float]]] = field(default_factory=dict)  # figure: ratio and point, over the judged points of the final grid


def centre_axes(value: float, split_x: float, split_y: float, full=(), share: float = REFINE_SHARE,
                floor: float = REFINE_FLOOR_S) -> tuple[str, ...]:
    """Axes whose midpoint a missing point inside a grid cell takes: the axis whose split alone brings
    the point within its bound, the one leaving less error where both would, and both where neither would.

    `split_x` is the interpolation at the point once the cell's x midpoint joins the x axis (at the
    centre, the mean of the two simulated x midpoints of the cell), and `split_y` likewise. An axis in
    `full` holds its count of points and yields to the other where that one would do too.
    """
    after = {"x": misses(value, split_x, share, floor), "y": misses(value, split_y, share, floor)}
    holding = [axis for axis in ("x", "y") if after[axis] <= 1]
    if not holding:
        return ("x", "y")
    with_room = [axis for axis in holding if axis not in full]
    return (min(with_room or holding, key=lambda axis: after[axis]),)


def split_reading(known: dict, name: str, box: tuple[float, float, float, float], point: tuple[float, float],
                  axis: str) -> float:
    """The interpolation at a point of a grid cell once the cell's midpoint on `axis` joins that axis,
    from the simulated corners and edge midpoints of the cell."""
    low_x, high_x, low_y, high_y = box
    xs, ys = (low_x, high_x), (low_y, high_y)
    if axis == "x":
        middle = 0.5 * (low_x + high_x)
        xs = (low_x, middle) if point[0] <= middle else (middle, high_x)
    else:
        middle = 0.5 * (low_y + high_y)
        ys = (low_y, middle) if point[1] <= middle else (middle, high_y)
    return interpolate(xs, ys, [[known[(x, y)][name] for y in ys] for x in xs], *point)


# Inside a grid cell the error over its allowance can peak off the centre, toward the smaller
# transitions and loads, where the figure is smaller while the bend is still large: sg13g2_buf_8
# cell_rise at typ read 0.97 at the centre of 50 to 200 ps and 5 to 50 fF and 1.09 at 0.4 and 0.2 of
# its axes. Where a figure grows by a factor r across the cell under an even bend, its error over 5%
# of itself peaks at 1/(1 + sqrt(r)) of the axis, 0.4 for r of 2.2. A cell whose centre or edge
# midpoints read above CLOSE_SHARE of the bound is judged at INSIDE too, as fractions of each axis.
# In a probe of 272 cells of the six libraries at steps of a tenth of each axis, every cell that
# missed inside had read above 0.85 at those points, none under 0.8 read above 0.87 inside, and the
# worst inside points of the 9 that missed lay at 0.1 to 0.5 of the load axis, 6 of them at 0.4 of
# the transition axis.
CLOSE_SHARE = 0.8
INSIDE = ((0.4, 0.2), (0.4, 0.3), (0.4, 0.4), (0.4, 0.5))


def refine(xs, ys, simulate, max_points: int, figures=None, share: float = REFINE_SHARE,
           floor: float = REFINE_FLOOR_S) -> Refined:
    """Add points to each axis where a simulated point differs from the table's interpolation there.

    `simulate` maps a list of (x, y) points to a dict of figure dicts. Each round simulates the
    midpoints of every interval along each axis, at every point of the other axis, and the centre of
    every grid cell. A one-axis midpoint that misses is a candidate for its axis, and a centre that
    misses for the cell's midpoint on the axes that centre_axes gives. Each axis takes its candidates,
    the worst first, until it holds `max_points`. A round that adds no point judges the INSIDE points
    of each cell whose centre or edge midpoints read above CLOSE_SHARE of the bound in any figure, and
    a miss there is a candidate as a centre's is. The result keeps the worst ratio of each figure over
    the judged points of the final grid.
    """
    xs, ys = sorted(xs), sorted(ys)
    if len(xs) < 2 or len(ys) < 2 or len(xs) > max_points or len(ys) > max_points:
        raise ValueError(f"start grids of {len(xs)} and {len(ys)} points, with at most {max_points}")
    known: dict[tuple[float, float], dict] = {}

    def fill(points, names):
        wanted = [point for point in dict.fromkeys(points) if point not in known]
        if wanted:
            found = simulate(wanted)
            missing = [point for point in wanted if point not in found]
            if missing:
                raise CellError(f"{len(missing)} points were not simulated, the first at {missing[0]}")
            known.update({point: found[point] for point in wanted})
        names = names if names is not None else list(known[points[0]])
        if not names:
            raise CellError(f"the simulation at {points[0]} gave no figures")
        for point in points:
            for name in names:
                value = known[point].get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise CellError(f"the simulation at {point} gave {value!r} for {name}")
        return names

    rounds = 0
    while True:
        rounds += 1
        grid = [(x, y) for x in xs for y in ys]
        along_x = [(0.5 * (low + high), y) for low, high in zip(xs, xs[1:]) for y in ys]
        along_y = [(x, 0.5 * (low + high)) for x in xs for low, high in zip(ys, ys[1:])]
        boxes = [(low_x, high_x, low_y, high_y) for low_x, high_x in zip(xs, xs[1:]) for low_y, high_y in zip(ys, ys[1:])]
        centres = [(0.5 * (low_x + high_x), 0.5 * (low_y + high_y)) for low_x, high_x, low_y, high_y in boxes]
        names = fill(grid + along_x + along_y + centres, figures)
        tables = {name: [[known[(x, y)][name] for y in ys] for x in xs] for name in names}
        worst: dict[str, dict[float, tuple]] = {"x": {}, "y": {}}
        largest: dict[str, tuple[float, tuple[float, float]]] = {}
        read: dict[tuple[float, float], float] = {}  # each judged point's worst ratio over the figures
        full = [axis for axis, current in (("x", xs), ("y", ys)) if len(current) >= max_points]

        def judge(name, point, ratio, axes, split):
            if ratio > largest.get(name, (-1.0,))[0]:
                largest[name] = (ratio, point)
            read[point] = max(ratio, read.get(point, 0.0))
            for axis in axes if ratio > 1 else ():
                at = split[0] if axis == "x" else split[1]
                if ratio > worst[axis].get(at, (0.0,))[0]:
                    worst[axis][at] = (ratio, name, point)

        def judge_inside(box, point, centre):
            for name in names:
                value = known[point][name]
                ratio = misses(value, interpolate(xs, ys, tables[name], *point), share, floor)
                axes = centre_axes(value, split_reading(known, name, box, point, "x"),
                                   split_reading(known, name, box, point, "y"), full, share, floor)
                judge(name, point, ratio, axes, centre)

        for axis, probes in (("x", along_x), ("y", along_y)):
            for mid in probes:
                for name in names:
                    judge(name, mid, misses(known[mid][name], interpolate(xs, ys, tables[name], *mid), share, floor),
                          (axis,), mid)
        for box, centre in zip(boxes, centres):
            judge_inside(box, centre, centre)

        def add_picks():
            added = False
            for axis in ("x", "y"):
                current = xs if axis == "x" else ys
                room = max_points - len(current)
                picks = sorted(worst[axis], key=lambda at: -worst[axis][at][0])[:room]
                if picks:
                    added = True
                    current[:] = sorted(current + picks)
            return added

        if add_picks():
            continue

        # inside the cells that come close, once no midpoint or centre adds a point
        inside = []
        for (low_x, high_x, low_y, high_y), (mid_x, mid_y) in zip(boxes, centres):
            edges = ((mid_x, mid_y), (mid_x, low_y), (mid_x, high_y), (low_x, mid_y), (high_x, mid_y))
            if max(read[point] for point in edges) > CLOSE_SHARE:
                inside += [((low_x, high_x, low_y, high_y), (mid_x, mid_y),
                            (low_x + u * (high_x - low_x), low_y + v * (high_y - low_y))) for u, v in INSIDE]
        if inside:
            fill([point for _, _, point in inside], names)
        for box, centre, point in inside:
            judge_inside(box, point, centre)
        if not add_picks():
            # a point that both axes took stands once
            left = dict.fromkeys((name, point, ratio) for axis in ("x", "y")
                                 for _, (ratio, name, point) in sorted(worst[axis].items()))
            return Refined(tuple(xs), tuple(ys), known, list(left), rounds, largest)


# characterization: the delay, transition and energy tables of a cell

# Start grids in the library's units (s, F). The loads run past the total capacitance of the
# longest study line, about 1.2 pF on sky130A and 2 pF on ihp-sg13g2.
START_TRANSITIONS = {
    "sky130A": (10e-12, 50e-12, 200e-12, 600e-12, 1.5e-9),
    "ihp-sg13g2": (10e-12, 50e-12, 200e-12, 800e-12, 2.5e-9),
}
START_LOADS = {
    "sky130A": (0.5e-15, 5e-15, 50e-15, 200e-15, 600e-15, 1.5e-12),
    "ihp-sg13g2": (0.5e-15, 5e-15, 50e-15, 300e-15, 1e-12, 2.5e-12),
}
# At 10 points the load axis of sky130_fd_sc_hd__clkinv_4 was full while the cell_fall midpoint at
# 1.5 ns and 10.6 fF still lay 1.107 times its allowance from the table, so the count is 12.
MAX_POINTS = 12
# Loads in a deck lie within a factor of LOAD_SPREAD. The sizes date from when the sky130A models
# took 7.5 s a deck to load (0.5 s through the model section). Decks of 2 points moved the internal
# power at large loads past the rebuilt check's 1% (run of 2026-12-21), so the library keeps them.
POINTS_PER_DECK = {"sky130A": 16, "ihp-sg13g2": 4}
LOAD_SPREAD = 4.0
# a deck whose nodes have not settled runs again with twice the settling time, this many times in all
STRETCHES = 3
# At the first settling time, Q of sky130_fd_sc_hd__dfxtp_1 rising into 1.05 to 1.5 pF ended 38 to 51 mV
# short of 1.8 V, past the 2% settle check, and both decks that hold such loads ran again at twice the time.
# Decks of the cell whose largest load reaches 1 pF start at twice the time, so each runs once.
WIDE_WINDOW_LOAD_F = {"sky130_fd_sc_hd__dfxtp_1": 1e-12}


def deck_groups(points: list[Point], size: int) -> list[list[Point]]:
    """Points of similar load together, at most `size` a deck.

    A deck's window follows its largest load and its step its smallest, so a deck that mixed
    0.5 fF with 600 fF would take 5 ps steps over windows made for 600 fF.
    """
    groups: list[list[Point]] = []
    for point in sorted(points, key=lambda point: (point.load, point.transition, point.loaded)):
        if groups and len(groups[-1]) < size and point.load <= LOAD_SPREAD * groups[-1][0].load:
            groups[-1].append(point)
        else:
            groups.append([point])
    return groups


def _time_name(label: str, table: str) -> str:
    return f"time|{label}|{table}"


def _energy_name(loaded: str, segment: str) -> str:
    return f"energy|{loaded}|{segment}"


def time_figures(spec: CellSpec) -> list[str]:
    return [_time_name(arc.label, TABLE_NAMES[edge][kind]) for arc in spec.arcs for edge in arc.edges for kind in (0, 1)]


def arc_simulator(kit: str, spec: CellSpec, at: Conditions, jobs: int | None = None, root=None):
    """A function from (transition, load) points to their figures, for refine."""

    def simulate(pairs):
        points = [Point(transition, load, loaded) for transition, load in pairs for loaded in spec.outputs]
        wide = WIDE_WINDOW_LOAD_F.get(spec.name, math.inf)
        smallest = START_LOADS[kit][0]
        found: dict[tuple[float, float], dict] = {}
        # each deck with its stretch of the settling time
        items = [(group, 2.0 if max(point.load for point in group) >= wide else 1.0)
                 for group in deck_groups(points, POINTS_PER_DECK[kit])]
        for _ in range(STRETCHES):
            ran = run_decks(lambda item, trtol: arc_deck(kit, spec, item[0], at, stretch=item[1], trtol=trtol,
                                                         quiet=min(point.load for point in item[0]) <= smallest),
                            items, jobs=jobs, root=root)
            reads, unsettled = [], []
            for (result, plan), (group, stretch) in zip(ran, items):
                try:
                    reads.append((plan, read_arc_deck(plan, result, spec, at)))
                except NotSettled as error:
                    unsettled.append((group, stretch, error))
            collect(found, reads)
            if not unsettled:
                return found
            items = [(group, 2 * stretch) for group, stretch, _ in unsettled]
        raise CellError(f"{len(unsettled)} decks of {spec.name} did not settle with windows up to "
                        f"{max(stretch for _, stretch, _ in unsettled):g} times the first; {unsettled[0][2]}")

    def collect(found, reads):
        for plan, points_read in reads:
            for point, read in zip(plan.points, points_read):
                figures = found.setdefault((point.transition, point.load), {})
                for (label, table), value in read.times.items():
                    figures[_time_name(label, table)] = value
                for segment, value in read.energies.items():
                    figures[_energy_name(point.loaded, segment)] = value
                    figures[f"length|{point.loaded}|{segment}"] = read.lengths[segment]

    return simulate


def characterize_arcs(kit: str, spec: CellSpec, at: Conditions, jobs: int | None = None, root=None) -> Refined:
    simulate = arc_simulator(kit, spec, at, jobs, root)
    return refine(START_TRANSITIONS[kit], START_LOADS[kit], simulate, MAX_POINTS, figures=time_figures(spec))


# characterization: setup, hold, recovery and removal by bisection

# The least offset at which the cell still works, found to within the search span over 2^10.
# The searches take the largest step of 100 ps. The clock-to-Q of sky130_fd_sc_hd__dfxtp_1 into
# 5 fF moved by 1.3 ps at most (0.5%) against a 1 ps step, far inside the 10% push-out.
# It works where Q takes the value it should, crossing its output threshold no later than
# PUSH_OUT past the clock-to-Q of the same search at its widest offset, and ends within 10% of
# its rail. Removal works where Q stays within 10% of its rail after the clock edge.
BISECTION_STEPS = 10
PUSH_OUT = 0.10
LEVEL_SHARE = 0.10
CONSTRAINT_LOAD_F = 5e-15
CONSTRAINT_TRANSITIONS = {
    "sky130A": (10e-12, 1.5e-9),
    "ihp-sg13g2": (10e-12, 2.5e-9),
}
SEARCH_MARGIN_S = 0.5e-9
# The searches of one step are split over this many decks. On sky130A one deck holds them all, a
# split chosen when its models took 7.5 s a deck to load, and the other slot serves the arcs.
CONSTRAINT_DECKS = {"sky130A": 1, "ihp-sg13g2": 2}


@dataclass(frozen=True)
class Search:
    check: Check
    edge: str  # of the constrained pin
    data: float  # its transition, s
    clock: float  # the clock's transition, s

    @property
    def captures(self) -> bool:
        return self.check.timing_type != "removal_rising"

    @property
    def before(self) -> bool:
        """The constrained edge comes before the clock edge as the offset grows."""
        return self.check.timing_type in ("setup_rising", "recovery_rising")


def search_span(search: Search, header: kits.LibertyHeader) -> float:
    return header.ramp_s(search.edge, search.data) + header.ramp_s("rise", search.clock) + SEARCH_MARGIN_S


def searches(kit: str, spec: CellSpec) -> list[Search]:
    grid = CONSTRAINT_TRANSITIONS[kit]
    return [Search(check, edge, data, clock) for check in spec.checks for edge in check.edges
            for data in grid for clock in grid]


def _test_levels(search: Search) -> tuple[dict[str, int], dict[str, int], int, int]:
    """Inputs at the start, inputs after the first fast clock pulse, Q after it, and Q once the test works."""
    timing_type, edge = search.check.timing_type, search.edge
    new = 1 if edge == "rise" else 0
    if timing_type == "setup_rising":
        return {"D": 1 - new}, {"D": 1 - new}, 1 - new, new
    if timing_type == "hold_rising":
        # the clock must load the level D holds before its edge, so Q starts at the other one
        return {"D": new}, {"D": 1 - new}, new, 1 - new
    # recovery and removal: the clear is held from the start and D waits at 1
    return {"D": 1, search.check.pin: 0}, {"D": 1, search.check.pin: 0}, 0, 1 if search.captures else 0


@dataclass
class ConstraintDeck:
    deck: spice.Deck
    jobs: list[tuple[Search, float]]  # each search at its offset
    names: list[dict[str, str]]
    clock_at: list[float]  # the clock's threshold crossing of each
    end: float


def constraint_deck(kit: str, spec: CellSpec, jobs: list[tuple[Search, float]], at: Conditions, title: str,
                    trtol: float = TRTOL) -> ConstraintDeck:
    header, vdd = at.header, at.vdd
    fast = header.ramp_s("rise", FAST_TRANSITION_S)
    pulse = QUIET_S
    init_end = LEAD_S + 2 * (fast + pulse)
    longest = max(search_span(search, header) for search, _ in jobs)
    settle = SETTLE_TAUS * spec.drive_kohm * 1e3 * CONSTRAINT_LOAD_F
    end = init_end + 4 * longest + QUIET_S + settle

    elements, lines, names, clock_at = [], [], [], []
    for index, (search, offset) in enumerate(jobs):
        prefix = f"p{index}"
        supply = f"s{index}"
        nodes = {pin: f"{prefix}_{pin.lower()}" for pin in spec.inputs + spec.outputs}
        start, settled, q_before, q_after = _test_levels(search)
        levels = {pin: 0 for pin in spec.inputs}
        if spec.clear:
            levels[spec.clear] = 1
        levels.update(start)
        waves = {pin: [(0.0, levels[pin] * vdd)] for pin in spec.inputs}

        def move(pin, begin, ramp, level):
            waves[pin] += [(begin, waves[pin][-1][1]), (begin + ramp, level * vdd)]

        # the first clock pulse loads Q, then any input the test starts from is set
        move("CLK", LEAD_S, fast, 1)
        move("CLK", LEAD_S + fast + pulse, fast, 0)
        for pin, level in settled.items():
            if level != levels[pin]:
                move(pin, LEAD_S + 2 * fast + 1.5 * pulse, fast, level)

        # the clock edge under test, and the constrained edge at the offset
        clock_ramp = header.ramp_s("rise", search.clock)
        clock_start = init_end + 2 * longest
        clock_cross = clock_start + header.input_threshold["rise"] * clock_ramp
        data_ramp = header.ramp_s(search.edge, search.data)
        share = header.input_threshold[search.edge] if search.edge == "rise" else 1 - header.input_threshold[search.edge]
        data_cross = clock_cross - offset if search.before else clock_cross + offset
        move("CLK", clock_start, clock_ramp, 1)
        move(search.check.pin, data_cross - share * data_ramp, data_ramp, 1 if search.edge == "rise" else 0)
        if any(later[0] <= earlier[0] for wave in waves.values() for earlier, later in zip(wave, wave[1:])):
            raise CellError(f"{spec.name} {search}: offset {offset * 1e12:.4g} ps puts an edge out of order")

        elements.append(f"v{supply} {supply} 0 {vdd:g}")
        for pin in spec.inputs:
            source = f"v{prefix}_{pin.lower()}"
            elements.append(f"{source} {nodes[pin]} 0 pwl({_pwl(waves[pin], f'{spec.name} {source}')})")
        elements.append(instance(kit, spec.name, prefix, {pin: nodes[pin] for pin in nodes}, supply=supply))
        elements.append(f"c{prefix} {nodes['Q']} 0 {CONSTRAINT_LOAD_F:.6g}")

        # measures: the Q crossing after the clock edge, its end level and its extremes
        own = {}
        q_edge = "rise" if q_after else "fall"
        if q_after != q_before:
            own["c2q"] = f"{prefix}_c2q"
            lines.append(f"meas tran {own['c2q']} trig v({nodes['CLK']}) val={header.input_threshold['rise'] * vdd:.6g} "
                         f"td={clock_start:.9g} rise=1 targ v({nodes['Q']}) val={header.output_threshold[q_edge] * vdd:.6g} "
                         f"td={clock_start:.9g} {q_edge}=1")
        own["end"] = f"{prefix}_end"
        lines.append(f"meas tran {own['end']} find v({nodes['Q']}) at={end - SETTLE_LEAD_S:.9g}")
        own["before"] = f"{prefix}_before"
        lines.append(f"meas tran {own['before']} find v({nodes['Q']}) at={init_end - SETTLE_LEAD_S:.9g}")
        own["peak"] = f"{prefix}_peak"
        lines.append(f"meas tran {own['peak']} {'max' if q_after == 0 else 'min'} v({nodes['Q']}) "
                     f"from={init_end:.9g} to={end:.9g}")
        names.append(own)
        clock_at.append(clock_cross)

    text = spice.render(
        "char_tran.sp",
        cell=spec.name,
        what=title,
        options="",
        models=devices.models_line(kit, at.corner),
        netlist=netlist_line(kit),
        temperature=f"{at.temperature:g}",
        elements="\n".join(elements),
        saved=" ".join(f"v(p{index}_{pin.lower()})" for index in range(len(jobs)) for pin in ("CLK", "Q")),
        step=f"{STEP_S:g}",
        stop=f"{end:.9g}",
        max_step=f"{MAX_STEP_S:g}",
        reltol=f"{RELTOL:g}",
        trtol=f"{trtol:g}",
        measures="\n".join(lines),
    )
    required = tuple(own[key] for own in names for key in ("end", "before", "peak"))
    optional = tuple(own["c2q"] for own in names if "c2q" in own)
    deck = spice.Deck(text=text, measures=required, optional=optional, init=devices.init_lines(kit),
                      name=f"constraints-{spec.name}")
    return ConstraintDeck(deck, list(jobs), names, clock_at, end)


@dataclass(frozen=True)
class Trial:
    works: bool
    clock_to_q: float | None  # s, where Q moved
    reason: str


def judge(search: Search, result: dict, own: dict[str, str], vdd: float, settled_c2q: float | None) -> Trial:
    """Whether the cell works at one offset, by the criterion stated above BISECTION_STEPS."""
    values, failed = result["measures"], result.get("failed", {})
    _, _, q_before, q_after = _test_levels(search)
    before = values[own["before"]]
    if abs(before - q_before * vdd) > LEVEL_SHARE * vdd:
        raise CellError(f"{search}: Q reads {before:.4g} V before the clock edge under test, not {q_before * vdd:g} V")
    end = values[own["end"]]
    if abs(end - q_after * vdd) > LEVEL_SHARE * vdd:
        return Trial(False, None, f"Q ends at {end:.4g} V")
    if not search.captures:
        peak = values[own["peak"]]
        if abs(peak - q_after * vdd) > LEVEL_SHARE * vdd:
            return Trial(False, None, f"Q reaches {peak:.4g} V")
        return Trial(True, None, "Q holds")
    if own["c2q"] in failed:
        return Trial(False, None, "Q does not cross its threshold")
    delay = values[own["c2q"]]
    if settled_c2q is not None and delay > (1 + PUSH_OUT) * settled_c2q:
        return Trial(False, delay, f"clock-to-Q {delay * 1e12:.4g} ps past {(1 + PUSH_OUT) * settled_c2q * 1e12:.4g} ps")
    return Trial(True, delay, "Q moves")


def bisect_least(evaluate, bounds: dict, steps: int) -> dict:
    """Least passing value of each search to within its span over 2^steps.

    `evaluate` maps a list of (key, value) trials to a list of Trial, for many searches at once.
    The upper bound of every search runs first, as its clock-to-Q is the settled one. Each search
    must work at its upper bound and fail at its lower one.

    A search that failed at any middle has failed below its upper bound, which is all the lower
    bound shows under the bisection's own premise that a larger value never fails where a smaller
    one works. So the lower bound runs only for a search in which every middle worked.
    """
    highs = evaluate([(key, high) for key, (_, high) in bounds.items()])
    for (key, (low, high)), at_high in zip(bounds.items(), highs):
        if not at_high.works:
            raise CellError(f"search {key}: the cell must fail at {low:.4g} and work at {high:.4g}; at the second "
                            f"{at_high.reason}")
    state = {key: list(pair) for key, pair in bounds.items()}
    for _ in range(steps):
        middles = [(key, 0.5 * (low + high)) for key, (low, high) in state.items()]
        for (key, middle), trial in zip(middles, evaluate(middles)):
            state[key][1 if trial.works else 0] = middle
    unbounded = [(key, low) for key, (low, _) in bounds.items() if state[key][0] == low]
    if unbounded:
        for (key, low), at_low in zip(unbounded, evaluate(unbounded)):
            if at_low.works:
                raise CellError(f"search {key}: the cell must fail at {low:.4g} and work at {bounds[key][1]:.4g}; "
                                f"at the first {at_low.reason}")
    return {key: high for key, (_, high) in state.items()}


def characterize_constraints(kit: str, spec: CellSpec, at: Conditions, jobs: int | None = None, root=None) -> dict:
    """Constraint value of each search, in seconds."""
    all_searches = searches(kit, spec)
    settled: dict[Search, float] = {}

    def evaluate(trials: list[tuple[Search, float]]) -> list[Trial]:
        parts = [trials[start::CONSTRAINT_DECKS[kit]] for start in range(CONSTRAINT_DECKS[kit])]
        parts = [part for part in parts if part]
        ran = run_decks(lambda part, trtol: constraint_deck(kit, spec, part, at, "constraint searches", trtol=trtol),
                        parts, jobs=jobs, root=root)
        judged = {}
        for part, (result, plan) in zip(parts, ran):
            for (search, offset), own in zip(part, plan.names):
                trial = judge(search, result, own, at.vdd, settled.get(search))
                judged[(search, offset)] = trial
        out = [judged[item] for item in trials]
        # the first call holds each search at its upper bound
        for (search, _), trial in zip(trials, out):
            if search not in settled and trial.works:
                settled[search] = trial.clock_to_q
        return out

    bounds = {}
    for search in all_searches:
        span = search_span(search, at.header)
        bounds[search] = (-span, span)
    return bisect_least(evaluate, bounds, BISECTION_STEPS)


# characterization: leakage in each state, and pin capacitance

# ngspice's default gmin of 1e-12 S across every junction carried three quarters of the leakage
# of sky130_fd_sc_hd__buf_8 (45.6 pW, against 10.0 pW at 1e-15 S), so the leakage runs use 1e-15 S.
# The internal nodes of a flip-flop then take about a millisecond to reach their leakage levels
# (sky130_fd_sc_hd__dfxtp_1 with CLK low, D high and Q low: 30.5 pW at 10 us, 19.6 pW at 0.1 ms,
# 18.5 pW at 1 ms), so the current is averaged over the end of a quiet stretch that long.
LEAKAGE_GMIN = 1e-15
LEAKAGE_QUIET_S = 1e-3
LEAKAGE_AVERAGE_S = 0.2e-3
LEAKAGE_MAX_STEP_S = 1e-6


@dataclass(frozen=True)
class State:
    inputs: tuple[tuple[str, int], ...]
    q: int | None = None  # the stored value of a flip-flop

    def when(self, spec: CellSpec) -> str:
        terms = [pin if level else f"!{pin}" for pin, level in self.inputs]
        if self.q is not None:
            terms.append("Q" if self.q else "!Q")
        return "&".join(terms)


def leakage_states(spec: CellSpec) -> list[State]:
    states = []
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        inputs = tuple(zip(spec.inputs, levels))
        if spec.clock is None:
            states.append(State(inputs))
            continue
        cleared = spec.clear is not None and dict(inputs)[spec.clear] == 0
        for q in (0,) if cleared else (0, 1):
            states.append(State(inputs, q))
    return states


def leakage_deck(kit: str, spec: CellSpec, states: list[State], at: Conditions,
                 trtol: float = TRTOL) -> tuple[spice.Deck, list[dict]]:
    vdd = at.vdd
    fast = at.header.ramp_s("rise", FAST_TRANSITION_S)
    set_end = LEAD_S + 2 * (fast + QUIET_S)
    # the clock takes its level first, so that D moves only once the clock edge has loaded q
    data_at = set_end + fast + QUIET_S
    end = data_at + fast + LEAKAGE_QUIET_S
    elements, lines, names, saved = [], [], [], []
    for index, state in enumerate(states):
        prefix, supply = f"p{index}", f"s{index}"
        nodes = {pin: f"{prefix}_{pin.lower()}" for pin in spec.inputs + spec.outputs}
        target = dict(state.inputs)
        for pin in spec.inputs:
            if state.q is None:
                wave = [(0.0, target[pin] * vdd)]
            elif pin == spec.clock:
                # a fast clock pulse stores q, then the clock goes to its level of the state
                wave = [(0.0, 0.0), (LEAD_S, 0.0), (LEAD_S + fast, vdd), (LEAD_S + fast + QUIET_S, vdd),
                        (LEAD_S + 2 * fast + QUIET_S, 0.0), (set_end, 0.0), (set_end + fast, target[pin] * vdd)]
            else:
                start = state.q if pin == "D" else 1
                wave = [(0.0, start * vdd), (data_at, start * vdd), (data_at + fast, target[pin] * vdd)]
            source = f"v{prefix}_{pin.lower()}"
            elements.append(f"{source} {nodes[pin]} 0 pwl({_pwl(wave, f'{spec.name} {source}')})")
        elements.append(f"v{supply} {supply} 0 {vdd:g}")
        elements.append(instance(kit, spec.name, prefix, nodes, supply=supply))
        own = {"current": f"{prefix}_leak"}
        lines.append(f"meas tran {own['current']} avg i(v{supply}) from={end - LEAKAGE_AVERAGE_S:.9g} to={end:.9g}")
        # an input held high feeds gate and junction leakage of its own
        for pin in spec.inputs:
            if target[pin]:
                own[f"input {pin}"] = f"{prefix}_leak_{pin.lower()}"
                lines.append(f"meas tran {own[f'input {pin}']} avg i(v{prefix}_{pin.lower()}) "
                             f"from={end - LEAKAGE_AVERAGE_S:.9g} to={end:.9g}")
        for pin in spec.outputs:
            own[pin] = f"{prefix}_{pin.lower()}_end"
            lines.append(f"meas tran {own[pin]} find v({nodes[pin]}) at={end:.9g}")
        names.append(own)
        saved += [f"i(v{supply})"] + [f"i(v{prefix}_{pin.lower()})" for pin in spec.inputs] + [f"v({nodes[pin]})" for pin in spec.outputs]
    text = spice.render(
        "char_tran.sp", cell=spec.name, what=f"leakage in {len(states)} states", options=f" gmin={LEAKAGE_GMIN:g}",
        models=devices.models_line(kit, at.corner), netlist=netlist_line(kit), temperature=f"{at.temperature:g}",
        elements="\n".join(elements), saved=" ".join(saved), step=f"{STEP_S:g}", stop=f"{end + QUIET_S:.9g}",
        max_step=f"{LEAKAGE_MAX_STEP_S:g}", reltol=f"{RELTOL:g}", trtol=f"{trtol:g}", measures="\n".join(lines),
    )
    measures = tuple(name for own in names for name in own.values())
    return spice.Deck(text=text, measures=measures, init=devices.init_lines(kit), name=f"leakage-{spec.name}"), names


def output_levels(spec: CellSpec, state: State) -> dict[str, int]:
    """Output levels of a state, from the cell's functions."""
    values = dict(state.inputs)
    if state.q is not None:
        values["IQ"], values["IQN"] = state.q, 1 - state.q
    out = {}
    for pin, function in spec.functions:
        name = function.lstrip("!")
        if name not in values:
            raise CellError(f"{spec.name}: function {function!r} of {pin} names an unknown pin")
        out[pin] = 1 - values[name] if function.startswith("!") else values[name]
    return out


def characterize_leakage(kit: str, spec: CellSpec, at: Conditions, jobs: int | None = None, root=None) -> dict[State, float]:
    """Leakage power in watts of each state, drawn from the supply and from every input held high;
    every output must hold its level."""
    states = leakage_states(spec)
    [(result, (_, names))] = run_decks(lambda group, trtol: leakage_deck(kit, spec, group, at, trtol=trtol), [states],
                                       jobs=jobs, root=root)
    values = result["measures"]
    out = {}
    for state, own in zip(states, names):
        for pin, level in output_levels(spec, state).items():
            if abs(values[own[pin]] - level * at.vdd) > SETTLE_SHARE * at.vdd:
                raise CellError(f"{spec.name} in state {state.when(spec)}: {pin} reads {values[own[pin]]:.4g} V")
        power = -at.vdd * (values[own["current"]] + sum(values[name] for key, name in own.items()
                                                        if key.startswith("input ")))
        if not power > 0:
            raise CellError(f"{spec.name} in state {state.when(spec)}: leakage reads {power:.4g} W")
        out[state] = power
    return out


def pin_states(spec: CellSpec, pin: str) -> list[dict[str, int]]:
    others = [other for other in spec.inputs if other != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def characterize_pin_capacitance(kit: str, spec: CellSpec, at: Conditions, jobs: int | None = None,
                                 root=None) -> dict[str, float]:
    """Capacitance (F) of each input as charge over swing, the mean of a rising and a falling ramp, and
    the largest over the levels of the other inputs."""
    vdd = at.vdd
    start, rise_end = PIN_SETTLE_S, PIN_SETTLE_S + PIN_RAMP_S
    fall_start = rise_end + PIN_SETTLE_S
    fall_end = fall_start + PIN_RAMP_S
    stop = fall_end + PIN_SETTLE_S
    elements, lines, jobs_list, saved = [], [], [], []
    for pin in spec.inputs:
        for tied in pin_states(spec, pin):
            index = len(jobs_list)
            prefix = f"p{index}"
            nodes = {name: f"{prefix}_{name.lower()}" for name in spec.inputs + spec.outputs}
            for other, level in tied.items():
                elements.append(f"v{prefix}_{other.lower()} {nodes[other]} 0 {level * vdd:g}")
            source = f"v{prefix}_{pin.lower()}"
            ramp = [(0.0, 0.0), (start, 0.0), (rise_end, vdd), (fall_start, vdd), (fall_end, 0.0)]
            elements.append(f"{source} {nodes[pin]} 0 pwl({_pwl(ramp, f'{spec.name} {source}')})")
            elements.append(instance(kit, spec.name, prefix, nodes))
            lines.append(f"meas tran {prefix}_rise integ i({source}) from={start - 0.5 * PIN_SETTLE_S:.6g} "
                         f"to={rise_end + 0.5 * PIN_SETTLE_S:.6g}")
            lines.append(f"meas tran {prefix}_fall integ i({source}) from={fall_start - 0.5 * PIN_SETTLE_S:.6g} "
                         f"to={fall_end + 0.5 * PIN_SETTLE_S:.6g}")
            saved.append(f"i({source})")
            jobs_list.append((pin, tied, prefix))
    measures = tuple(f"{prefix}_{edge}" for _, _, prefix in jobs_list for edge in ("rise", "fall"))

    def make(_, trtol):
        text = spice.render(
            "char_tran.sp", cell=spec.name, what="input capacitance as charge over swing", options="",
            models=devices.models_line(kit, at.corner), netlist=netlist_line(kit), temperature=f"{at.temperature:g}",
            elements="\n".join([f"vdd vdd 0 {vdd:g}"] + elements),
            saved=" ".join(saved), step=f"{STEP_S:g}", stop=f"{stop:.6g}",
            max_step=f"{FINE_STEP_S:g}", reltol=f"{RELTOL:g}", trtol=f"{trtol:g}", measures="\n".join(lines),
        )
        return spice.Deck(text=text, measures=measures, init=devices.init_lines(kit), name=f"pins-{spec.name}")

    [(result, _)] = run_decks(make, [None], jobs=jobs, root=root)
    values = result["measures"]
    out: dict[str, float] = {}
    for pin, tied, prefix in jobs_list:
        # the source's branch current flows into its positive node, so charging the pin reads negative
        rise, fall = -values[f"{prefix}_rise"] / vdd, values[f"{prefix}_fall"] / vdd
        if not (rise > 0 and fall > 0):
            raise CellError(f"{spec.name} pin {pin} with {tied}: charge over swing is not positive "
                            f"(rise {rise:.4g} F, fall {fall:.4g} F)")
        out[pin] = max(out.get(pin, 0.0), 0.5 * (rise + fall))
    return out

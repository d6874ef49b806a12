"""The transient testbench: input edges, shared sources, measure lines and their reading."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import spice
from .kits import LibertyHeader

PRINT_STEP_S = 1e-12
# Largest step of the timing benches on lines of 2 mm and more, but for the constant-RLC lines, which
# take 1 ps (study.bench_step). sky130A's lines are damped by their resistance, while ihp-sg13g2's
# low-resistance top metal rings, so its driver output and CLK pin carry reflections a few ps wide: at
# 3 ps a wire delay of 7 ps moved by 0.35 ps. tests/test_step_control.py holds every figure of a fixed
# set of each kit (ladder_11_rule behind both drivers and the reference at 2 mm, ladder_11_rule and
# the reference behind the inverter at 0.5 mm, the moment-matched pi at the first pi point) within
# 0.5% or 0.2 ps of a run at 1 ps.
LARGEST_STEP_S = {"sky130A": 5e-12, "ihp-sg13g2": 2e-12}
REFERENCE_STEP_S = 1e-12
LEAD_S = 0.1e-9
# A flip-flop with a clear sees its first clock edge this much later, well past its recovery time
# after RESET_B rises (sg13g2_dfrbp_1: 129 ps in our library where RESET_B rises in 10 ps, the
# largest over its clock transitions).
CLEAR_LEAD_S = 0.5e-9
DATA_RAMP_S = 20e-12
RESET_RISE_S = (0.02e-9, 0.05e-9)

# a node counts as settled at the end of its window within this share of the supply
SETTLE_SHARE = 0.001
SETTLE_LEAD_S = 2e-12


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    transition_ps: float
    clock: str  # direction of the driver output and the load CLK pin, "rise" or "fall"
    clock_to_q: str | None = None  # direction of Q on this rising CLK edge, where it is measured
    timed: bool = True  # driver delay, wire delay and load slew are measured on this edge
    loads: int | None = None  # Q level that a first, unmeasured rising edge clocks in, which Q may already hold


# A flip-flop with a clear starts at Q = 0 from RESET_B, so its first rising edge can clock
# Q up. One without (sky130_fd_sc_hd__dfxtp_1) needs a first clocking edge that loads D = 0,
# and then one more rising edge for Q to fall. D changes half way through the falling-edge
# window before each rising edge that moves Q.
EDGES_WITH_CLEAR = (
    Edge(30, "rise", clock_to_q="rise"),
    Edge(30, "fall"),
    Edge(150, "rise", clock_to_q="fall"),
    Edge(150, "fall"),
)
EDGES_CLOCKED = (
    Edge(30, "rise"),
    Edge(30, "fall"),
    Edge(150, "rise", clock_to_q="rise"),
    Edge(150, "fall"),
    Edge(30, "rise", clock_to_q="fall", timed=False),
)

def edges_for(clear: bool) -> tuple[Edge, ...]:
    return EDGES_WITH_CLEAR if clear else EDGES_CLOCKED


def q_after(edges: tuple[Edge, ...]) -> tuple[int, ...]:
    """Q after each edge; Q starts at 0 and follows the clock_to_q edges and a first loading edge."""
    state, levels = 0, []
    for index, edge in enumerate(edges):
        if edge.loads is not None:
            if index or edge.clock != "rise" or edge.timed or edge.clock_to_q:
                raise ValueError(f"edge {index} loads Q, which only a first, unmeasured rising edge may do")
            state = edge.loads
        if edge.clock_to_q:
            state = 1 if edge.clock_to_q == "rise" else 0
        levels.append(state)
    return tuple(levels)


def data_start(edges: tuple[Edge, ...]) -> int:
    """D at the start: what the first edge loads."""
    if edges[0].loads is not None:
        return edges[0].loads
    return 1 if edges[0].clock_to_q == "rise" else 0


def parts(edges: tuple[Edge, ...], first: int) -> tuple[tuple[Edge, ...], tuple[Edge, ...]]:
    """The edges split before edge first, which must be a falling edge: the first part as it stands, and
    the rest behind an unmeasured rising edge that clocks in the Q that the first part leaves."""
    if not 0 < first < len(edges) or edges[first].clock != "fall":
        raise ValueError(f"edges split only before a falling edge after the first, not before edge {first}")
    loading = Edge(30, "rise", timed=False, loads=q_after(edges)[first - 1])
    return edges[:first], (loading,) + edges[first:]


def data_changes(edges: tuple[Edge, ...]) -> list[tuple[int, int]]:
    """(window, new D) for each later Q move: D changes in the falling-edge window before that rising edge."""
    changes = []
    for index, edge in enumerate(edges):
        if edge.clock_to_q and index > 0:
            if edges[index - 1].clock != "fall":
                raise ValueError(f"edge {index} moves Q but no falling edge comes before it")
            changes.append((index - 1, 1 if edge.clock_to_q == "rise" else 0))
    return changes


def flip(sense: str) -> str:
    return "fall" if sense == "rise" else "rise"


def figure_names(edges: tuple[Edge, ...], flop: bool = True, driver_slew: bool = False) -> tuple[str, ...]:
    kinds = ("driver_delay", "wire_delay", "load_slew") + (("driver_slew",) if driver_slew else ())
    names = []
    for edge in edges:
        if edge.timed:
            names += [f"{figure}_{edge.clock}_{edge.transition_ps:g}" for figure in kinds]
    if flop:
        names += [f"clock_to_q_{edge.clock_to_q}_{edge.transition_ps:g}" for edge in edges if edge.clock_to_q]
    return tuple(names)


def judged(figures) -> set[str]:
    """Figures that a model is judged on against a reference: all but the driver-pin slew."""
    return {name for name in figures if not name.startswith("driver_slew_")}


@dataclass(frozen=True)
class Stimulus:
    """Input edges of one deck: each edge starts a window of its own length."""

    header: LibertyHeader
    vdd: float
    inverting: bool
    windows: tuple[float, ...]  # seconds, one for each edge
    clear: bool = False
    custom: tuple[Edge, ...] | None = None  # edges in place of the study's own, for a check at one point

    def __post_init__(self):
        if len(self.windows) != len(self.edges):
            raise ValueError(f"{len(self.edges)} edges need as many windows, got {len(self.windows)}")
        if min(self.windows) <= 0:
            raise ValueError(f"windows must be positive, got {self.windows}")

    @property
    def edges(self) -> tuple[Edge, ...]:
        return self.custom if self.custom is not None else edges_for(self.clear)

    def start(self, index: int) -> float:
        return LEAD_S + (CLEAR_LEAD_S if self.clear else 0.0) + sum(self.windows[:index])

    def end(self, index: int) -> float:
        return self.start(index + 1)

    @property
    def stop(self) -> float:
        return self.end(len(self.edges) - 1)

    def input_sense(self, edge: Edge) -> str:
        return flip(edge.clock) if self.inverting else edge.clock

    def ramp_s(self, edge: Edge) -> float:
        return self.header.ramp_s(self.input_sense(edge), edge.transition_ps * 1e-12)

    def input_pwl(self) -> str:
        level = self.vdd if self.inverting else 0.0
        points = [(0.0, level)]
        for index, edge in enumerate(self.edges):
            target = 0.0 if self.input_sense(edge) == "fall" else self.vdd
            if target == level:
                raise MeasureError(f"edge {index} does not change the input")
            points += [(self.start(index), level), (self.start(index) + self.ramp_s(edge), target)]
            level = target
        return _pwl(points, "vin")

    def data_pwl(self) -> str:
        level = data_start(self.edges) * self.vdd
        points = [(0.0, level)]
        for window, value in data_changes(self.edges):
            time = 0.5 * (self.start(window) + self.end(window))
            points += [(time, level), (time + DATA_RAMP_S, value * self.vdd)]
            level = value * self.vdd
        return _pwl(points, "vdata")

    def reset_pwl(self) -> str:
        start, end = RESET_RISE_S
        return _pwl([(0.0, 0.0), (start, 0.0), (end, self.vdd)], "vreset")


def _pwl(points, source: str) -> str:
    try:
        return spice.pwl(points, source)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


@dataclass(frozen=True)
class Nodes:
    """Nodes of one bench: the shared input, the driver output, the load CLK pin and Q.

    With driver_slew, the slew at the driver output is measured too, for the OpenSTA bench, which
    compares it with the slew that OpenSTA gives at the driver pin.
    """

    prefix: str
    output: str
    clock: str
    q: str | None = None
    input: str = "a"
    driver_slew: bool = False

    def saved(self) -> list[str]:
        return [f"v({node})" for node in (self.output, self.clock, self.q) if node]


@dataclass(frozen=True)
class Measure:
    name: str
    line: str
    figure: str  # figure name, or "settle" for a level check
    window: int
    expected: float | None = None  # settle level in volts


def measures(nodes: Nodes, stimulus: Stimulus) -> list[Measure]:
    """Measure lines of one bench, each bound to the window of its edge."""
    header, vdd = stimulus.header, stimulus.vdd
    levels = q_after(stimulus.edges)
    last = len(stimulus.edges) - 1
    out = []

    def level(share: float) -> str:
        return f"{share * vdd:.9g}"

    for index, edge in enumerate(stimulus.edges):
        start = f"{stimulus.start(index):.9g}"
        clock = edge.clock
        name = f"{edge.clock}_{edge.transition_ps:g}"
        if edge.timed:
            sense_in = stimulus.input_sense(edge)
            out.append(Measure(
                f"{nodes.prefix}_driver_delay_{name}",
                f"trig v({nodes.input}) val={level(header.input_threshold[sense_in])} td={start} {sense_in}=1 "
                f"targ v({nodes.output}) val={level(header.output_threshold[clock])} td={start} {clock}=1",
                f"driver_delay_{name}", index))
            out.append(Measure(
                f"{nodes.prefix}_wire_delay_{name}",
                f"trig v({nodes.output}) val={level(header.output_threshold[clock])} td={start} {clock}=1 "
                f"targ v({nodes.clock}) val={level(header.input_threshold[clock])} td={start} {clock}=1",
                f"wire_delay_{name}", index))
            first, second = ((header.slew_lower, header.slew_upper) if clock == "rise"
                             else (header.slew_upper, header.slew_lower))
            slews = [("load_slew", nodes.clock)] + ([("driver_slew", nodes.output)] if nodes.driver_slew else [])
            for figure, node in slews:
                out.append(Measure(
                    f"{nodes.prefix}_{figure}_{name}",
                    f"trig v({node}) val={level(first[clock])} td={start} {clock}=1 "
                    f"targ v({node}) val={level(second[clock])} td={start} {clock}=1",
                    f"{figure}_{name}", index))
        if edge.clock_to_q and nodes.q:
            q = edge.clock_to_q
            out.append(Measure(
                f"{nodes.prefix}_clock_to_q_{q}_{edge.transition_ps:g}",
                f"trig v({nodes.clock}) val={level(header.input_threshold['rise'])} td={start} rise=1 "
                f"targ v({nodes.q}) val={level(header.output_threshold[q])} td={start} {q}=1",
                f"clock_to_q_{q}_{edge.transition_ps:g}", index))

        # every node settled just before the next edge starts
        if index == last:
            continue
        at = f"{stimulus.end(index) - SETTLE_LEAD_S:.9g}"
        settled = vdd if clock == "rise" else 0.0
        checks = [("output", nodes.output, settled), ("clock", nodes.clock, settled)]
        if nodes.q:
            checks.append(("q", nodes.q, vdd * levels[index]))
        for label, node, expected in checks:
            out.append(Measure(f"{nodes.prefix}_settle_{label}_{index}", f"find v({node}) at={at}", "settle", index, expected))
    return out


def settle_measures(nodes: Nodes, stimulus: Stimulus) -> list[Measure]:
    """Last crossing of each edge of the settle band, for every node in every window, and the level at its end.

    For the settle run only, whose windows are long enough for every node to come to rest in each.
    """
    levels = q_after(stimulus.edges)
    band = SETTLE_SHARE * stimulus.vdd
    out = []
    for index, edge in enumerate(stimulus.edges):
        start, end = stimulus.start(index), stimulus.end(index)
        rail = stimulus.vdd if edge.clock == "rise" else 0.0
        targets = [("output", nodes.output, rail), ("clock", nodes.clock, rail)]
        if nodes.q:
            targets.append(("q", nodes.q, stimulus.vdd * levels[index]))
        for label, node, level in targets:
            out.append(Measure(f"{nodes.prefix}_level_{label}_{index}", f"find v({node}) at={end - SETTLE_LEAD_S:.9g}",
                               "settle", index, level))
            for side, value in (("low", level - band), ("high", level + band)):
                out.append(Measure(f"{nodes.prefix}_last_{label}_{index}_{side}",
                                   f"when v({node})={value:.9g} cross=last from={start:.9g} to={end:.9g}",
                                   f"last_{label}", index, level))
    return out


def settle_times(result: dict, items: list[Measure], stimulus: Stimulus) -> dict[tuple[int, str], float]:
    """Time from the start of each window until each node last entered its settle band, in seconds.

    A band edge that is never crossed in a window leaves the node inside the band all along, which the
    level at the window's end confirms; a node outside its band at the end fails the run.
    """
    values, failed = result["measures"], result.get("failed", {})
    times: dict[tuple[int, str], float] = {}
    for item in items:
        if item.figure == "settle":
            if item.name in failed or item.name not in values:
                raise MeasureError(f"measure {item.name} gave no level: {failed.get(item.name, 'not printed')}")
            if abs(values[item.name] - item.expected) > SETTLE_SHARE * stimulus.vdd:
                raise MeasureError(f"{item.name}: not settled at the end of window {item.window}: "
                                   f"{values[item.name]:.4g} V against {item.expected:.4g} V")
            continue
        if not item.figure.startswith("last_"):
            raise MeasureError(f"measure {item.name} is not a settle measure")
        key = (item.window, item.figure.removeprefix("last_"))
        times.setdefault(key, 0.0)
        if item.name in failed:
            continue
        if item.name not in values:
            raise MeasureError(f"measure {item.name} is neither printed nor reported as failed")
        start, end = stimulus.start(item.window), stimulus.end(item.window)
        if not start <= values[item.name] <= end:
            raise MeasureError(f"measure {item.name} at {values[item.name] * 1e9:.4f} ns lies outside its window "
                               f"{start * 1e9:.4f} to {end * 1e9:.4f} ns")
        times[key] = max(times[key], values[item.name] - start)
    return times


def measure_lines(items: list[Measure]) -> str:
    return "\n".join(f"meas tran {item.name} {item.line}" for item in items)


@dataclass
class BenchResult:
    figures: dict[str, float] = field(default_factory=dict)
    failures: dict[str, str] = field(default_factory=dict)

    @property
    def failed(self) -> bool:
        return bool(self.failures)


def merged(results: list[BenchResult]) -> BenchResult:
    """One bench run in parts: the figures of every part, which must not repeat, and each part's failures."""
    out = BenchResult()
    for number, result in enumerate(results, start=1):
        again = sorted(set(out.figures) & set(result.figures))
        if again:
            raise MeasureError(f"part {number} measures {', '.join(again)} again")
        out.figures.update(result.figures)
        out.failures.update((f"part {number}: {key}", value) for key, value in result.failures.items())
    return out


def read(result: dict, items: list[Measure], stimulus: Stimulus) -> BenchResult:
    """Figures of one bench in seconds, or the reason each one failed; slews are in the header's own terms."""
    bench = BenchResult()
    values, crossings, failed = result["measures"], result.get("crossings", {}), result.get("failed", {})
    for item in items:
        if item.name in failed:
            bench.failures[item.figure if item.figure != "settle" else item.name] = f"{item.name} did not trigger: {failed[item.name]}"
            continue
        if item.name not in values:
            raise MeasureError(f"measure {item.name} is neither printed nor reported as failed")
        value = values[item.name]
        if not math.isfinite(value):
            raise MeasureError(f"measure {item.name} read {value}")
        if item.figure == "settle":
            if abs(value - item.expected) > SETTLE_SHARE * stimulus.vdd:
                bench.failures[item.name] = (f"not settled at the end of window {item.window}: "
                                             f"{value:.4g} V against {item.expected:.4g} V")
            continue

        # both crossings must lie in the edge's own window
        times = crossings.get(item.name)
        if not times or "trig" not in times or "targ" not in times:
            raise MeasureError(f"measure {item.name} printed no crossing times")
        start, end = stimulus.start(item.window), stimulus.end(item.window)
        outside = [f"{key} at {time * 1e9:.4f} ns" for key, time in sorted(times.items()) if not start <= time <= end]
        if outside:
            bench.failures[item.figure] = (f"{item.name}: {', '.join(outside)} outside its window "
                                           f"{start * 1e9:.4f} to {end * 1e9:.4f} ns")
            continue
        if item.figure.startswith(("load_slew", "driver_slew")):
            value = value / stimulus.header.slew_derate
        bench.figures[item.figure] = value
    return bench


def largest_step(kit: str) -> float:
    if kit not in LARGEST_STEP_S:
        raise MeasureError(f"no largest step for kit {kit!r}; kits are {', '.join(LARGEST_STEP_S)}")
    return LARGEST_STEP_S[kit]


def render(title: str, stimulus: Stimulus, benches: list[str], subcircuits: list[str], nodes: list[Nodes], *,
           largest_step: float, models: str = "", netlist: str = "",
           temperature: float = 25.0, settle: bool = False) -> tuple[str, list[list[Measure]]]:
    """Deck text of benches side by side, and the measures of each bench (the settle measures alone with settle)."""
    if not largest_step > 0:
        raise MeasureError(f"the largest step must be positive, got {largest_step!r}")
    measured = settle_measures if settle else measures
    per_bench = [measured(bench_nodes, stimulus) for bench_nodes in nodes]
    saved = ["v(a)"] + [vector for bench_nodes in nodes for vector in bench_nodes.saved()]
    reset = f"vreset reset_b 0 pwl({stimulus.reset_pwl()})" if stimulus.clear else ""
    text = spice.render(
        "timing.sp",
        title=title,
        models=models,
        netlist=netlist,
        temperature=f"{temperature:g}",
        subcircuits="\n".join(text.rstrip("\n") for text in subcircuits),
        vdd=f"{stimulus.vdd:g}",
        input_pwl=stimulus.input_pwl(),
        data_pwl=stimulus.data_pwl(),
        reset_source=reset,
        benches="\n".join(benches),
        saved=" ".join(saved),
        step=f"{PRINT_STEP_S:g}",
        largest_step=f"{largest_step:g}",
        stop=f"{stimulus.stop:.9g}",
        measures="\n".join(measure_lines(items) for items in per_bench),
    )
    return text, per_bench


def optional_names(per_bench: list[list[Measure]]) -> tuple[str, ...]:
    return tuple(item.name for items in per_bench for item in items)

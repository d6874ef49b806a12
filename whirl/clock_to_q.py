"""Clock-to-Q of the study's measurement code against the sign-off's own simulation of our library."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, devices, spice, testbench


# The two simulations share netlist, models, thresholds and a straight CLK ramp, and differ in
# integration method and in how D and the state are set, which moved the clock-to-Q of
# sg13g2_dfrbp_1 by 3.1% between our characterization and the sign-off. A swapped Q edge moves
# it by 10% or more at the sign-off's points, and each run shows that on its own figures.
SHARE = 0.05
FLOOR_S = 2e-12
WINDOW_S = 2e-9
# Q settles within 0.1% of its rail about 7 time constants after the edge, some 10 times its 50% delay
SETTLE_DELAYS = 15

ITEM_TEXT = re.compile(
    r"the table gives (?P<table>\S+) ps at slew (?P<slew>\S+) ps \(a straight ramp\), "
    r"load (?P<load>\S+) fF; ngspice (?P<ngspice>\S+) ps$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class SignoffPoint:
    edge: str  # of Q
    slew_s: float
    load_f: float
    ngspice_s: float


def report_path(kit: str, root="build/signoff", corner: corners.Corner | None = None) -> Path:
    """The report of the sign-off that simulated the flip-flop at the corner: every cell at a slow or fast
    corner is signed off by make release."""
    try:
        config = corners.signoff_config(kit, "" if corner is None or corner.typical else "corners")
    except corners.KitError as error:
        raise CheckError(str(error)) from None
    return Path(root) / config / "report.json"


def signoff_points(path, cell: str, corner: str = "tt") -> dict[str, SignoffPoint]:
    """The sign-off's CLK-to-Q delay items of a cell, at their grid point, for Q rising and falling."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: the sign-off report is missing; run signoff first")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no arcs items in the sign-off report ({error})") from None
    points = {}
    for edge in ("rise", "fall"):
        name = f"{cell}/{corner}/delay/CLK-Q/{edge}"
        found = [item for item in items if isinstance(item, dict) and item.get("name") == name]
        if len(found) != 1:
            raise CheckError(f"{path}: {len(found)} items named {name}, one is expected")
        item = found[0]
        match = ITEM_TEXT.match(str(item.get("text", "")))
        if not match:
            raise CheckError(f"{path}: item {name} reads {item.get('text')!r}, not a slew, a load and an ngspice delay")
        values = item.get("ngspice_ps")
        if not isinstance(values, list) or not values or not all(isinstance(value, (int, float)) for value in values):
            raise CheckError(f"{path}: item {name} has no ngspice_ps list")
        if max(values) - min(values) > 0.1:
            raise CheckError(f"{path}: item {name} gives {values} ps over its side states, not one delay")
        try:
            slew, load = float(match["slew"]), float(match["load"])
        except ValueError:
            raise CheckError(f"{path}: item {name} has a garbled slew or load in {item['text']!r}") from None
        if not (slew > 0 and load > 0):
            raise CheckError(f"{path}: item {name} has a slew or load that is not positive")
        points[edge] = SignoffPoint(edge, slew * 1e-12, load * 1e-15, values[0] * 1e-12)
    return points


def allowance(reference: float) -> float:
    return max(SHARE * abs(reference), FLOOR_S)


def edges(slew_s: float, clear: bool) -> tuple[testbench.Edge, ...]:
    """The study's order of CLK edges, each at the sign-off's slew; Q rises and then falls."""
    ps = slew_s * 1e12
    # only clock-to-Q is measured, as the driver and wire figures of equal edges would share names
    if clear:
        return (testbench.Edge(ps, "rise", clock_to_q="rise", timed=False), testbench.Edge(ps, "fall", timed=False),
                testbench.Edge(ps, "rise", clock_to_q="fall", timed=False), testbench.Edge(ps, "fall", timed=False))
    return (testbench.Edge(ps, "rise", timed=False), testbench.Edge(ps, "fall", timed=False),
            testbench.Edge(ps, "rise", clock_to_q="rise", timed=False), testbench.Edge(ps, "fall", timed=False),
            testbench.Edge(ps, "rise", clock_to_q="fall", timed=False))


def study_clock_to_q(kit: str, slew_s: float, load_f: float, delay_s: float, jobs: int | None = None,
                     root=None, at: cells.Conditions | None = None) -> dict[str, float]:
    """Clock-to-Q of Q rising and falling through the study's Stimulus, measure lines and reader.

    An ideal buffer drives CLK with the straight ramp of the given slew, and Q carries the load.
    Each window allows SETTLE_DELAYS times the expected delay for Q to settle.
    """
    at = at or cells.conditions(kit)
    header = at.header
    roles = cells.roles(kit)
    clear = roles.reset is not None
    sequence = edges(slew_s, clear)
    ramp = header.ramp_s("rise", slew_s)
    window = WINDOW_S + 3 * ramp + SETTLE_DELAYS * delay_s
    stimulus = testbench.Stimulus(header, at.vdd, False, (window,) * len(sequence), clear=clear,
                                  custom=sequence)
    nodes = testbench.Nodes("b0", "x0", "clk0", "q0")
    pins = {"CLK": nodes.clock, "D": "d", "Q": nodes.q}
    if "Q_N" in cells.ports(kit, roles.load):
        pins["Q_N"] = "qn0"
    if roles.reset:
        pins[roles.reset] = "reset_b"
    lines = ["ebuf x0 0 a 0 1", "rwire x0 clk0 1m", cells.instance(kit, roles.load, "load0", pins),
             f"cq q0 0 {load_f!r}"]
    text, per_bench = testbench.render(f"clock-to-Q at one point of {roles.load}", stimulus, lines, [], [nodes],
                                       largest_step=testbench.largest_step(kit),
                                       models=devices.models_line(kit, at.corner), netlist=cells.netlist_line(kit),
                                       temperature=at.temperature)
    deck = spice.Deck(text=text, optional=testbench.optional_names(per_bench), init=devices.init_lines(kit),
                      name=f"clock-to-q-{kit}")
    result = spice.run([deck], jobs=jobs, root=root)[0]
    read = testbench.read(result, per_bench[0], stimulus)
    out = {}
    for edge in ("rise", "fall"):
        name = f"clock_to_q_{edge}_{slew_s * 1e12:g}"
        if name in read.failures or name not in read.figures:
            raise CheckError(f"{roles.load}: {name} was not measured: {read.failures.get(name, 'no figure')}")
        out[edge] = read.figures[name]
    unsettled = {name: reason for name, reason in read.failures.items() if "settle" in name}
    if unsettled:
        raise CheckError(f"{roles.load}: {'; '.join(unsettled.values())}")
    return out


@dataclass(frozen=True)
class Comparison:
    edge: str
    point: SignoffPoint
    same: float  # the study's clock-to-Q of this edge, s
    other: float  # of the other edge at the same point, s

    @property
    def ratio(self) -> float:
        return abs(self.same - self.point.ngspice_s) / allowance(self.point.ngspice_s)

    @property
    def swapped_ratio(self) -> float:
        return abs(self.other - self.point.ngspice_s) / allowance(self.point.ngspice_s)

    @property
    def passed(self) -> bool:
        return self.ratio <= 1

    @property
    def tells_a_swap(self) -> bool:
        return self.swapped_ratio > 1


def compare(kit: str, points: dict[str, SignoffPoint], jobs: int | None = None, root=None,
            at: cells.Conditions | None = None) -> list[Comparison]:
    out = []
    for edge, point in points.items():
        measured = study_clock_to_q(kit, point.slew_s, point.load_f, point.ngspice_s, jobs=jobs, root=root, at=at)
        other = "fall" if edge == "rise" else "rise"
        out.append(Comparison(edge, point, measured[edge], measured[other]))
    return out


def run(kit: str, root="build/signoff", jobs: int | None = None, corner: corners.Corner | None = None) -> int:
    cell = cells.roles(kit).load
    at = cells.conditions(kit, corner)
    points = signoff_points(report_path(kit, root, at.corner), cell, at.corner.process)
    comparisons = compare(kit, points, jobs=jobs, at=at)
    print(f"# {cell} at the {at.corner.name} corner of {kit} ({at.vdd:g} V, {at.temperature:g} C, models "
          f"{at.corner.section})")
    status = 0
    for item in comparisons:
        point = item.point
        verdict = "pass" if item.passed and item.tells_a_swap else "FAIL"
        print(f"{verdict} {cell} clock-to-Q {item.edge} at {point.slew_s * 1e12:.4g} ps and {point.load_f * 1e15:.4g} fF: "
              f"study {item.same * 1e12:.2f} ps, sign-off ngspice {point.ngspice_s * 1e12:.2f} ps, "
              f"{item.ratio:.3f} of the allowance; the other Q edge {item.other * 1e12:.2f} ps, {item.swapped_ratio:.3f}")
        if not item.passed:
            status = 1
        if not item.tells_a_swap:
            print(f"  the other Q edge lies inside the allowance here, so this point cannot tell a swapped edge")
            status = 1
    return status

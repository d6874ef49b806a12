"""Timing study: kit drivers and loads through every line model, against a dense reference line."""

from __future__ import annotations

import hashlib
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, corners, devices, kits, ladder, reduce, spice, testbench
from .targets import Targets, build_targets

CLASSES = {
    "short": ((0.5, 1.0, 1.5), (0.7, 1.4)),
    "medium": ((2.0, 3.0, 4.0), (2.5, 3.8)),
    "long": ((5.0, 7.0, 10.0), (6.0, 9.0)),
}

# error ratios: a difference over the larger of a share of the reference and a floor
PASS_SHARE, PASS_FLOOR_S = 0.05, 2e-12
CONVERGED_SHARE, CONVERGED_FLOOR_S = 0.005, 0.2e-12
PEER_SHARE, PEER_FLOOR_S = 0.01, 0.5e-12

REFERENCE_ORDERS = (2, 1)  # added to the proof's orders
REFERENCE_DENSITY = 4  # times the rule's sections
TWIN_ORDERS = (1, 1)  # added again to the reference's
TWIN_DENSITY = 2  # times the reference's sections

# Window of each edge, a + b L in ns with L in mm: the line over the time that the slowest of the
# driver output, the CLK pin and Q took to come within 0.1% of the supply after each edge of the
# rc_16 line at 0.5 to 10 mm, raised over every point (python3 -m whirl settle --kit KIT --corner
# CORNER --case CASE). Each corner and case has its own: the wide case's lower resistance leaves more
# of the line's capacitance on the driver, and the narrow windows ended 2 mV short of the supply on
# the 150 ps edges of sky130A wide at 0.5 mm. On sky130A wide the rc_16 lines still left the reference
# and ladder_32_rule at 13.5 ohm cm 2 to 4 mV short at 0.5 and 0.7 mm in the whole study, where the
# silicon's loss slows the last millivolts, so that case's lines also cover the reference at 13.5 ohm
# cm (--reference 13.5). So do those of ihp-sg13g2 fast wide, whose rc_16 lines left the reference
# behind sg13g2_inv_4 at 13.5 ohm cm and 0.5 mm 1 mV short after the rising 150 ps edge. A margin
# goes on top, and the settle check of every window still applies.
SETTLE_NS = {
    # typical corners (settle runs of 2026-12-21)
    ("sky130A", "tt", "narrow", "buf_8"): {"rise": (0.2419, 0.5893), "fall": (0.2899, 0.2583)},
    ("sky130A", "tt", "narrow", "inv_4"): {"rise": (0.2217, 0.7625), "fall": (0.1967, 0.6827)},
    ("sky130A", "tt", "wide", "buf_8"): {"rise": (0.2903, 0.5576), "fall": (0.3533, 0.2120)},
    ("sky130A", "tt", "wide", "inv_4"): {"rise": (0.2674, 0.7372), "fall": (0.2454, 0.6560)},
    ("ihp-sg13g2", "typ", "narrow", "buf_8"): {"rise": (0.2936, 0.3791), "fall": (0.2558, 0.2546)},
    ("ihp-sg13g2", "typ", "narrow", "inv_4"): {"rise": (0.2172, 0.7276), "fall": (0.2106, 0.4758)},
    ("ihp-sg13g2", "typ", "wide", "buf_8"): {"rise": (0.3334, 0.2740), "fall": (0.2689, 0.1793)},
    ("ihp-sg13g2", "typ", "wide", "inv_4"): {"rise": (0.2234, 0.5463), "fall": (0.2199, 0.3516)},
    # slow and fast corners (settle runs of 2026-12-22)
    ("sky130A", "ss", "narrow", "buf_8"): {"rise": (0.3392, 0.7751), "fall": (0.3420, 0.3697)},
    ("sky130A", "ss", "narrow", "inv_4"): {"rise": (0.2441, 1.0140), "fall": (0.2267, 1.1084)},
    ("sky130A", "ss", "wide", "buf_8"): {"rise": (0.3538, 0.7527), "fall": (0.3969, 0.3300)},
    ("sky130A", "ss", "wide", "inv_4"): {"rise": (0.2862, 0.9979), "fall": (0.2695, 1.0966)},
    ("sky130A", "ff", "narrow", "buf_8"): {"rise": (0.2063, 0.5232), "fall": (0.2627, 0.1989)},
    ("sky130A", "ff", "narrow", "inv_4"): {"rise": (0.2066, 0.6742), "fall": (0.1794, 0.4851)},
    ("sky130A", "ff", "wide", "buf_8"): {"rise": (0.2585, 0.4888), "fall": (0.3354, 0.1482)},
    ("sky130A", "ff", "wide", "inv_4"): {"rise": (0.2543, 0.6458), "fall": (0.2376, 0.4501)},
    ("ihp-sg13g2", "slow", "narrow", "buf_8"): {"rise": (0.3878, 0.5486), "fall": (0.3019, 0.3866)},
    ("ihp-sg13g2", "slow", "narrow", "inv_4"): {"rise": (0.2378, 1.0717), "fall": (0.2267, 0.7414)},
    ("ihp-sg13g2", "slow", "wide", "buf_8"): {"rise": (0.4395, 0.4046), "fall": (0.3166, 0.2822)},
    ("ihp-sg13g2", "slow", "wide", "inv_4"): {"rise": (0.2497, 0.8132), "fall": (0.2382, 0.5579)},
    ("ihp-sg13g2", "fast", "narrow", "buf_8"): {"rise": (0.2452, 0.2612), "fall": (0.2192, 0.1972)},
    ("ihp-sg13g2", "fast", "narrow", "inv_4"): {"rise": (0.2012, 0.4894), "fall": (0.1996, 0.3593)},
    ("ihp-sg13g2", "fast", "wide", "buf_8"): {"rise": (0.2773, 0.1811), "fall": (0.2572, 0.1314)},
    ("ihp-sg13g2", "fast", "wide", "inv_4"): {"rise": (0.2302, 0.3592), "fall": (0.2330, 0.2584)},
}
WINDOW_MARGIN = 1.05

# Deck memory estimate in MB: the kit's models, each driver with its flip-flop, the line's unknowns and
# the saved vectors over the window.
MEMORY_BASE_MB = {"sky130A": 120.0, "ihp-sg13g2": 60.0}
MEMORY_BENCH_MB = {"sky130A": 40.0, "ihp-sg13g2": 40.0}
MEMORY_UNKNOWN_KB = 4.0
MEMORY_POINT_BYTES = 16


class StudyError(RuntimeError):
    pass


class SpanError(StudyError):
    """A peer deck that no split brings within the LTRA line's span."""


# variants

@dataclass(frozen=True)
class Variant:
    name: str
    family: str
    form: str  # elmore, moment_matched, rc, rlc, ladder, no_coxo, no_csi
    orders: tuple[int, int] | None = None  # (Z, Y) of a ladder
    sections: int | str = "rule"

    @property
    def substrate(self) -> bool:
        """Does the network hold a silicon lump, so that it changes with the resistivity?"""
        return self.form in ("ladder", "no_coxo", "no_csi") and self.orders[1] > 0


PLAN = (
    Variant("elmore_pi", "pi", "elmore", sections=1),
    Variant("moment_matched_pi", "pi", "moment_matched", sections=1),
    *(Variant(f"rc_{count}", "rc_ladder", "rc", (0, 0), count) for count in (2, 4, 8, 16)),
    *(Variant(f"ladder_21_{count}", "section_sweep", "ladder", (2, 1), count) for count in (1, 2, 4, 8, 16)),
    Variant("ladder_21_rule", "section_sweep", "ladder", (2, 1)),
    Variant("rc_rule", "order_sweep", "rc", (0, 0)),
    Variant("rlc_rule", "order_sweep", "rlc", (0, 0)),
    Variant("ladder_11_rule", "order_sweep", "ladder", (1, 1)),
    Variant("ladder_32_rule", "order_sweep", "ladder", (3, 2)),
    Variant("first_order_y_rule", "simplification", "ladder", (2, 1)),
    Variant("no_coxo_rule", "simplification", "no_coxo", (2, 1)),
    Variant("no_csi_rule", "simplification", "no_csi", (2, 1)),
)
PLAN_ORDER = {variant.name: index for index, variant in enumerate(PLAN)}
PI_MODELS = ("elmore_pi", "moment_matched_pi")
ALWAYS_JUDGED = "ladder_32_rule"
# The pi that an RC extractor writes for the route: the signal's own resistance, without the shields in
# series, and C_0, split in halves. It is no variant of the plan and is never named; the whole study
# judges it against the reference as a reported figure.
EXTRACTOR_PI = Variant("extractor_pi", "extractor", "extractor", sections=1)
# their benches measure the driver-pin slew too, which the OpenSTA bench reads
SLEW_MODELS = PI_MODELS + (EXTRACTOR_PI.name,)


def variant(name: str) -> Variant:
    for item in PLAN + (EXTRACTOR_PI,):
        if item.name == name:
            return item
    raise StudyError(f"no variant {name!r} in the plan")


@dataclass(frozen=True)
class Network:
    """A line model ready for a deck: its subcircuit, its cost and what it holds."""

    subcircuit: str
    name: str
    elements: int
    orders: tuple[int, int] | None
    sections: int
    unknowns: int


# Fits of Z and Y by target, order and fT. The whole study builds about 5,000 networks from a few
# targets, and each fit is a least-squares solve. An entry holds its targets, so their id stays theirs.
_FITS: dict[tuple, tuple[object, Targets]] = {}


def _fit(kind: str, targets: Targets, order: int, f_top: float):
    key = (kind, id(targets), order, f_top)
    if key not in _FITS:
        _FITS[key] = ((ladder.fit_z if kind == "z" else ladder.fit_y)(targets, order, f_top)[0], targets)
    return _FITS[key][0]


def _rc_z(targets: Targets) -> ladder.ZLadder:
    return ladder.ZLadder(0.0, np.array([targets.r_dc]), np.array([]))


def _unknowns(subcircuit: str) -> int:
    """Nodes plus inductor currents, the size of the line's part of the matrix."""
    nodes, inductors = set(), 0
    for line in subcircuit.splitlines():
        words = line.split()
        if not words or words[0][0] in ".*+":
            continue
        nodes.update(words[1:3])
        inductors += words[0][0].lower() == "l"
    return len(nodes) + inductors


def _network(name: str, subcircuit: str, orders, sections: int) -> Network:
    return Network(subcircuit, name, reduce.element_count(subcircuit), orders, sections, _unknowns(subcircuit))


def ladder_network(name: str, z: ladder.ZLadder, y: ladder.YNetwork, length_m: float, sections: int) -> Network:
    subcircuit = ladder.line_subcircuit(name, z, y, length_m, sections)
    return _network(name, subcircuit, (z.order, y.order), sections)


def pi_model(form: str, targets: Targets, length_m: float, c_pin: float) -> reduce.Pi:
    resistance, capacitance = targets.r_dc * length_m, targets.c_0 * length_m
    if form == "elmore":
        return reduce.elmore_pi(resistance, capacitance)
    if form == "extractor":
        pi = reduce.elmore_pi(targets.r_signal * length_m, capacitance)
        return reduce.Pi(pi.c_near, pi.resistance, pi.c_far, "extractor")
    if form == "moment_matched":
        return reduce.moment_matched_pi(resistance, capacitance, c_pin)
    raise StudyError(f"no pi of form {form!r}")


def build_network(item: Variant, targets: Targets, length_m: float, f_top: float, c_pin: float, name: str) -> Network:
    """The line model of a plan variant at one length."""
    if item.form in ("elmore", "moment_matched", "extractor"):
        return _network(name, reduce.pi_subcircuit(name, pi_model(item.form, targets, length_m, c_pin)), None, 1)

    sections = ladder.rule_sections(targets, length_m, f_top) if item.sections == "rule" else int(item.sections)
    z_order, y_order = item.orders
    if item.form == "rc":
        z = _rc_z(targets)
    else:
        z = _fit("z", targets, z_order, f_top)
    if item.form == "no_coxo":
        y = ladder.y_without_coxo(targets)
    elif item.form == "no_csi":
        y = ladder.y_without_csi(targets)
    else:
        y = _fit("y", targets, y_order, f_top)
    return ladder_network(name, z, y, length_m, sections)


def reference_orders(proof_orders: tuple[int, int], twin: bool = False) -> tuple[int, int]:
    extra = np.add(REFERENCE_ORDERS, TWIN_ORDERS) if twin else np.array(REFERENCE_ORDERS)
    z, y = (int(value) for value in np.add(proof_orders, extra))
    if z > ladder.LARGEST_Z_ORDER or y > ladder.LARGEST_Y_ORDER:
        raise StudyError(f"reference orders ({z}, {y}) pass the largest fitted orders "
                         f"({ladder.LARGEST_Z_ORDER}, {ladder.LARGEST_Y_ORDER})")
    return z, y


def reference_network(targets: Targets, length_m: float, f_top: float, proof_orders, name: str, twin: bool = False) -> Network:
    z_order, y_order = reference_orders(proof_orders, twin)
    z, y = _fit("z", targets, z_order, f_top), _fit("y", targets, y_order, f_top)
    sections = REFERENCE_DENSITY * ladder.rule_sections(targets, length_m, f_top) * (TWIN_DENSITY if twin else 1)
    return ladder_network(name, z, y, length_m, sections)


def peer_networks(targets: Targets, length_m: float, f_top: float, name: str) -> tuple[Network, Network]:
    """ngspice's LTRA line with R_dc, L_0 and C_0, and a dense constant-RLC ladder of the same values."""
    subcircuit = (f".subckt {name} in out ref\n"
                  f"o1 in ref out ref {name}_model\n"
                  f".model {name}_model ltra r={targets.r_dc:.12g} l={targets.l_0:.12g} g=0 c={targets.c_0:.12g} "
                  f"len={length_m:.12g}\n"
                  f".ends {name}\n")
    ltra = _network(name, subcircuit, None, 0)
    z = ladder.ZLadder(targets.l_0, np.array([targets.r_dc]), np.array([]))
    y = ladder.YNetwork(targets.c_0, np.array([]), np.array([]), np.array([]))
    sections = REFERENCE_DENSITY * ladder.rule_sections(targets, length_m, f_top)
    return ltra, ladder_network(name, z, y, length_m, sections)


# benches and decks

@dataclass(frozen=True)
class Point:
    """Where a bench stands: kit, driver, case, resistivity (None for a network without silicon), length and
    transistor corner (the kit's typical one where none is given)."""

    kit: str
    driver: str
    case: str
    resistivity: float | None
    length_mm: float
    corner: str = corners.TYPICAL

    def __post_init__(self):
        object.__setattr__(self, "corner", corners.corner(self.kit, self.corner).name)

    def label(self) -> str:
        where = "any ohm cm" if self.resistivity is None else f"{self.resistivity:g} ohm cm"
        at = corners.tag(self.kit, self.corner, " at ")
        return f"{self.kit} {self.driver} {self.case} {where} {self.length_mm:g} mm{at}"


@dataclass(frozen=True)
class Bench:
    point: Point
    model: str  # a plan variant, reference, twin, ltra or rlc_dense
    network: Network


@dataclass(frozen=True)
class Setup:
    """What every deck of a kit and corner shares: the corner, its header, supply and temperature, the load
    pin capacitance there, and the typical fT and stack that the wires are built from."""

    kit: str
    corner: corners.Corner
    header: kits.LibertyHeader
    vdd: float
    temperature: float
    f_top: float
    c_pin: float
    stack: kits.Stack


def signoff_corner(kit: str, environment=None) -> corners.Corner:
    """The corner that a sign-off run asks for by SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP, which must
    be one of the kit's corners with the voltage and temperature of its header; outside a sign-off run, the
    kit's typical corner."""
    environment = os.environ if environment is None else environment
    process = environment.get("SIGNOFF_PROCESS")
    found = [item for item in corners.CORNERS if item.kit == kit and item.process == process]
    if process is None:
        found = [corners.corner(kit)]
    elif not found:
        raise StudyError(f"SIGNOFF_PROCESS is {process}, which names no corner of {kit} "
                         f"({', '.join(item.process for item in corners.CORNERS if item.kit == kit)})")
    check_corner(found[0], environment)
    return found[0]


def check_corner(corner: corners.Corner, environment=None) -> None:
    """A sign-off run whose process, voltage or temperature differs from the corner's is refused."""
    environment = os.environ if environment is None else environment
    header = corners.header(corner)
    wanted = {"SIGNOFF_PROCESS": (corner.process, str), "SIGNOFF_VDD": (header.nom_voltage, float),
              "SIGNOFF_TEMP": (header.nom_temperature, float)}
    for variable, (value, kind) in wanted.items():
        given = environment.get(variable)
        if given is None:
            continue
        try:
            same = kind(given) == value
        except ValueError:
            raise StudyError(f"{variable} is {given!r}, not a {kind.__name__}") from None
        if not same:
            raise StudyError(f"{variable} is {given}, but the benches run corner {corner.label} of "
                             f"{header.path.name} ({value})")


def load_ties(kit: str) -> dict[str, str]:
    """The load's inputs other than CLK, each tied to 0 or vdd: D low and the clear, if any, off."""
    roles = cells.roles(kit)
    tied = {"D": "0"}
    if roles.reset:
        tied[roles.reset] = "vdd"
    return tied


def kit_setup(kit: str, jobs: int | None = None, corner: corners.Corner | None = None) -> Setup:
    """The transistors at the corner (the kit's typical one by default), the wires at the typical one."""
    corner = corner or corners.corner(kit)
    at = cells.conditions(kit, corner)
    roles = cells.roles(kit)
    c_pin = cells.pin_capacitance(kit, roles.load, "CLK", load_ties(kit), at.temperature, at.vdd, jobs=jobs,
                                  corner=corner)
    return Setup(kit, corner, at.header, at.vdd, at.temperature, devices.cutoff_frequency(kit, jobs=jobs), c_pin,
                 kits.read_stack(kit))


def windows(kit: str, case: str, driver: str, length_mm: float, edges, corner: str = corners.TYPICAL) -> tuple[float, ...]:
    """Window of each edge in seconds, the last one as long as the rest, as it must hold every crossing."""
    name = corners.corner(kit, corner).name
    if (kit, name, case, driver) not in SETTLE_NS:
        raise StudyError(f"no settle line for {driver} on {kit} {name} {case}; run python3 -m whirl settle "
                         f"--kit {kit} --corner {name} --case {case}")
    coefficients = SETTLE_NS[(kit, name, case, driver)]
    out = []
    for edge in edges:
        intercept, slope = coefficients[edge.clock]
        out.append(WINDOW_MARGIN * (intercept + slope * length_mm) * 1e-9)
    return tuple(out)


# Largest step of a bench: the kit's own from 2 mm up. Below 2 mm the far-end slews of sky130A fall
# to 43 ps, where 5 ps moved a load slew at 0.5 mm by 0.24 ps, so those lines take 3 ps. On
# ihp-sg13g2 the wide case's top metal of 2.75 ohm/mm rings behind sg13g2_inv_4, and at 0.5 mm 2 ps
# moved the reference's wire delay by 1.41 of its own bound (0.5% or 0.2 ps) from the 1 ps run, where
# 1 ps stays within 0.51 of a run at 0.5 ps; so ihp-sg13g2 lines below 2 mm take 1 ps. The
# constant-RLC lines keep 1 ps. They carry L_0 with no loss that grows with frequency, so on
# ihp-sg13g2's low-resistance top metal they ring, and a crossing inside the ringing moves with the
# step: behind sg13g2_inv_4, 2 ps moved a wire delay of rlc_rule by 1.79 of the reference's own
# bound at 2 mm and by 3.28 at 0.5 mm, where every other model stayed within 0.63. The LTRA line
# convolves its history at each step, which moved a wire delay of 38 ps at 7 mm by 0.34 ps at 2 ps,
# and its constant-RLC twin runs at the same step, so that the peer compares the two lines and not
# two steps (step-control runs of 2026-12-21).
SHORT_LINE_MM = 2.0
SHORT_LINE_STEP_S = {"sky130A": 3e-12, "ihp-sg13g2": 1e-12}
ONE_PS_MODELS = ("rlc_rule", "ltra", "rlc_dense")
# At the fast corner of ihp-sg13g2 the drivers' faster edges ring the wide line harder, and 2 ps moved
# the reference's wire delay behind sg13g2_buf_8 at 3.8 mm by 1.62 of its bound from the 1 ps run, so
# every line there takes 1 ps (step-control runs of 2026-12-22).
CORNER_STEP_S = {("ihp-sg13g2", "fast"): 1e-12}


def bench_step(kit: str, length_mm: float, model: str, corner: str = corners.TYPICAL) -> float:
    if model in ONE_PS_MODELS:
        return testbench.REFERENCE_STEP_S
    if length_mm < SHORT_LINE_MM:
        if kit not in SHORT_LINE_STEP_S:
            raise StudyError(f"no largest step for short lines of kit {kit!r}")
        step = SHORT_LINE_STEP_S[kit]
    else:
        step = testbench.largest_step(kit)
    return min(step, CORNER_STEP_S.get((kit, corners.corner(kit, corner).name), step))


# In a quiet stretch ngspice takes the largest step over and over, and the sum can land a few
# zeptoseconds short of the next source breakpoint. The step it then takes to the breakpoint does
# not converge, and the run stops with "Timestep too small": the sky130A inv_4 decks at 10 mm
# stopped 1.5e-21 s short of the edge at 23.956 ns at a 5 ps largest step. Such a deck runs again
# with every window longer by NUDGE_S, which moves each edge against the steps before it, up to
# NUDGES runs in all.
NUDGE_S = 0.1e-12
NUDGES = 3


def stimulus(setup: Setup, case: str, driver: str, length_mm: float, nudge: int = 0, spans=None,
             edges=None) -> testbench.Stimulus:
    roles = cells.roles(setup.kit)
    clear = roles.reset is not None
    sequence = testbench.edges_for(clear) if edges is None else edges
    if spans is None:
        spans = windows(setup.kit, case, driver, length_mm, sequence, setup.corner.name)
    return testbench.Stimulus(setup.header, setup.vdd, cells.is_inverting(setup.kit, roles.drivers[driver]),
                              tuple(span + nudge * NUDGE_S for span in spans), clear=clear, custom=edges)


@dataclass
class DeckPlan:
    deck: spice.Deck
    benches: list[Bench]
    measures: list[list[testbench.Measure]]
    stimulus: testbench.Stimulus
    setup: Setup
    title: str
    largest_step: float
    nudge: int = 0
    spans: tuple[float, ...] | None = None
    settle: bool = False
    edges: tuple[testbench.Edge, ...] | None = None  # in place of the study's own sequence
    part: int = 0  # of a bench run in parts, counted from 1


def _bench_lines(setup: Setup, driver: str, index: int, network: Network,
                 driver_slew: bool = False) -> tuple[str, testbench.Nodes]:
    roles = cells.roles(setup.kit)
    cell = roles.drivers[driver]
    input_pin, output_pin = cells.driver_pins(cell)
    prefix = f"b{index}"
    nodes = testbench.Nodes(prefix, f"x{index}", f"clk{index}", f"q{index}", driver_slew=driver_slew)
    load_pins = {"CLK": nodes.clock, "D": "d", "Q": nodes.q}
    if "Q_N" in cells.ports(setup.kit, roles.load):
        load_pins["Q_N"] = f"qn{index}"
    if roles.reset:
        load_pins[roles.reset] = "reset_b"
    lines = [
        cells.instance(setup.kit, cell, f"drive{index}", {input_pin: "a", output_pin: nodes.output}),
        f"xline{index} {nodes.output} {nodes.clock} 0 {network.name}",
        cells.instance(setup.kit, roles.load, f"load{index}", load_pins),
    ]
    return "\n".join(lines), nodes


def memory_estimate(kit: str, benches: list[Bench], stop_s: float) -> float:
    unknowns = sum(bench.network.unknowns for bench in benches)
    points = stop_s / testbench.PRINT_STEP_S
    saved = 1 + 3 * len(benches)
    return (MEMORY_BASE_MB[kit] + MEMORY_BENCH_MB[kit] * len(benches) + unknowns * MEMORY_UNKNOWN_KB / 1024
            + points * saved * MEMORY_POINT_BYTES / 2**20)


def plan_deck(setup: Setup, benches: list[Bench], title: str, largest_step: float | None = None,
              nudge: int = 0, spans=None, settle: bool = False, sequence=None, part: int = 0) -> DeckPlan:
    shared = {(bench.point.case, bench.point.driver, bench.point.length_mm) for bench in benches}
    if len(shared) != 1:
        raise StudyError(f"deck {title}: benches of one deck share one case, driver and length, got {sorted(shared)}")
    case, driver, length_mm = shared.pop()
    edges = stimulus(setup, case, driver, length_mm, nudge, spans, sequence)
    lines, nodes = [], []
    for index, bench in enumerate(benches):
        text, bench_nodes = _bench_lines(setup, driver, index, bench.network, bench.model in SLEW_MODELS)
        lines.append(text)
        nodes.append(bench_nodes)
    subcircuits = list(dict.fromkeys(bench.network.subcircuit for bench in benches))
    if largest_step is None:
        largest_step = min(bench_step(setup.kit, bench.point.length_mm, bench.model, setup.corner.name)
                           for bench in benches)
    text, per_bench = testbench.render(
        title, edges, lines, subcircuits, nodes, largest_step=largest_step,
        models=devices.models_line(setup.kit, setup.corner), netlist=cells.netlist_line(setup.kit),
        temperature=setup.temperature,
        settle=settle)
    deck = spice.Deck(text=text, optional=testbench.optional_names(per_bench), init=devices.init_lines(setup.kit),
                      name=f"timing-{title}", memory_mb=memory_estimate(setup.kit, benches, edges.stop))
    return DeckPlan(deck, benches, per_bench, edges, setup, title, largest_step, nudge, spans, settle, sequence, part)


@dataclass
class Outcome:
    bench: Bench
    result: testbench.BenchResult
    part: int = 0
    seconds: float = 0.0  # the bench's share of its deck's ngspice CPU time


def run_plans(plans: list[DeckPlan], jobs: int | None = None, progress=None) -> list[tuple[DeckPlan, dict]]:
    """Each deck as it last ran, with its result; a stalled deck runs again with its edges later."""
    plans = list(plans)
    results = spice.run_each([plan.deck for plan in plans], jobs=jobs, progress=progress)
    for _ in range(NUDGES - 1):
        again = [index for index, result in enumerate(results) if spice.stalled(result)]
        if not again:
            break
        for index in again:
            plan = plans[index]
            plans[index] = plan_deck(plan.setup, plan.benches, plan.title, plan.largest_step, plan.nudge + 1,
                                     plan.spans, plan.settle, plan.edges, plan.part)
        for index, result in zip(again, spice.run_each([plans[index].deck for index in again], jobs=jobs,
                                                       progress=progress)):
            results[index] = result
    spice.raise_failures(results)

    for plan, result in zip(plans, results):
        # the pool sizes itself by the estimate, so an estimate below the real peak is a fault
        peak = result["seconds"]["peak_mb"]
        if peak > plan.deck.memory_mb:
            raise StudyError(f"deck {plan.deck.name} peaked at {peak:.0f} MB, above its estimate of "
                             f"{plan.deck.memory_mb:.0f} MB")
    return list(zip(plans, results))


def run_decks(plans: list[DeckPlan], jobs: int | None = None, progress=None) -> list[Outcome]:
    return [Outcome(bench, testbench.read(result, items, plan.stimulus), plan.part,
                    result["seconds"]["user"] / len(plan.benches))
            for plan, result in run_plans(plans, jobs, progress) for bench, items in zip(plan.benches, plan.measures)]


# the settle run, which sets the windows

SETTLE_LENGTHS_MM = (0.5, 1.0, 1.5, 2.0, 4.0, 7.0, 10.0)
SETTLE_MODEL = "rc_16"
# Windows of the settle run, a + b L in ns: about twice the study's longest window at 10 mm and
# three times at 0.5 mm, so that every node comes to rest in each.
SETTLE_RUN_NS = (1.0, 1.6)


@dataclass(frozen=True)
class Settle:
    """Time from the start of one edge's window until one node last entered its settle band."""

    driver: str
    length_mm: float
    edge: testbench.Edge
    node: str
    seconds: float
    model: str = SETTLE_MODEL


def settle_run(kit: str, jobs: int | None = None, lengths=SETTLE_LENGTHS_MM, case: str = "narrow",
               reference: float | None = None, corner: corners.Corner | None = None) -> list[Settle]:
    """Settle time of the driver output, the CLK pin and Q after every edge, for both drivers at each length,
    of the rc_16 line and, where a resistivity is given, of the reference at that resistivity too, at the
    corner (the kit's typical one by default)."""
    prepared = prepare(kit, case, (1.0,) if reference is None else (1.0, reference), jobs=jobs, corner=corner)
    edges = testbench.edges_for(cells.roles(kit).reset is not None)
    plans = []
    for driver in cells.roles(kit).drivers:
        for length in lengths:
            benches = [prepared.variant_bench(variant(SETTLE_MODEL), driver, case, None, length)]
            if reference is not None:
                benches.append(prepared.reference_bench(driver, case, reference, length))
            spans = tuple((SETTLE_RUN_NS[0] + SETTLE_RUN_NS[1] * length) * 1e-9 for _ in edges)
            plans += [plan_deck(prepared.setup, [bench], f"settle-{_title(bench)}", spans=spans, settle=True)
                      for bench in benches]
    rows = []
    for plan, result in run_plans(plans, jobs):
        bench, = plan.benches
        times = testbench.settle_times(result, plan.measures[0], plan.stimulus)
        for (window, node), seconds in sorted(times.items()):
            rows.append(Settle(bench.point.driver, bench.point.length_mm, plan.stimulus.edges[window], node, seconds,
                               bench.model))
    return rows


def settle_fit(points) -> tuple[float, float]:
    """Intercept (ns) and slope (ns/mm) of a line over (length in mm, settle time in s) points.

    The line is fitted by least squares and then raised until no point lies above it.
    """
    lengths = np.array([length for length, _ in points], dtype=float)
    times = np.array([seconds for _, seconds in points], dtype=float) * 1e9
    if not (np.all(np.isfinite(lengths)) and np.all(np.isfinite(times))):
        raise StudyError(f"settle points must be finite, got {list(points)}")
    if np.any(lengths <= 0) or np.any(times < 0):
        raise StudyError(f"settle points need positive lengths and times of at least 0, got {list(points)}")
    if len(set(lengths.tolist())) < 2:
        raise StudyError("a settle fit needs at least two lengths")
    slope, intercept = np.polyfit(lengths, times, 1)
    intercept += max(0.0, float(np.max(times - (intercept + slope * lengths))))
    return float(intercept), float(slope)


def settle_coefficients(rows: list[Settle]) -> dict[str, dict[str, tuple[float, float]]]:
    """Window line of each driver and CLK edge direction, over the slowest node and edge at each length."""
    slowest: dict[tuple[str, str], dict[float, float]] = {}
    for row in rows:
        lengths = slowest.setdefault((row.driver, row.edge.clock), {})
        lengths[row.length_mm] = max(lengths.get(row.length_mm, 0.0), row.seconds)
    if not slowest:
        raise StudyError("no settle times to fit")
    out: dict[str, dict[str, tuple[float, float]]] = {}
    for (driver, clock), lengths in sorted(slowest.items()):
        out.setdefault(driver, {})[clock] = settle_fit(sorted(lengths.items()))
    return out


def length_class(length_mm: float) -> str:
    """The class whose training or unseen lengths hold the length."""
    for name, (training, unseen) in CLASSES.items():
        if length_mm in training + unseen:
            return name
    raise StudyError(f"{length_mm:g} mm is in no length class")


def timed_transitions(kit: str) -> list[float]:
    """Input transitions (ps) of the edges on which the driver, wire and load figures are measured."""
    edges = testbench.edges_for(cells.roles(kit).reset is not None)
    return sorted({edge.transition_ps for edge in edges if edge.timed})


# error ratios and picks

def error_ratio(model: float, reference: float, share: float = PASS_SHARE, floor: float = PASS_FLOOR_S) -> float:
    return abs(model - reference) / max(share * abs(reference), floor)


def _reasons(failures: dict[str, str]) -> str:
    return "; ".join(f"{key}: {value}" for key, value in sorted(failures.items()))


def worst_ratio(model: testbench.BenchResult, reference: testbench.BenchResult, share: float = PASS_SHARE,
                floor: float = PASS_FLOOR_S, every: bool = False) -> tuple[float, str]:
    """Worst ratio over every judged figure (every figure, the driver-pin slew too, with every), with the
    figure it came from.

    A failed model or a failed reference gives an infinite ratio, so the point fails and names why.
    """
    if reference.failed:
        return math.inf, f"the reference failed: {_reasons(reference.failures)}"
    if model.failed:
        return math.inf, _reasons(model.failures)
    if not reference.figures:
        raise StudyError("the reference has no figures")
    chosen = set if every else testbench.judged
    figures = chosen(reference.figures)
    if chosen(model.figures) != figures:
        raise StudyError(f"model and reference differ in their figures: "
                         f"{sorted(chosen(model.figures) ^ figures)}")
    worst, where = -1.0, ""
    for figure in sorted(figures):
        ratio = error_ratio(model.figures[figure], reference.figures[figure], share, floor)
        if ratio > worst:
            worst, where = ratio, figure
    return worst, where


@dataclass
class Group:
    """One kit, driver, case, resistivity and length class at one transistor corner."""

    kit: str
    driver: str
    case: str
    resistivity: float
    length_class: str
    corner: str = corners.TYPICAL
    ratios: dict[str, dict[float, tuple[float, str]]] = field(default_factory=dict)  # variant, length -> ratio
    extractor: dict[float, tuple[float, str]] = field(default_factory=dict)  # length -> ratio, reported only
    costs: dict[str, int] = field(default_factory=dict)  # variant -> largest element count over the lengths
    named: str | None = None
    judged: dict[str, float] = field(default_factory=dict)
    best_training: tuple[str, float] | None = None
    left_out: str | None = None  # why the named model was left out of the group's answer

    def __post_init__(self):
        self.corner = corners.corner(self.kit, self.corner).name

    def label(self) -> str:
        at = corners.tag(self.kit, self.corner, " at ")
        return f"{self.kit} {self.driver} {self.case} {self.resistivity:g} ohm cm {self.length_class}{at}"

    def key(self) -> tuple:
        """The group apart from its corner."""
        return self.kit, self.driver, self.case, self.resistivity, self.length_class


def worst_over(ratios: dict[float, tuple[float, str]], lengths) -> float:
    """Worst ratio over the given lengths; a length with no ratio counts as infinite."""
    if not lengths:
        raise StudyError("no lengths to judge")
    return max(ratios.get(length, (math.inf, ""))[0] for length in lengths)


def cheapest_passing(group: Group, training) -> str | None:
    """The passing variant of least element count on every training length, ties taken in plan order."""
    passing = [name for name, ratios in group.ratios.items() if worst_over(ratios, training) <= 1.0]
    if not passing:
        return None
    return min(passing, key=lambda name: (group.costs[name], PLAN_ORDER[name]))


def best_on_training(group: Group, training) -> tuple[str, float]:
    scores = {name: worst_over(ratios, training) for name, ratios in group.ratios.items()}
    name = min(scores, key=lambda key: (scores[key], PLAN_ORDER[key]))
    return name, scores[name]


def same_groups(groups) -> dict[tuple, list[Group]]:
    """The groups by their kind apart from the corner, each kind's in the order given."""
    out: dict[tuple, list[Group]] = {}
    for group in groups:
        out.setdefault(group.key(), []).append(group)
    return out


def name_over_corners(groups: list[Group]) -> None:
    """Names one model for a group at all its corners: the cheapest that passes the training lengths at
    every corner. Where none does, each corner's group gets the variant whose worst ratio over the corners
    is least."""
    if not groups:
        raise StudyError("no groups to name a model for")
    keys = {group.key() for group in groups}
    if len(keys) != 1:
        raise StudyError(f"groups of several kinds named as one: {sorted(keys)}")
    if len({group.corner for group in groups}) != len(groups):
        raise StudyError(f"a corner given twice for {groups[0].label()}")
    training = CLASSES[groups[0].length_class][0]
    names = set(groups[0].ratios)
    if any(set(group.ratios) != names for group in groups):
        raise StudyError(f"the corners of {groups[0].label()} ran different variants")
    worst = Group(*groups[0].key(), corner=groups[0].corner, costs=groups[0].costs)
    for name in names:
        worst.ratios[name] = {length: max((group.ratios[name].get(length, (math.inf, "")) for group in groups),
                                          key=lambda item: item[0]) for length in training}
    named = cheapest_passing(worst, training)
    best = None if named else best_on_training(worst, training)
    for group in groups:
        group.named, group.best_training = named, best


def leave_out_misses(groups: list[Group]) -> None:
    """Leaves a group's named model out of its answer where it misses an unseen length at a slow or fast
    corner, as a cell that misses at those corners is left out of their library. A miss at the typical
    corner is not left out, and fails the study."""
    named = groups[0].named
    if named is None:
        return
    misses = [(group.judged[named], group.corner) for group in groups if named in group.judged]
    typical = [ratio for ratio, corner in misses if corners.corner(groups[0].kit, corner).typical]
    others = [(ratio, corner) for ratio, corner in misses if not corners.corner(groups[0].kit, corner).typical]
    if any(not ratio <= 1.0 for ratio in typical) or all(ratio <= 1.0 for ratio, _ in others):
        return
    ratio, corner = max(others)
    for group in groups:
        group.left_out = f"{named} reads {ratio:.4f} on the unseen lengths at {corner}"


def judged_ratios(group: Group) -> dict[str, float]:
    """The unseen ratio of each judged model, but a left-out named model at a corner where it misses."""
    return {name: ratio for name, ratio in group.judged.items()
            if not (group.left_out and name == group.named and not ratio <= 1.0)}


def unseen_ratio(groups: list[Group]) -> float:
    """Worst unseen ratio over every judged model of every group, but a left-out named model where it
    misses; a group with nothing judged fails."""
    if not groups:
        raise StudyError("no groups to judge")
    empty = [group.label() for group in groups if not judged_ratios(group)]
    if empty:
        raise StudyError(f"no model is judged on the unseen lengths of {', '.join(empty)}")
    return max(max(judged_ratios(group).values()) for group in groups)


def largest_ratio(pairs, share: float, floor: float, every: bool = False) -> tuple[float, str]:
    """Largest ratio over (label, model, reference) triples of bench results."""
    worst, where = -1.0, ""
    for label, model, reference in pairs:
        ratio, figure = worst_ratio(model, reference, share, floor, every)
        if ratio > worst:
            worst, where = ratio, f"{label}: {figure}"
    if worst < 0:
        raise StudyError("no pairs to compare")
    return worst, where


# the CI sample and the pi points

@dataclass(frozen=True)
class Sample:
    """Which groups a run studies: each case, driver, resistivity and length class of a kit."""

    cases: tuple[str, ...] = ("narrow",)
    drivers: tuple[str, ...] | None = ("buf_8",)  # None for every driver of the kit
    resistivities: tuple[float, ...] = (1.0, 13.5)
    length_classes: tuple[str, ...] = ("medium",)
    extractor: bool = False  # run the extractor-style pi at every length, as a reported figure

    def __post_init__(self):
        unknown = [name for name in self.length_classes if name not in CLASSES]
        if unknown or not self.length_classes:
            raise StudyError(f"length classes must be some of {', '.join(CLASSES)}, got {list(self.length_classes)}")
        if not self.cases or not self.resistivities or (self.drivers is not None and not self.drivers):
            raise StudyError("a sample needs at least one case, driver and resistivity")

    def drivers_of(self, kit: str) -> tuple[str, ...]:
        known = tuple(cells.roles(kit).drivers)
        if self.drivers is None:
            return known
        unknown = [name for name in self.drivers if name not in known]
        if unknown:
            raise StudyError(f"{kit} has no driver {', '.join(unknown)}; its drivers are {', '.join(known)}")
        return self.drivers


CI_SAMPLE = Sample()
WHOLE_STUDY = Sample(cases=("narrow", "wide"), drivers=None, length_classes=tuple(CLASSES), extractor=True)


def _named(network: Network) -> Network:
    """The same network under a name taken from its text, so that equal networks share a deck entry.

    Networks are built under the placeholder name NAME, which no element or node name contains.
    """
    if network.name != "NAME":
        raise StudyError(f"a network to be named must be built as NAME, not {network.name!r}")
    name = "line_" + hashlib.sha256(network.subcircuit.encode()).hexdigest()[:12]
    return Network(network.subcircuit.replace("NAME", name), name, network.elements, network.orders,
                   network.sections, network.unknowns)


@dataclass
class Study:
    setup: Setup
    targets: dict[float, Targets]
    proof_orders: dict[float, tuple[int, int]]

    def target(self, resistivity: float | None) -> Targets:
        return self.targets[min(self.targets) if resistivity is None else resistivity]

    def variant_bench(self, item: Variant, driver: str, case: str, resistivity: float | None, length_mm: float) -> Bench:
        point = Point(self.setup.kit, driver, case, resistivity if item.substrate else None, length_mm,
                      self.setup.corner.name)
        network = build_network(item, self.target(point.resistivity), length_mm * 1e-3, self.setup.f_top,
                                self.setup.c_pin, "NAME")
        return Bench(point, item.name, _named(network))

    def pi(self, model: str, length_mm: float) -> reduce.Pi:
        """The pi of a pi variant, as its bench holds it."""
        if model not in PI_MODELS:
            raise StudyError(f"{model!r} is not one of the pi models {', '.join(PI_MODELS)}")
        return pi_model(variant(model).form, self.target(None), length_mm * 1e-3, self.setup.c_pin)

    def reference_bench(self, driver: str, case: str, resistivity: float, length_mm: float, twin: bool = False) -> Bench:
        network = reference_network(self.target(resistivity), length_mm * 1e-3, self.setup.f_top,
                                    self.proof_orders[resistivity], "NAME", twin)
        return Bench(Point(self.setup.kit, driver, case, resistivity, length_mm, self.setup.corner.name),
                     "twin" if twin else "reference", _named(network))

    def peer_benches(self, driver: str, case: str, length_mm: float) -> list[Bench]:
        point = Point(self.setup.kit, driver, case, None, length_mm, self.setup.corner.name)
        ltra, dense = peer_networks(self.target(None), length_mm * 1e-3, self.setup.f_top, "NAME")
        return [Bench(point, "ltra", _named(ltra)), Bench(point, "rlc_dense", _named(dense))]


def prepare(kit: str, case: str, resistivities, jobs: int | None = None, corner: corners.Corner | None = None) -> Study:
    setup = kit_setup(kit, jobs=jobs, corner=corner)
    targets, orders = {}, {}
    for resistivity in resistivities:
        targets[resistivity] = build_targets(setup.stack, case, resistivity)
        orders[resistivity] = ladder.choose_orders(targets[resistivity], setup.f_top).orders
    return Study(setup, targets, orders)


def _title(bench: Bench) -> str:
    point = bench.point
    where = "free" if point.resistivity is None else f"{point.resistivity:g}ohmcm"
    at = corners.tag(point.kit, point.corner, "-")
    return f"{point.kit}{at}-{point.driver}-{point.case}-{where}-{point.length_mm:g}mm-{bench.model}"


def own_decks(study: Study, benches: list[Bench], largest_step: float | None = None) -> list[DeckPlan]:
    return [plan_deck(study.setup, [bench], _title(bench), largest_step) for bench in benches]


# ngspice's LTRA line convolves with an RLC kernel that carries exp(-R t / 2L). Once R t / 2L passes
# ln(DBL_MAX) = 709.78 the kernel leaves the range of a double, and the run stops with "Timestep too
# small" whatever its step, options or edges (sky130A narrow: at 21.457 ns). A peer deck that would
# run past a share of that time runs in two parts instead, each from t = 0.
LTRA_EXPONENT_LIMIT = math.log(sys.float_info.max)
LTRA_SPAN_SHARE = 0.9


def ltra_span(target: Targets) -> float:
    """Simulated time after which the LTRA line's kernel leaves the range of a double."""
    return LTRA_EXPONENT_LIMIT * 2 * target.l_0 / target.r_dc


def peer_decks(study: Study, benches: list[Bench]) -> list[DeckPlan]:
    """A deck for each of the peer's two lines, or two decks each where one would outlast the LTRA line."""
    limit = LTRA_SPAN_SHARE * ltra_span(study.target(None))
    plans = []
    for bench in benches:
        whole = plan_deck(study.setup, [bench], _title(bench))
        plans += [whole] if whole.stimulus.stop <= limit else split_decks(study, bench, whole.stimulus.edges, limit)
    return plans


def split_decks(study: Study, bench: Bench, edges, limit: float) -> list[DeckPlan]:
    """The bench in two decks, split before the falling edge that leaves the longer part shortest."""
    options = []
    for first, edge in enumerate(edges):
        if first == 0 or edge.clock != "fall":
            continue
        decks = [plan_deck(study.setup, [bench], f"{_title(bench)}-part{number}", sequence=sequence, part=number)
                 for number, sequence in enumerate(testbench.parts(edges, first), start=1)]
        options.append((max(deck.stimulus.stop for deck in decks), first, decks))
    if not options:
        raise SpanError(f"{bench.model} at {bench.point.label()}: no falling edge to split its deck at")
    stop, _, decks = min(options, key=lambda option: option[:2])
    # No part can be shorter: each part after the first opens with a loading rising edge, which needs a
    # falling edge and a rising one behind it to measure a rising clock-to-Q, so more parts would not help.
    if stop > limit:
        raise SpanError(f"{bench.model} at {bench.point.label()}: in two parts its deck still runs "
                        f"{stop * 1e9:.3f} ns, past {limit * 1e9:.3f} ns")
    return decks


@dataclass
class SampleResult:
    """Everything one kit's run of a sample at one corner gave: keys of references and twins are (driver, case,
    resistivity, length), of peers (driver, case, length)."""

    kit: str
    studies: dict[str, Study]  # by case
    groups: list[Group]
    references: dict[tuple, testbench.BenchResult]
    twins: dict[tuple, testbench.BenchResult]
    peers: dict[tuple, tuple[testbench.BenchResult, testbench.BenchResult]]
    failures: list[str]
    runs: list[tuple[Bench, testbench.BenchResult, float]] = field(default_factory=list)  # every bench, its CPU-s
    peer_gaps: dict[tuple, str] = field(default_factory=dict)  # peers not run, and why
    corner: str = corners.TYPICAL


def _variant_decks(study: Study, benches: list[Bench]) -> list[DeckPlan]:
    """A deck for each bench; equal networks at a point run once."""
    return own_decks(study, list({(bench.point, bench.network.name): bench for bench in benches}.values()))


# A bench's transistors cost about as much as 400 (sky130A) to 900 (ihp-sg13g2) unknowns of its line
# (fit over the decks of the CI sample at the kits' largest steps, 2026-12-21).
UNKNOWNS_PER_BENCH = 500


def deck_cost(plan: DeckPlan) -> float:
    """Relative CPU time of a deck: its window times its benches, each weighted by its line's unknowns."""
    return plan.stimulus.stop * sum(1 + bench.network.unknowns / UNKNOWNS_PER_BENCH for bench in plan.benches)


def deck_order(plans: list[DeckPlan]) -> list[DeckPlan]:
    """Costliest decks first (the twins), so that no core ends a round on one of them alone."""
    return sorted(plans, key=lambda plan: -deck_cost(plan))


def _run(plans: list[DeckPlan], jobs, costs: dict | None = None, progress=None) -> dict[tuple, testbench.BenchResult]:
    """Result of each bench; a bench run in parts gets the figures of all its parts. Each bench's share of
    its decks' ngspice CPU-s goes into costs, where given."""
    found: dict[tuple, list[Outcome]] = {}
    for outcome in run_decks(deck_order(plans), jobs=jobs, progress=progress):
        key = (outcome.bench.point, outcome.bench.network.name)
        found.setdefault(key, []).append(outcome)
        if costs is not None:
            costs[key] = costs.get(key, 0.0) + outcome.seconds
    results = {}
    for key, outcomes in found.items():
        outcomes.sort(key=lambda outcome: outcome.part)
        if len(outcomes) > 1 and [outcome.part for outcome in outcomes] != list(range(1, len(outcomes) + 1)):
            raise StudyError(f"bench {key[1]} at {key[0].label()} ran in more than one deck")
        results[key] = outcomes[0].result if len(outcomes) == 1 else testbench.merged([o.result for o in outcomes])
    return results


def deck_shares(benches: list[Bench], costs: dict) -> list[float]:
    """CPU-s of each bench, where variants of one network at a point ran in one deck: that deck counts
    once, under the first of them."""
    seen, out = set(), []
    for bench in benches:
        key = (bench.point, bench.network.name)
        out.append(0.0 if key in seen else costs.get(key, 0.0))
        seen.add(key)
    return out


class _KitRun:
    """One kit's benches of a sample at one corner, built in two stages so that the unseen lengths play no
    part in the selection."""

    def __init__(self, kit: str, sample: Sample, jobs: int | None, corner: corners.Corner):
        self.kit, self.sample, self.corner = kit, sample, corner
        self.drivers = sample.drivers_of(kit)
        self.studies = {case: prepare(kit, case, sample.resistivities, jobs=jobs, corner=corner)
                        for case in sample.cases}
        self.benches: dict[tuple, Bench] = {}  # case, driver, model, resistivity or None, length
        self.references: dict[tuple, Bench] = {}  # driver, case, resistivity, length
        self.twins: dict[tuple, Bench] = {}
        self.peers: dict[tuple, list[Bench]] = {}  # driver, case, length
        self.peer_gaps: dict[tuple, str] = {}  # a peer that cannot run within the LTRA span, and why
        self.groups: list[Group] = []

    def variant_benches(self, case: str, driver: str, names, length: float, resistivities) -> list[Bench]:
        out = []
        for name in names:
            item = variant(name)
            for resistivity in (resistivities if item.substrate else (None,)):
                key = (case, driver, name, resistivity, length)
                if key not in self.benches:
                    self.benches[key] = self.studies[case].variant_bench(item, driver, case, resistivity, length)
                out.append(self.benches[key])
        return out

    def reference(self, driver: str, case: str, resistivity: float, length: float) -> Bench:
        key = (driver, case, resistivity, length)
        if key not in self.references:
            self.references[key] = self.studies[case].reference_bench(driver, case, resistivity, length)
        return self.references[key]

    def bench(self, case: str, driver: str, name: str, resistivity: float, length: float) -> Bench:
        return self.benches[(case, driver, name, resistivity if variant(name).substrate else None, length)]

    def ratio(self, result_of, group: Group, name: str, length: float) -> tuple[float, str]:
        """A model's worst ratio against the reference of its group at one length."""
        bench = self.bench(group.case, group.driver, name, group.resistivity, length)
        reference = self.references[(group.driver, group.case, group.resistivity, length)]
        return worst_ratio(result_of(bench), result_of(reference))

    def training_plans(self) -> list[DeckPlan]:
        """Every variant, reference and peer at the training lengths, and the convergence twins of every
        driver of the kit at the longest training length of each class."""
        plans = []
        extra = [EXTRACTOR_PI.name] if self.sample.extractor else []
        for case, study in self.studies.items():
            for length_class in self.sample.length_classes:
                training, _ = CLASSES[length_class]
                for driver in self.drivers:
                    for length in training:
                        names = [item.name for item in PLAN] + extra
                        plans += _variant_decks(study, self.variant_benches(case, driver, names, length,
                                                                             self.sample.resistivities))
                        for resistivity in self.sample.resistivities:
                            self.reference(driver, case, resistivity, length)
                        key = (driver, case, length)
                        if key not in self.peers and key not in self.peer_gaps:
                            benches = study.peer_benches(driver, case, length)
                            try:
                                plans += peer_decks(study, benches)
                                self.peers[key] = benches
                            except SpanError as error:
                                self.peer_gaps[key] = str(error)
                longest = max(training)
                for other in cells.roles(self.kit).drivers:
                    for resistivity in self.sample.resistivities:
                        self.twins[(other, case, resistivity, longest)] = study.reference_bench(
                            other, case, resistivity, longest, twin=True)
                        self.reference(other, case, resistivity, longest)
        references = [self.references[key] for key in self.references]
        return plans + [plan for case, study in self.studies.items()
                        for plan in own_decks(study, [bench for bench in references + list(self.twins.values())
                                                      if bench.point.case == case])]

    def read_training(self, result_of) -> None:
        for case in self.studies:
            for driver in self.drivers:
                for length_class in self.sample.length_classes:
                    training, _ = CLASSES[length_class]
                    for resistivity in self.sample.resistivities:
                        group = Group(self.kit, driver, case, resistivity, length_class, self.corner.name)
                        for item in PLAN:
                            for length in training:
                                bench = self.bench(case, driver, item.name, resistivity, length)
                                group.ratios.setdefault(item.name, {})[length] = self.ratio(result_of, group,
                                                                                            item.name, length)
                                group.costs[item.name] = max(group.costs.get(item.name, 0), bench.network.elements)
                        if self.sample.extractor:
                            for length in training:
                                group.extractor[length] = self.ratio(result_of, group, EXTRACTOR_PI.name, length)
                        self.groups.append(group)

    def unseen_plans(self) -> list[DeckPlan]:
        """At the unseen lengths, the references and only the models that each group judges there."""
        plans = []
        for group in self.groups:
            study = self.studies[group.case]
            names = list(dict.fromkeys(name for name in (group.named, ALWAYS_JUDGED) if name))
            if self.sample.extractor:
                names.append(EXTRACTOR_PI.name)
            for length in CLASSES[group.length_class][1]:
                plans += _variant_decks(study, self.variant_benches(group.case, group.driver, names, length,
                                                                     (group.resistivity,)))
                plans += own_decks(study, [self.reference(group.driver, group.case, group.resistivity, length)])
        return plans

    def read_unseen(self, result_of) -> None:
        for group in self.groups:
            unseen = CLASSES[group.length_class][1]
            for name in dict.fromkeys(name for name in (group.named, ALWAYS_JUDGED) if name):
                for length in unseen:
                    group.ratios[name][length] = self.ratio(result_of, group, name, length)
                group.judged[name] = worst_over(group.ratios[name], unseen)
            if self.sample.extractor:
                for length in unseen:
                    group.extractor[length] = self.ratio(result_of, group, EXTRACTOR_PI.name, length)

    def result(self, result_of, costs: dict) -> SampleResult:
        everything = list(self.benches.values()) + list(self.references.values()) + list(self.twins.values())
        everything += [bench for pair in self.peers.values() for bench in pair]
        failures, runs = [], []
        for bench, seconds in zip(everything, deck_shares(everything, costs)):
            result = result_of(bench)
            runs.append((bench, result, seconds))
            if result.failed:
                failures.append(f"{bench.model} at {bench.point.label()}: " +
                                "; ".join(f"{key}: {value}" for key, value in sorted(result.failures.items())))
        return SampleResult(self.kit, self.studies, self.groups,
                            {key: result_of(bench) for key, bench in self.references.items()},
                            {key: result_of(bench) for key, bench in self.twins.items()},
                            {key: (result_of(pair[0]), result_of(pair[1])) for key, pair in self.peers.items()},
                            sorted(set(failures)), runs, dict(self.peer_gaps), self.corner.name)


def run_study(kit_names, sample: Sample = CI_SAMPLE, jobs: int | None = None,
              progress=None) -> dict[tuple[str, str], SampleResult]:
    """The sample on each kit at each of its corners, keyed by kit and corner name, the decks of every kit
    and corner in one pool: first every variant, reference and peer at the training lengths with the twins,
    then, once each group has named its model over the corners, the unseen lengths at every corner."""
    runs = [_KitRun(kit, sample, jobs, corner) for kit in kit_names for corner in corners.CORNERS
            if corner.kit == kit]
    costs: dict[tuple, float] = {}
    results = _run([plan for run in runs for plan in run.training_plans()], jobs, costs,
                   None if progress is None else lambda state: progress("training lengths", state))

    def result_of(bench: Bench) -> testbench.BenchResult:
        return results[(bench.point, bench.network.name)]

    for run in runs:
        run.read_training(result_of)
    same = same_groups(group for run in runs for group in run.groups)
    for groups in same.values():
        name_over_corners(groups)
    plans = [plan for run in runs for plan in run.unseen_plans()]
    results.update(_run(list({plan.deck.text: plan for plan in plans}.values()), jobs, costs,
                        None if progress is None else lambda state: progress("unseen lengths", state)))
    out = {}
    for run in runs:
        run.read_unseen(result_of)
        out[(run.kit, run.corner.name)] = run.result(result_of, costs)
    for groups in same.values():
        leave_out_misses(groups)
    return out


class ProgressPrinter:
    """Prints the pool's state to a stream at each twentieth of a stage's decks and at its last."""

    def __init__(self, stream=None, steps: int = 20):
        self.stream, self.steps, self.shown = stream, steps, {}

    def __call__(self, stage: str, state: spice.Progress) -> None:
        step = state.done * self.steps // max(state.total, 1)
        key = (stage, state.total)
        if state.done == state.total or step > self.shown.get(key, -1):
            self.shown[key] = step
            print(f"study, {stage}: {state.line()}", file=self.stream or sys.stderr, flush=True)


def run_sample(kit: str, sample: Sample = CI_SAMPLE, jobs: int | None = None) -> dict[str, SampleResult]:
    """The CI sample of one kit, or any other sample, at every corner of the kit, by corner name."""
    return {corner: result for (_, corner), result in run_study((kit,), sample, jobs).items()}


def step_change(study: Study, benches: list[Bench], jobs: int | None = None) -> tuple[float, str]:
    """Largest change of any figure, the driver-pin slew included, from a run at the reference step of 1 ps
    to one at each bench's own step."""
    results = [_run(own_decks(study, benches, step), jobs) for step in (testbench.REFERENCE_STEP_S, None)]
    pairs = []
    for bench in benches:
        key = (bench.point, bench.network.name)
        pairs.append((f"{bench.model} at {bench.point.label()}", results[1][key], results[0][key]))
    return largest_ratio(pairs, CONVERGED_SHARE, CONVERGED_FLOOR_S, every=True)


def reference_change(result: SampleResult, lengths=None, case: str | None = None) -> tuple[float, str]:
    """Largest change from the reference to its twin, over the twins at the given lengths and case (all by
    default)."""
    pairs = [(f"{driver} {where} {resistivity:g} ohm cm {length:g} mm", twin,
              result.references[(driver, where, resistivity, length)])
             for (driver, where, resistivity, length), twin in sorted(result.twins.items())
             if (lengths is None or length in lengths) and case in (None, where)]
    return largest_ratio(pairs, CONVERGED_SHARE, CONVERGED_FLOOR_S)


def peer_difference(result: SampleResult, lengths=None, case: str | None = None) -> tuple[float, str]:
    """Largest difference of the LTRA line from its dense constant-RLC twin, over the given lengths and case."""
    pairs = [(f"{driver} {where} {length:g} mm", ltra, dense)
             for (driver, where, length), (ltra, dense) in sorted(result.peers.items())
             if (lengths is None or length in lengths) and case in (None, where)]
    return largest_ratio(pairs, PEER_SHARE, PEER_FLOOR_S)


def timing_figures(result: SampleResult) -> tuple[dict[str, float], list[str], list[str]]:
    """The three timing figures, the comment lines that explain them, and the figures that could not be computed."""
    comments, figures, missing = [], {}, []
    for case, prepared in result.studies.items():
        setup = prepared.setup
        comments.append(f"timing on {setup.corner.label} {case}: fT {setup.f_top / 1e9:.2f} GHz, load CLK pin "
                        f"{setup.c_pin * 1e15:.3f} fF (charge over swing), proof orders (Z, Y) {prepared.proof_orders}")
    for group in result.groups:
        if group.named:
            named = f"named {group.named} ({group.costs[group.named]} elements) over every corner"
        else:
            name, ratio = group.best_training
            named = f"no variant passes the training lengths at every corner, the best is {name} at {ratio:.3f}"
        judged = ", ".join(f"{name} {ratio:.3f}" for name, ratio in group.judged.items())
        left_out = f"; left out of the answer, as {group.left_out}" if group.left_out else ""
        comments.append(f"group {group.label()}: {named}; worst unseen ratio {judged}{left_out}")
    for failure in result.failures:
        comments.append(f"failed: {failure}")

    for name, compute in (("unseen_err_ratio", lambda: (unseen_ratio(result.groups), "")),
                          ("reference_change_ratio", lambda: reference_change(result)),
                          ("peer_err_ratio", lambda: peer_difference(result))):
        try:
            figures[name], where = compute()
        except StudyError as error:
            missing.append(f"{name}: {error}")
            continue
        if where:
            comments.append(f"{name} largest at {where}")
    return figures, comments, missing


# fixed pi points

PI_POINTS = Path(__file__).parent / "pi_points.csv"
PI_SEARCH_LENGTHS_MM = (1.0, 1.5, 2.0, 2.5, 3.0)
# The sta bench's long point: only the Elmore pi is timed there, where its wire delay passes 40 ps on
# every edge and transition, so that 5% of it and not the 2 ps floor bounds OpenSTA's wire delay.
PI_LONG_POINTS = Path(__file__).parent / "pi_long_points.csv"
LONG_MODEL = "elmore_pi"
LONG_WIRE_S = 40e-12
LONG_STEP_MM = 0.25


@dataclass(frozen=True)
class PiPoint:
    kit: str
    driver: str
    case: str
    resistivity: float
    length_mm: float


def _read_points(kit: str, path: Path, what: str, extra=()) -> list[tuple[PiPoint, dict]]:
    """The rows of a points list for one kit, each as its point and its fields by column name."""
    if not path.is_file():
        raise StudyError(f"{path}: the list of {what} is missing")
    points = []
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise StudyError(f"{path}: no header line")
    header = [word.strip() for word in lines[0][1].split(",")]
    needed = ("kit", "driver", "case", "resistivity_ohm_cm", "length_mm") + tuple(extra)
    missing = [name for name in needed if name not in header]
    if missing:
        raise StudyError(f"{path}:{lines[0][0]}: header lacks {', '.join(missing)}")
    for number, line in lines[1:]:
        fields = [word.strip() for word in line.split(",")]
        if len(fields) != len(header):
            raise StudyError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}: {line}")
        row = dict(zip(header, fields))
        try:
            point = PiPoint(row["kit"], row["driver"], row["case"], float(row["resistivity_ohm_cm"]), float(row["length_mm"]))
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled row: {line}") from None
        if point.kit == kit:
            points.append((point, row))
    if not points:
        raise StudyError(f"{path}: no {what[:-1]} for {kit}")
    return points


def read_pi_points(kit: str, path=None) -> list[PiPoint]:
    return [point for point, _ in _read_points(kit, Path(path or PI_POINTS), "pi points")]


def read_long_points(kit: str, path=None) -> list[tuple[PiPoint, str]]:
    """Each long point of the kit with the delay calculator that the sta bench times it under."""
    return [(point, row["calculator"]) for point, row in
            _read_points(kit, Path(path or PI_LONG_POINTS), "long points", ("calculator",))]


def _swapped(study: Study, point: PiPoint) -> Bench:
    """The moment-matched pi with its near and far capacitances swapped, for the search only."""
    setup, target = study.setup, study.target(None)
    length_m = point.length_mm * 1e-3
    pi = reduce.moment_matched_pi(target.r_dc * length_m, target.c_0 * length_m, setup.c_pin)
    swapped = reduce.Pi(pi.c_far, pi.resistance, pi.c_near, "swapped")
    network = _network("NAME", reduce.pi_subcircuit("NAME", swapped), None, 1)
    return Bench(Point(setup.kit, point.driver, point.case, None, point.length_mm, setup.corner.name), "swapped_pi",
                 _named(network))


def pi_benches(study: Study, point: PiPoint) -> tuple[list[Bench], Bench]:
    pis = [study.variant_bench(variant(name), point.driver, point.case, None, point.length_mm) for name in PI_MODELS]
    return pis, study.reference_bench(point.driver, point.case, point.resistivity, point.length_mm)


def pi_search(kit: str, case: str = "narrow", jobs: int | None = None) -> list[dict]:
    """Both pi models, the swapped moment-matched pi and the reference over the search lengths."""
    study = prepare(kit, case, (1.0, 13.5), jobs=jobs)
    rows, plans, wanted = [], [], {}
    for driver in cells.roles(kit).drivers:
        for length in PI_SEARCH_LENGTHS_MM:
            for resistivity in (1.0, 13.5):
                point = PiPoint(kit, driver, case, resistivity, length)
                pis, reference = pi_benches(study, point)
                swapped = _swapped(study, point)
                wanted[(driver, resistivity, length)] = (pis, swapped, reference)
                plans += own_decks(study, pis + [swapped, reference])
    results = _run(list({plan.deck.text: plan for plan in plans}.values()), jobs)
    for (driver, resistivity, length), (pis, swapped, reference) in wanted.items():
        base = results[(reference.point, reference.network.name)]
        ratios = [worst_ratio(results[(bench.point, bench.network.name)], base)[0] for bench in pis + [swapped]]
        rows.append({"kit": kit, "driver": driver, "case": case, "resistivity_ohm_cm": resistivity, "length_mm": length,
                     "elmore_ratio": ratios[0], "moment_matched_ratio": ratios[1], "swapped_ratio": ratios[2]})
    return rows


def _elmore_rows(kit: str, base: PiPoint, lengths, jobs) -> list[dict]:
    study = prepare(kit, base.case, (base.resistivity,), jobs=jobs)
    wanted, plans = {}, []
    for length in lengths:
        point = PiPoint(kit, base.driver, base.case, base.resistivity, length)
        pi = study.variant_bench(variant(LONG_MODEL), point.driver, point.case, None, length)
        reference = study.reference_bench(point.driver, point.case, point.resistivity, length)
        wanted[length] = (pi, reference)
        plans += own_decks(study, [pi, reference])
    results = _run(list({plan.deck.text: plan for plan in plans}.values()), jobs)
    rows = []
    for length, (pi, reference) in wanted.items():
        model, base_result = results[(pi.point, pi.network.name)], results[(reference.point, reference.network.name)]
        ratio, figure = worst_ratio(model, base_result)
        wires = [value for name, value in model.figures.items() if name.startswith("wire_delay_")]
        if model.failed or not wires:
            raise StudyError(f"{LONG_MODEL} at {pi.point.label()} gave no wire delay: {_reasons(model.failures)}")
        rows.append({"kit": kit, "driver": base.driver, "case": base.case, "resistivity_ohm_cm": base.resistivity,
                     "length_mm": length, "wire_ps": min(wires) * 1e12, "ratio": ratio, "figure": figure})
    return rows


def long_passes(row: dict) -> bool:
    return row["wire_ps"] * 1e-12 > LONG_WIRE_S and row["ratio"] <= 1.0


def long_search(kit: str, jobs: int | None = None) -> tuple[list[dict], dict | None]:
    """The Elmore pi against the reference over the long class at the kit's first fixed pi point's driver,
    case and resistivity, then in steps of LONG_STEP_MM between the class's last length that misses and
    its first that passes. Every row, and the shortest that passes (None if none does)."""
    base = read_pi_points(kit)[0]
    training, unseen = CLASSES["long"]
    lengths = sorted(training + unseen)
    rows = _elmore_rows(kit, base, lengths, jobs)
    first = next((index for index, row in enumerate(rows) if long_passes(row)), None)
    if first is None:
        return rows, None
    if first > 0:
        low, high = lengths[first - 1], lengths[first]
        steps = int(round((high - low) / LONG_STEP_MM))
        between = [round(low + index * LONG_STEP_MM, 6) for index in range(1, steps)]
        rows = sorted(rows + _elmore_rows(kit, base, between, jobs), key=lambda row: row["length_mm"])
    return rows, next(row for row in rows if long_passes(row))


@dataclass
class PiRuns:
    """Both pi models and the reference at each fixed point of a kit, with the results of their runs."""

    study: Study
    points: list[tuple[PiPoint, list[Bench], Bench]]  # point, its two pis, its reference
    results: dict[tuple, testbench.BenchResult]

    def result(self, bench: Bench) -> testbench.BenchResult:
        return self.results[(bench.point, bench.network.name)]

    def ratios(self) -> list[tuple[PiPoint, Bench, float, str]]:
        """Each pi's worst ratio against its reference, with the figure it came from."""
        return [(point, bench, *worst_ratio(self.result(bench), self.result(reference)))
                for point, pis, reference in self.points for bench in pis]


def pi_runs(kit: str, jobs: int | None = None, path=None, long_points=(),
            corner: corners.Corner | None = None) -> PiRuns:
    """Both pis and the reference at each fixed point of the kit, and the Elmore pi and the reference at
    each long point given, at the corner (the kit's typical one by default)."""
    points = read_pi_points(kit, path)
    long_points = list(long_points)
    cases = {point.case for point in points + long_points}
    if len(cases) != 1:
        raise StudyError(f"pi points of {kit} span several cases: {sorted(cases)}")
    study = prepare(kit, cases.pop(), tuple(sorted({point.resistivity for point in points + long_points})), jobs=jobs,
                    corner=corner)
    plans, wanted = [], []
    for point in points:
        pis, reference = pi_benches(study, point)
        wanted.append((point, pis, reference))
        plans += own_decks(study, pis + [reference])
    for point in long_points:
        pis = [study.variant_bench(variant(LONG_MODEL), point.driver, point.case, None, point.length_mm)]
        reference = study.reference_bench(point.driver, point.case, point.resistivity, point.length_mm)
        wanted.append((point, pis, reference))
        plans += own_decks(study, pis + [reference])
    return PiRuns(study, wanted, _run(list({plan.deck.text: plan for plan in plans}.values()), jobs))


def pi_delay(kit: str, jobs: int | None = None, path=None,
             corner: corners.Corner | None = None) -> tuple[float, list[str]]:
    """Worst ratio of both pi models against the reference at the kit's fixed points."""
    worst, comments = -1.0, []
    for point, bench, ratio, figure in pi_runs(kit, jobs, path, corner=corner).ratios():
        comments.append(f"{bench.model} at {point.driver} {point.case} {point.resistivity:g} ohm cm "
                        f"{point.length_mm:g} mm: {ratio:.3f} ({figure})")
        worst = max(worst, ratio)
    return worst, comments


# points at the slow and fast corners

CORNER_POINTS = Path(__file__).parent / "corner_points.csv"


@dataclass(frozen=True)
class CornerPoint:
    point: PiPoint
    corner: str
    model: str


def read_corner_points(kit: str, path=None) -> list[CornerPoint]:
    """Each corner point of the kit with the model judged there, which must be a variant of the plan."""
    path = Path(path or CORNER_POINTS)
    out = []
    for point, row in _read_points(kit, path, "corner points", ("corner", "model")):
        try:
            corner = corners.corner(kit, row["corner"]).name
        except kits.KitError as error:
            raise StudyError(f"{path}: {error}") from None
        if row["model"] not in PLAN_ORDER:
            raise StudyError(f"{path}: {row['model']!r} is no variant of the plan")
        out.append(CornerPoint(point, corner, row["model"]))
    return out


def corner_points(kit: str, corner: corners.Corner, jobs: int | None = None, path=None) -> tuple[float, list[str]]:
    """Worst ratio of each corner point's model against the reference at the given corner."""
    chosen = [item for item in read_corner_points(kit, path) if item.corner == corner.name]
    if not chosen:
        raise StudyError(f"no corner point of {kit} at {corner.name}")
    studies, wanted, plans = {}, [], []
    for case in sorted({item.point.case for item in chosen}):
        resistivities = tuple(sorted({item.point.resistivity for item in chosen if item.point.case == case}))
        studies[case] = prepare(kit, case, resistivities, jobs=jobs, corner=corner)
    for item in chosen:
        point, prepared = item.point, studies[item.point.case]
        model = prepared.variant_bench(variant(item.model), point.driver, point.case, point.resistivity,
                                       point.length_mm)
        reference = prepared.reference_bench(point.driver, point.case, point.resistivity, point.length_mm)
        wanted.append((item, model, reference))
        plans += own_decks(prepared, [model, reference])
    results = _run(list({plan.deck.text: plan for plan in plans}.values()), jobs)
    worst, comments = -1.0, []
    for item, model, reference in wanted:
        ratio, figure = worst_ratio(results[(model.point, model.network.name)],
                                    results[(reference.point, reference.network.name)])
        comments.append(f"{item.model} at {reference.point.label()}: {ratio:.3f} ({figure})")
        worst = max(worst, ratio)
    return worst, comments


def corner_point_check(results: dict[tuple[str, str], SampleResult], path=None) -> list[str]:
    """Each corner point must judge the model that the whole study names for its group."""
    problems = []
    for kit in sorted({kit for kit, _ in results}):
        groups = [group for (name, _), result in results.items() if name == kit for group in result.groups]
        for item in read_corner_points(kit, path):
            point = item.point
            found = {group.named for group in groups
                     if group.key() == (kit, point.driver, point.case, point.resistivity, length_class(point.length_mm))}
            where = f"the corner point {point.driver} {point.case} {point.resistivity:g} ohm cm {point.length_mm:g} mm"
            if len(found) != 1:
                problems.append(f"{where} of {kit} has {len(found)} names in the study")
            elif found != {item.model}:
                problems.append(f"{where} of {kit} at {item.corner} judges {item.model}, but its group names "
                                f"{found.pop() or 'no model'}")
    return problems

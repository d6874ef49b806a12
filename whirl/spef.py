"""SPEF (IEEE 1481) of a reduced pi, and a reader for the files we write."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from .reduce import Pi

UNIT_LINES = ("*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY")
PF = 1e-12
# the units IEEE 1481 allows for each key, as factors to SI
SCALES = {
    "T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
UNITS = tuple(SCALES)
SECTIONS = ("*CONN", "*CAP", "*RES")


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Route:
    """The net of one bench: driver output pin to load pin, each as instance:pin."""

    design: str
    net: str
    driver: str
    load: str


def _number(value: float) -> str:
    return f"{value:.9g}"


@dataclass(frozen=True)
class Ladder:
    """An RC net: a capacitance to ground on each node, from the driver pin to the load pin in order,
    and a resistance from each node to the next."""

    caps: tuple[float, ...]  # F
    resistors: tuple[float, ...]  # ohm

    def __post_init__(self):
        if len(self.caps) < 2 or len(self.resistors) != len(self.caps) - 1:
            raise SpefError(f"a ladder needs one resistor fewer than its nodes, at least two, got "
                            f"{len(self.caps)} nodes and {len(self.resistors)} resistors")

    @property
    def total(self) -> float:
        return sum(self.caps)


def pi_ladder(pi: Pi) -> Ladder:
    return Ladder((pi.c_near, pi.c_far), (pi.resistance,))


def node_names(route: Route, count: int) -> list[str]:
    """The driver pin, the net's own nodes (net:1, net:2 and on) and the load pin."""
    return [route.driver] + [f"{route.net}:{index}" for index in range(1, count - 1)] + [route.load]


def net_text(route: Route, ladder: Ladder, comment: str) -> str:
    """The ladder as one *D_NET. The load pin's own capacitance stays out (PIN_CAP NONE), as OpenSTA
    takes it from the Liberty."""
    if not all(value >= 0 for value in ladder.caps) or not all(value > 0 for value in ladder.resistors):
        raise SpefError(f"net {route.net} has capacitances {ladder.caps!r} F and resistors {ladder.resistors!r} ohm")
    nodes = node_names(route, len(ladder.caps))
    caps = [value / PF for value in ladder.caps]
    lines = [f"// {line}" for line in comment.splitlines()]
    lines += [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{route.design}"',
        '*DATE ""',
        '*VENDOR ""',
        '*PROGRAM "whirl"',
        '*VERSION "0.1.0"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        *UNIT_LINES,
        "",
        f"*D_NET {route.net} {_number(sum(caps))}",
        "*CONN",
        f"*I {route.driver} O",
        f"*I {route.load} I",
        "*CAP",
        *(f"{index} {node} {_number(value)}" for index, (node, value) in enumerate(zip(nodes, caps), start=1)),
        "*RES",
        *(f"{index} {nodes[index - 1]} {nodes[index]} {_number(value)}"
          for index, value in enumerate(ladder.resistors, start=1)),
        "*END",
    ]
    return "\n".join(lines) + "\n"


def pi_text(route: Route, pi: Pi, comment: str) -> str:
    """The pi as one *D_NET: its near capacitance on the driver pin, the far one on the load pin."""
    return net_text(route, pi_ladder(pi), comment)


SUBCIRCUIT_PORTS = ("in", "out", "ref")


def ladder_of(subcircuit: str) -> Ladder:
    """The RC ladder of a line model's subcircuit, from port in to port out with every capacitor to ref.

    A model with an inductor, a silicon lump or a branch is refused, as a SPEF net for OpenSTA carries
    none of them.
    """
    lines = [line.split() for line in subcircuit.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0][0].lower() != ".subckt" or tuple(lines[0][2:]) != SUBCIRCUIT_PORTS or \
            lines[-1][0].lower() != ".ends":
        raise SpefError(f"not a line subcircuit with ports {' '.join(SUBCIRCUIT_PORTS)}: {subcircuit[:80]!r}")
    caps, resistors = {}, {}
    for words in lines[1:-1]:
        kind = words[0][0].lower()
        if len(words) != 4 or kind not in "rc":
            raise SpefError(f"{' '.join(words)}: only resistors and capacitors go into a SPEF net")
        _, first, second, value = words
        number = _value(value, words[0])
        if kind == "c":
            if second != "ref" or first == "ref":
                raise SpefError(f"{' '.join(words)}: a capacitor must go from a node to ref")
            caps[first] = caps.get(first, 0.0) + number
        else:
            if "ref" in (first, second):
                raise SpefError(f"{' '.join(words)}: a resistor to ref is a conductance, which a SPEF net cannot carry")
            resistors.setdefault(first, []).append((second, number))
            resistors.setdefault(second, []).append((first, number))

    # walk the chain from in to out
    order, values, previous, node = ["in"], [], None, "in"
    while node != "out":
        onward = [(other, value) for other, value in resistors.get(node, []) if other != previous]
        if len(onward) != 1:
            raise SpefError(f"node {node} has {len(onward)} resistors onward, so the model is no chain from in to out")
        previous, (node, value) = node, onward[0]
        if node in order:
            raise SpefError(f"node {node} closes a loop")
        order.append(node)
        values.append(value)
    stray = set(caps) - set(order)
    if stray or len(resistors) != len(order):
        raise SpefError(f"nodes {sorted(stray | (set(resistors) - set(order)))} lie off the chain from in to out")
    return Ladder(tuple(caps.get(node, 0.0) for node in order), tuple(values))


def problems(text: str, route: Route, ladder: Ladder) -> list[str]:
    """What the file holds that differs from the ladder: its net and sections, its total, and each node
    and resistor in order from the driver pin to the load pin."""
    try:
        parsed = read(text)
    except SpefError as error:
        return [str(error)]
    if list(parsed.nets) != [route.net]:
        return [f"nets {list(parsed.nets)}, expected [{route.net!r}]"]
    net = parsed.nets[route.net]
    found = [f"no {section}" for section in SECTIONS if section not in net.sections]
    if not math.isclose(net.total_f, ladder.total, rel_tol=1e-6):
        found.append(f"total {net.total_f!r} F against the model's {ladder.total!r} F")
    if not math.isclose(sum(value for _, value in net.caps), net.total_f, rel_tol=1e-6):
        found.append(f"capacitances add up to {sum(value for _, value in net.caps)!r} F, not the total {net.total_f!r} F")
    if sorted(net.pins) != sorted([(route.driver, "O"), (route.load, "I")]):
        found.append(f"pins {net.pins}")
    nodes = node_names(route, len(ladder.caps))
    if [node for node, _ in net.caps] != nodes:
        found.append(f"capacitance nodes {[node for node, _ in net.caps]} against {nodes}")
    else:
        for node, (_, value), wanted in zip(nodes, net.caps, ladder.caps):
            if not math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-24):
                found.append(f"node {node} has {value!r} F against {wanted!r} F")
    chain = list(zip(nodes, nodes[1:]))
    if [(first, second) for first, second, _ in net.resistors] != chain:
        found.append(f"resistors {[(first, second) for first, second, _ in net.resistors]} against the chain {chain}")
    else:
        for (first, second, value), wanted in zip(net.resistors, ladder.resistors):
            if not math.isclose(value, wanted, rel_tol=1e-6):
                found.append(f"resistor {first} {second} has {value!r} ohm against {wanted!r} ohm")
    return found


# reading

@dataclass
class Net:
    name: str
    total_f: float
    pins: list[tuple[str, str]] = field(default_factory=list)  # name, direction
    caps: list[tuple[str, float]] = field(default_factory=list)  # node, farad
    resistors: list[tuple[str, str, float]] = field(default_factory=list)  # node, node, ohm
    sections: list[str] = field(default_factory=list)


@dataclass
class Spef:
    header: dict[str, str]
    scales: dict[str, float]  # T_UNIT and the like, as factors to SI
    nets: dict[str, Net]


HEADER_KEYS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _value(word: str, where: str) -> float:
    if not NUMBER.fullmatch(word):
        raise SpefError(f"{where}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise SpefError(f"{where}: {word!r} is not finite")
    return value


def read(text: str, name: str = "SPEF") -> Spef:
    """Header, units and every *D_NET of a file with lumped capacitances and resistors.

    Coupling capacitances, *NAME_MAP, *PORTS and anything else we do not write are refused.
    """
    header, scales, nets = {}, {}, {}
    net, section = None, None
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]
        if key in HEADER_KEYS:
            if net is not None or key in header:
                raise SpefError(f"{where}: {key} out of place")
            header[key] = line[len(key):].strip()
            if key.endswith("_UNIT"):
                allowed = SCALES[key[1:]]
                if len(words) != 3:
                    raise SpefError(f"{where}: cannot read the unit {line!r}")
                if words[2].upper() not in allowed:
                    raise SpefError(f"{where}: cannot read the unit {line!r}, as {key[1:]} takes "
                                    f"{' or '.join(allowed)}")
                multiplier = _value(words[1], where)
                if not multiplier > 0:
                    raise SpefError(f"{where}: the unit {line!r} must have a positive multiplier")
                scales[key[1:]] = multiplier * allowed[words[2].upper()]
            continue
        if key == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {words[1:2]} starts before *END of {net.name}")
            missing = [unit for unit in UNITS if unit not in scales]
            if missing:
                raise SpefError(f"{where}: *D_NET before the header gave {', '.join(missing)}")
            if len(words) != 3:
                raise SpefError(f"{where}: cannot read {line!r}")
            if words[1] in nets:
                raise SpefError(f"{where}: net {words[1]} is given twice")
            net = Net(words[1], _value(words[2], where) * scales["C_UNIT"])
            section = None
            continue
        if net is None:
            raise SpefError(f"{where}: cannot place {line!r} outside a *D_NET")
        if key == "*END":
            nets[net.name] = net
            net = None
            continue
        if key in SECTIONS:
            if key in net.sections or len(words) != 1:
                raise SpefError(f"{where}: section {key} of {net.name} given twice or with values")
            net.sections.append(key)
            section = key
            continue
        if section == "*CONN" and key in ("*I", "*P") and len(words) == 3 and words[2] in ("I", "O", "B"):
            net.pins.append((words[1], words[2]))
        elif section == "*CAP" and len(words) == 3:
            net.caps.append((words[1], _value(words[2], where) * scales["C_UNIT"]))
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((words[1], words[2], _value(words[3], where) * scales["R_UNIT"]))
        else:
            raise SpefError(f"{where}: cannot place {line!r} in section {section} of {net.name}")
    if net is not None:
        raise SpefError(f"{name}: *D_NET {net.name} has no *END")
    for key in ("*SPEF", "*DIVIDER", "*DELIMITER"):
        if key not in header:
            raise SpefError(f"{name}: the header has no {key}")
    return Spef(header, scales, nets)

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


def pi_text(route: Route, pi: Pi, comment: str) -> str:
    """The pi as one *D_NET: its near capacitance on the driver pin, the far one on the load pin.

    The load pin's own capacitance stays out (PIN_CAP NONE), as OpenSTA takes it from the Liberty.
    """
    if not (pi.c_near >= 0 and pi.c_far >= 0 and pi.resistance > 0):
        raise SpefError(f"pi of {route.net} has near {pi.c_near!r} F, far {pi.c_far!r} F and {pi.resistance!r} ohm")
    near, far = pi.c_near / PF, pi.c_far / PF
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
        f"*D_NET {route.net} {_number(near + far)}",
        "*CONN",
        f"*I {route.driver} O",
        f"*I {route.load} I",
        "*CAP",
        f"1 {route.driver} {_number(near)}",
        f"2 {route.load} {_number(far)}",
        "*RES",
        f"1 {route.driver} {route.load} {_number(pi.resistance)}",
        "*END",
    ]
    return "\n".join(lines) + "\n"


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

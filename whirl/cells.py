"""Kit cells at transistor level: ports, instance lines and pin capacitance."""

from __future__ import annotations

import functools
from dataclasses import dataclass

from . import devices, spice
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


def instance(kit: str, cell: str, name: str, pins: dict[str, str]) -> str:
    """Instance line of a kit cell with its supplies tied and every signal pin connected by name."""
    supplies = roles(kit).supplies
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


def pin_capacitance_deck(kit: str, cell: str, pin: str, tied: dict[str, str], temperature: float, vdd: float) -> spice.Deck:
    """Charge into a pin over a full rise and a full fall of an ideal ramp, other inputs tied as given."""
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
        models=devices.models_line(kit),
        netlist=netlist_line(kit),
        temperature=f"{temperature:g}",
        vdd=f"{vdd:g}",
        instance=instance(kit, cell, "cell", pins),
        ramp=f"0 0 {start:.6g} 0 {rise_end:.6g} {vdd:g} {fall_start:.6g} {vdd:g} {fall_end:.6g} 0",
        stop=f"{stop:.6g}",
        rise_from=f"{start - 0.5 * PIN_SETTLE_S:.6g}",
        rise_to=f"{rise_end + 0.5 * PIN_SETTLE_S:.6g}",
        fall_from=f"{fall_start - 0.5 * PIN_SETTLE_S:.6g}",
        fall_to=f"{fall_end + 0.5 * PIN_SETTLE_S:.6g}",
    )
    return spice.Deck(text=text, measures=("charge_rise", "charge_fall"), init=devices.init_lines(kit),
                      name=f"pin_cap-{cell}-{pin}")


def pin_capacitance(kit: str, cell: str, pin: str, tied: dict[str, str], temperature: float, vdd: float,
                    jobs: int | None = None) -> float:
    """Input capacitance (F) as charge over swing, the mean of the rising and the falling ramp."""
    result = spice.run([pin_capacitance_deck(kit, cell, pin, tied, temperature, vdd)], jobs=jobs)[0]["measures"]
    # the source's branch current flows into its positive node, so charging the pin reads negative
    rise, fall = -result["charge_rise"] / vdd, result["charge_fall"] / vdd
    if not (rise > 0 and fall > 0):
        raise CellError(f"{cell} pin {pin}: charge over swing is not positive (rise {rise:.4g} F, fall {fall:.4g} F)")
    return 0.5 * (rise + fall)

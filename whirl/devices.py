"""Kit simulation set-up and the transistor cut-off frequency."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import corners, kits, spice
from .kits import KitError, pdk_root

FT_WIDTH_UM = 5.0


@dataclass(frozen=True)
class KitSetup:
    kit: str
    models: str  # deck line that loads the typical device models, with $PDK_ROOT left in; a corner names its own section
    nmos: str
    cell_netlist: str
    inverter: str
    scaled: bool  # lengths in um under the kit's .option scale
    core: str  # the model instance inside the nmos subcircuit, as ngspice names it under xm
    overlaps: tuple[str, ...]  # its operating-point capacitances that the model's cgg leaves out
    spiceinit: str | None = None


SETUPS = {
    "sky130A": KitSetup(
        kit="sky130A",
        models=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        nmos="sky130_fd_pr__nfet_01v8",
        cell_netlist="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        inverter="sky130_fd_sc_hd__inv_1",
        scaled=True,
        core="m.xm.msky130_fd_pr__nfet_01v8",
        overlaps=("cgso", "cgdo", "cgbo"),
    ),
    "ihp-sg13g2": KitSetup(
        kit="ihp-sg13g2",
        models=".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        nmos="sg13_lv_nmos",
        cell_netlist="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        inverter="sg13g2_inv_1",
        scaled=False,
        core="n.xm.nsg13_lv_nmos",
        overlaps=("cgsol", "cgdol"),
        spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    ),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def setup(kit: str) -> KitSetup:
    if kit not in SETUPS:
        raise KitError(f"no simulation set-up for kit {kit!r}; kits are {', '.join(SETUPS)}")
    return SETUPS[kit]


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def models_line(kit: str, corner: corners.Corner | None = None) -> str:
    """The lines of the kit's model section, the corner's where given, written into the deck in place of
    its .lib card.

    ngspice reads every file that any section of a .lib file includes, whichever section is
    selected. A sky130A deck that solves one buffer took 6.2 CPU-s through the card and 0.6 s
    through its tt section (run of 2026-12-21), and both load the same models.
    """
    card = setup(kit).models.replace("$PDK_ROOT", str(pdk_root()))
    words = card.split()
    if len(words) != 3 or words[0].lower() != ".lib":
        raise KitError(f"{kit}: the model card must be .lib FILE SECTION, got {card!r}")
    if corner is not None and corner.kit != kit:
        raise KitError(f"corner {corner.label} is not of kit {kit}")
    section = words[2] if corner is None else corner.section
    return "\n".join([f"* section {section} of {words[1]}", *library_section(Path(words[1]), section)])


def library_section(path: Path, section: str) -> list[str]:
    """Lines of one section of a .lib file, with the files it names made absolute."""
    if not path.is_file():
        raise KitError(f"{path}: the model library is missing")
    lines, inside, ended = [], False, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        card = words[0].lower() if words else ""
        if not inside:
            if card == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
            continue
        if card == ".endl":
            ended = True
            break
        if card == ".lib" and len(words) == 2:
            raise KitError(f"{path}:{number}: section {words[1]} starts inside section {section}")
        if card in (".include", ".inc", ".lib") and len(words) >= 2:
            name = words[1].strip("\"'")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if not target.is_file():
                raise KitError(f"{path}:{number}: {name} is not found beside the library")
            line = " ".join([words[0], str(target), *words[2:]])
        lines.append(line)
    if not inside:
        raise KitError(f"{path}: no section {section}")
    if not ended:
        raise KitError(f"{path}: section {section} has no .endl")
    return lines


def init_lines(kit: str) -> tuple[str, ...]:
    """The .spiceinit lines of a kit, with PDK_ROOT and PDK written out."""
    kit_setup = setup(kit)
    if kit_setup.spiceinit is None:
        return ("set ngbehavior=hsa", "set ng_nomodcheck")
    path = pdk_root() / kit_setup.spiceinit
    if not path.is_file():
        raise KitError(f"{path}: the kit's .spiceinit is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", kit))
    return tuple(lines)


def minimum_length_um(kit: str) -> float:
    """Channel length of the nmos in the kit's smallest inverter, in um."""
    kit_setup = setup(kit)
    path = pdk_root() / kit_setup.cell_netlist
    if not path.is_file():
        raise KitError(f"{path}: cell netlist is missing")
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words[:2] == [".subckt", kit_setup.inverter]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and kit_setup.nmos in words:
            for word in words:
                if word.lower().startswith("l="):
                    try:
                        value = spice_number(word[2:])
                    except ValueError as error:
                        raise KitError(f"{path}:{number}: {error}") from None
                    return value if kit_setup.scaled else value * 1e6
            raise KitError(f"{path}:{number}: {kit_setup.nmos} has no length")
    raise KitError(f"{path}: no {kit_setup.nmos} found in {kit_setup.inverter}")


def liberty_header(kit: str) -> kits.LibertyHeader:
    """The header of the kit's own library at its typical corner."""
    return corners.header(corners.corner(kit))


def nominal_voltage(kit: str) -> float:
    return liberty_header(kit).nom_voltage


def _length(kit_setup, value_um):
    return f"{value_um:g}" if kit_setup.scaled else f"{value_um:g}u"


def _ft_parameters(kit: str) -> dict:
    kit_setup = setup(kit)
    length = minimum_length_um(kit)
    header = liberty_header(kit)
    return dict(
        device=kit_setup.nmos,
        width_um=f"{FT_WIDTH_UM:g}",
        length_um=f"{length:g}",
        models=models_line(kit),
        temperature=f"{header.nom_temperature:g}",
        vdd=f"{header.nom_voltage:g}",
        width=_length(kit_setup, FT_WIDTH_UM),
        length=_length(kit_setup, length),
    )


def ft_deck(kit: str) -> spice.Deck:
    text = spice.render("ft.sp", **_ft_parameters(kit))
    return spice.Deck(text=text, measures=("ft", "h21_1g"), init=init_lines(kit), name=f"ft-{kit}")


def ft_op_deck(kit: str) -> spice.Deck:
    kit_setup = setup(kit)
    names = ("gm", "cgg", *kit_setup.overlaps)
    readings = [f"let {name} = @{kit_setup.core}[{name}]" for name in names]
    readings.append("print " + " ".join(names))
    text = spice.render("ft_op.sp", readings="\n".join(readings), **_ft_parameters(kit))
    return spice.Deck(text=text, measures=(*names, "cgg_gate"), init=init_lines(kit), name=f"ft-op-{kit}")


def current_gain(kit: str, jobs: int | None = None) -> dict:
    """fT (Hz) and the short-circuit current gain h21 at 1 GHz of the kit's core nmos."""
    measures = spice.run([ft_deck(kit)], jobs=jobs)[0]["measures"]
    return {"ft": float(measures["ft"]), "h21_1g": float(measures["h21_1g"])}


def cutoff_frequency(kit: str, jobs: int | None = None) -> float:
    """fT of the kit's core nmos at minimum length, biased at the nominal supply (Hz)."""
    return current_gain(kit, jobs)["ft"]


# quasi-static fT from the operating point

# The model's cgg is the intrinsic part only (BSIM4 and PSP both report the overlap
# capacitances apart), so the overlaps are added back. Leaving them out would raise
# gm / (2 pi Cgg) by 1.6 times on sky130A and 3.2 times on ihp-sg13g2.
CGG_GATE_TOLERANCE = 0.05

# Bounds on fT from the h21 crossing over gm / (2 pi Cgg). The two agree only in the
# quasi-static, first-order picture. The drain current also carries the gate-drain
# feedthrough, which lifts the crossing to about gm / (2 pi sqrt(Cgg^2 - Cdg^2)), and
# series resistance in the source and drain pulls it down. We measured 1.06 on sky130A
# and 1.13 on ihp-sg13g2 at 25 C. The upper bound is only reached at Cdg = 0.7 Cgg,
# and a factor of 2 in either reading falls outside on both kits.
FT_RATIO_LIMITS = (0.8, 1.4)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def gate_figures(measures: dict, overlaps: tuple[str, ...]) -> dict:
    """gm (S), Cgg (F) and gm / (2 pi Cgg) (Hz) from the readings of the operating-point deck.

    Cgg is the model's intrinsic cgg plus the overlap capacitances. It must agree with
    cgg_gate, read from the current of vg at 1 MHz, within CGG_GATE_TOLERANCE, so a
    capacitance left out of the sum is caught. On sky130A the subcircuit puts series
    resistance in the source, whose inner node follows the gate by about 3%, so
    cgg_gate comes out 1.6% below the sum there.
    """
    figures = {}
    for name in ("gm", "cgg", *overlaps, "cgg_gate"):
        if name not in measures:
            raise spice.SpiceError(f"operating point has no {name}")
        value = measures[name]
        if not _is_number(value):
            raise spice.SpiceError(f"operating point gives {name} = {value!r}")
        figures[name] = float(value)
    for name in ("gm", "cgg", "cgg_gate"):
        if figures[name] <= 0:
            raise spice.SpiceError(f"operating point gives {name} = {figures[name]!r}, which must be positive")

    total = figures["cgg"] + sum(figures[name] for name in overlaps)
    if abs(total / figures["cgg_gate"] - 1) > CGG_GATE_TOLERANCE:
        raise spice.SpiceError(f"Cgg of {total:.4g} F from the model's terms is off the gate's own "
                               f"{figures['cgg_gate']:.4g} F by more than {CGG_GATE_TOLERANCE:.0%}")
    return {"gm": figures["gm"], "cgg": total, "cgg_gate": figures["cgg_gate"],
            "ft": figures["gm"] / (2 * math.pi * total)}


def transconductance_ft(kit: str, jobs: int | None = None) -> dict:
    """gm, Cgg and gm / (2 pi Cgg) of the fT device at the same size, bias and temperature as the AC run."""
    measures = spice.run([ft_op_deck(kit)], jobs=jobs)[0]["measures"]
    return gate_figures(measures, setup(kit).overlaps)


def check_ft_agreement(ft_h21: float, ft_gm: float) -> float:
    """Ratio of fT from the h21 crossing to gm / (2 pi Cgg), raising if it is off FT_RATIO_LIMITS."""
    for name, value in (("fT from h21", ft_h21), ("gm / (2 pi Cgg)", ft_gm)):
        if not (_is_number(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, got {value!r}")
    ratio = ft_h21 / ft_gm
    lower, upper = FT_RATIO_LIMITS
    if not lower <= ratio <= upper:
        raise ValueError(f"fT from h21 of {ft_h21 / 1e9:.2f} GHz is {ratio:.3f} times gm / (2 pi Cgg) of "
                         f"{ft_gm / 1e9:.2f} GHz, outside {lower} to {upper}")
    return ratio

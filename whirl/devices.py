"""Kit simulation set-up and the transistor cut-off frequency."""

from __future__ import annotations

import re
from dataclasses import dataclass

from . import kits, spice
from .kits import KitError, pdk_root

FT_WIDTH_UM = 5.0


@dataclass(frozen=True)
class KitSetup:
    kit: str
    models: str  # deck line that loads the typical device models, with $PDK_ROOT left in
    nmos: str
    cell_netlist: str
    inverter: str
    liberty: str
    scaled: bool  # lengths in um under the kit's .option scale
    spiceinit: str | None = None


SETUPS = {
    "sky130A": KitSetup(
        kit="sky130A",
        models=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        nmos="sky130_fd_pr__nfet_01v8",
        cell_netlist="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        inverter="sky130_fd_sc_hd__inv_1",
        liberty="sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        scaled=True,
    ),
    "ihp-sg13g2": KitSetup(
        kit="ihp-sg13g2",
        models=".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        nmos="sg13_lv_nmos",
        cell_netlist="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        inverter="sg13g2_inv_1",
        liberty="ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        scaled=False,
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


def models_line(kit: str) -> str:
    return setup(kit).models.replace("$PDK_ROOT", str(pdk_root()))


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
    return kits.read_liberty_header(pdk_root() / setup(kit).liberty)


def nominal_voltage(kit: str) -> float:
    return liberty_header(kit).nom_voltage


def _length(kit_setup, value_um):
    return f"{value_um:g}" if kit_setup.scaled else f"{value_um:g}u"


def ft_deck(kit: str) -> spice.Deck:
    kit_setup = setup(kit)
    length = minimum_length_um(kit)
    text = spice.render(
        "ft.sp",
        device=kit_setup.nmos,
        width_um=f"{FT_WIDTH_UM:g}",
        length_um=f"{length:g}",
        models=models_line(kit),
        vdd=f"{nominal_voltage(kit):g}",
        width=_length(kit_setup, FT_WIDTH_UM),
        length=_length(kit_setup, length),
    )
    return spice.Deck(text=text, measures=("ft", "h21_1g"), init=init_lines(kit), name=f"ft-{kit}")


def current_gain(kit: str, jobs: int | None = None) -> dict:
    """fT (Hz) and the short-circuit current gain h21 at 1 GHz of the kit's core nmos."""
    measures = spice.run([ft_deck(kit)], jobs=jobs)[0]["measures"]
    return {"ft": float(measures["ft"]), "h21_1g": float(measures["h21_1g"])}


def cutoff_frequency(kit: str, jobs: int | None = None) -> float:
    """fT of the kit's core nmos at minimum length, biased at the nominal supply (Hz)."""
    return current_gain(kit, jobs)["ft"]

"""Transistor corners of each kit: the kit Liberty that gives voltage and temperature, and the model section."""

from __future__ import annotations

import functools
from dataclasses import dataclass

from . import kits
from .kits import KitError, pdk_root


@dataclass(frozen=True)
class Corner:
    kit: str
    name: str
    liberty: str  # the kit's own library of this corner, under PDK_ROOT; its header gives voltage and temperature
    conditions: str  # the operating_conditions that header must name
    section: str  # of the kit's model library
    process: str  # the sign-off's process, and the tag of our library's name

    @property
    def typical(self) -> bool:
        return self.process == "tt"

    @property
    def label(self) -> str:
        return f"{self.kit} {self.name}"


SKY130_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
SG13G2_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/{}.lib"

CORNERS = (
    Corner("sky130A", "tt", SKY130_LIB.format("tt_025C_1v80"), "tt_025C_1v80", "tt", "tt"),
    Corner("sky130A", "ss", SKY130_LIB.format("ss_100C_1v60"), "ss_100C_1v60", "ss", "ss"),
    Corner("sky130A", "ff", SKY130_LIB.format("ff_n40C_1v95"), "ff_n40C_1v95", "ff", "ff"),
    Corner("ihp-sg13g2", "typ", SG13G2_LIB.format("sg13g2_stdcell_typ_1p20V_25C"), "sg13g2_stdcell_typ_1p20V_25C",
           "mos_tt", "tt"),
    Corner("ihp-sg13g2", "slow", SG13G2_LIB.format("sg13g2_stdcell_slow_1p08V_125C"), "sg13g2_stdcell_slow_1p08V_125C",
           "mos_ss", "ss"),
    Corner("ihp-sg13g2", "fast", SG13G2_LIB.format("sg13g2_stdcell_fast_1p32V_m40C"), "sg13g2_stdcell_fast_1p32V_m40C",
           "mos_ff", "ff"),
)
TYPICAL = "typical"

# sign-off configurations: the typical libraries, the drivers at the slow and fast corners
# (NAME_drivers) and every cell there (NAME_corners, run by make release)
SIGNOFF_NAMES = {"sky130A": "whirl_sky130", "ihp-sg13g2": "whirl_sg13g2"}
SIGNOFF_PARTS = ("", "drivers", "corners")


def signoff_config(kit: str, part: str = "") -> str:
    if kit not in SIGNOFF_NAMES or part not in SIGNOFF_PARTS:
        raise KitError(f"no sign-off configuration of {part or 'the typical libraries'} for kit {kit!r}; kits are "
                       f"{', '.join(SIGNOFF_NAMES)}")
    return SIGNOFF_NAMES[kit] + (f"_{part}" if part else "")


def names(kit: str) -> tuple[str, ...]:
    return tuple(corner.name for corner in CORNERS if corner.kit == kit)


def corner(kit: str, name: str = TYPICAL) -> Corner:
    """A corner of the table by its name; 'typical' is the kit's typical one."""
    found = [item for item in CORNERS if item.kit == kit]
    if not found:
        raise KitError(f"no corners for kit {kit!r}; kits are {', '.join(dict.fromkeys(item.kit for item in CORNERS))}")
    for item in found:
        if item.name == name or (name == TYPICAL and item.typical):
            return item
    raise KitError(f"no corner {name!r} on {kit}; its corners are {', '.join(names(kit))} ({TYPICAL} for "
                   f"{next(item.name for item in found if item.typical)})")


def tag(kit: str, name: str, before: str = "", after: str = "") -> str:
    """The corner's name between the given words for a label or a key, and nothing at the typical corner."""
    return "" if corner(kit, name).typical else f"{before}{corner(kit, name).name}{after}"


def check_header(item: Corner, header: kits.LibertyHeader) -> kits.LibertyHeader:
    if header.operating_conditions != item.conditions:
        raise KitError(f"{header.path}: the header names operating conditions {header.operating_conditions!r}, "
                       f"but corner {item.name} of {item.kit} is {item.conditions!r}")
    return header


def header(item: Corner) -> kits.LibertyHeader:
    """The header of the corner's kit Liberty, whose operating conditions must be the corner's."""
    return check_header(item, _read(pdk_root() / item.liberty))


@functools.lru_cache(maxsize=None)
def _read(path) -> kits.LibertyHeader:
    return kits.read_liberty_header(path)

"""Transverse-ground cut-off: the frequency at which 10% of the return current flows in the silicon."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .fields import CrossSection, skin_depth_m
from .targets import partial_inductance

SILICON_SHARE = 0.10
LOWEST_HZ = 1e6
HIGHEST_HZ = 1e16


class CutoffError(ValueError):
    pass


def silicon_path(section: CrossSection, depth_um: float):
    """The silicon return path: the line's footprint widened by its height on each side, one skin depth deep."""
    width = section.width_um + 2 * (section.height_um + section.thickness_um)
    return (-width / 2, width / 2, -depth_um, 0.0), width


@dataclass(frozen=True)
class Split:
    shield_loop: float  # L1 - M, H/m
    total_loop: float  # L1 + L2 - 2M, H/m
    silicon_resistance: float  # ohm/m
    share: float


def silicon_share(section: CrossSection, resistivity_ohm_cm: float, frequency: float) -> Split:
    """Share of the return current in the silicon, for shield and silicon paths joined at both line ends.

    The two returns share the signal, so with loop inductances L1 (shields), L2 (silicon) and their mutual M
    the silicon carries (Z1 - ZM) / (Z1 + Z2 - 2 ZM) of the current. The shields' own resistance is left out
    against their reactance, which holds above R_shields / (2 pi L1).
    """
    if not resistivity_ohm_cm > 0 or not frequency > 0:
        raise CutoffError(f"resistivity and frequency must be positive, got {resistivity_ohm_cm} and {frequency}")
    depth_um = skin_depth_m(resistivity_ohm_cm * 1e-2, frequency) * 1e6
    bars = section.conductors()
    silicon, width_um = silicon_path(section, depth_um)
    signal, left, right = bars["signal"], bars["left"], bars["right"]

    # the two shields as one return carrying half the current each
    l_gg = 0.25 * (partial_inductance(left, left) + partial_inductance(right, right) + 2 * partial_inductance(left, right))
    l_sg = 0.5 * (partial_inductance(signal, left) + partial_inductance(signal, right))
    l_gi = 0.5 * (partial_inductance(left, silicon) + partial_inductance(right, silicon))
    l_si = partial_inductance(signal, silicon)
    l_ii = partial_inductance(silicon, silicon)
    shield_loop = l_gg - l_sg + l_si - l_gi
    total_loop = l_gg + l_ii - 2 * l_gi

    resistance = resistivity_ohm_cm * 1e-2 / (depth_um * 1e-6 * width_um * 1e-6)
    omega = 2 * math.pi * frequency
    share = abs(1j * omega * shield_loop) / abs(resistance + 1j * omega * total_loop)
    return Split(shield_loop, total_loop, resistance, share)


def cutoff_frequency(section: CrossSection, resistivity_ohm_cm: float) -> float:
    """Lowest frequency at which the silicon share reaches 10%, searched from 1 MHz to 1e16 Hz."""

    def excess(log_frequency):
        return silicon_share(section, resistivity_ohm_cm, math.exp(log_frequency)).share - SILICON_SHARE

    low, high = math.log(LOWEST_HZ), math.log(HIGHEST_HZ)
    grid = np.linspace(low, high, 101)
    values = np.array([excess(point) for point in grid])
    if values[0] >= 0:
        raise CutoffError(f"the silicon already carries {values[0] + SILICON_SHARE:.1%} at {LOWEST_HZ:g} Hz")
    crossing = np.flatnonzero(values >= 0)
    if crossing.size == 0:
        raise CutoffError(f"the silicon share stays below {SILICON_SHARE:.0%} up to {HIGHEST_HZ:g} Hz")
    index = crossing[0]
    return math.exp(optimize.brentq(excess, grid[index - 1], grid[index], xtol=1e-12))


def resistivity_for(section: CrossSection, frequency: float) -> float:
    """Substrate resistivity (ohm cm) that puts the cut-off at the given frequency."""

    def excess(log_resistivity):
        return silicon_share(section, math.exp(log_resistivity), frequency).share - SILICON_SHARE

    low, high = math.log(1e-6), math.log(1e6)
    if excess(low) < 0 or excess(high) > 0:
        raise CutoffError(f"no resistivity from 1e-6 to 1e6 ohm cm puts the cut-off at {frequency:g} Hz")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def paper_example() -> CrossSection:
    """The paper's worked example: w = s = ws = 6 um, t = h = 0.3 um, in one dielectric."""
    return CrossSection(6.0, 6.0, 6.0, 0.3, 0.3, ((0.0, 0.6, 3.9),))

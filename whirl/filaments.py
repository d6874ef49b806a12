"""Filament solve of the series impedance of a coplanar cross-section."""

from __future__ import annotations

import numpy as np
from scipy import linalg

from .fields import MU_0, CrossSection, graded_axis, skin_depth_m
from .targets import log_antiderivative

# with growth 1.25 the first three steps of a quarter skin depth add up to 0.95 skin depths
GROWTH = 1.25
STEPS_PER_SKIN_DEPTH = 4
# coarsest filament as a share of the bar's smaller side
COARSEST_SHARE = 0.25


class FilamentError(ValueError):
    pass


def bar_grid(box, finest_um: float):
    """Grid lines (x, z) of a bar (x0, x1, z0, z1) in um, fine at all four faces."""
    x0, x1, z0, z1 = box
    coarsest = COARSEST_SHARE * min(x1 - x0, z1 - z0)
    finest = min(finest_um, coarsest)
    x = graded_axis([x0, x1], x0, x1, finest, coarsest, GROWTH)
    z = graded_axis([z0, z1], z0, z1, finest, coarsest, GROWTH)
    return x, z


def partial_inductance(grids) -> np.ndarray:
    """Partial inductance (H/m) between every pair of filaments, bar by bar, each bar x-major.

    The entries share an unknown constant from the length unit of the logarithm, which drops out of
    any loop whose currents sum to zero.
    """
    areas = [np.outer(np.diff(x), np.diff(z)).ravel() for x, z in grids]
    counts = [area.size for area in areas]
    starts = np.concatenate([[0], np.cumsum(counts)])
    inductance = np.empty((starts[-1], starts[-1]))
    for i, (x_first, z_first) in enumerate(grids):
        for j in range(i, len(grids)):
            x_second, z_second = grids[j]
            du = x_first[:, None] - x_second[None, :]
            dv = z_first[:, None] - z_second[None, :]
            table = log_antiderivative(du[:, :, None, None], dv[None, None, :, :])

            # mixed differences over both edges of both cells, as in targets.log_distance_integral
            table = table[1:, :-1] - table[1:, 1:] - table[:-1, :-1] + table[:-1, 1:]
            table = table[:, :, 1:, :-1] - table[:, :, 1:, 1:] - table[:, :, :-1, :-1] + table[:, :, :-1, 1:]
            integral = table.transpose(0, 2, 1, 3).reshape(counts[i], counts[j])

            block = -MU_0 / (2 * np.pi) * integral / np.outer(areas[i], areas[j])
            inductance[starts[i]:starts[i + 1], starts[j]:starts[j + 1]] = block
            inductance[starts[j]:starts[j + 1], starts[i]:starts[i + 1]] = block.T
    return inductance


def loop_impedance(signal, shield, resistivity: float, frequencies, finest_um: float | None = None) -> np.ndarray:
    """Loop impedance (ohm/m) of signal bars against shield bars, rectangles (x0, x1, z0, z1) in um.

    The signal bars carry +1 A in all and the shield bars return it. The surface filament is a quarter
    of the skin depth at the highest frequency, or finest_um where that is smaller.
    """
    if not (np.isfinite(resistivity) and resistivity > 0):
        raise FilamentError(f"metal resistivity must be positive, got {resistivity}")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0:
        raise FilamentError("no frequencies given")
    if not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise FilamentError(f"frequencies must be positive, got {frequencies.ravel().tolist()}")
    if finest_um is not None and not (np.isfinite(finest_um) and finest_um > 0):
        raise FilamentError(f"finest filament must be positive, got {finest_um} um")
    if not signal or not shield:
        raise FilamentError("the loop needs at least one signal bar and one shield bar")

    finest = skin_depth_m(resistivity, frequencies.max()) * 1e6 / STEPS_PER_SKIN_DEPTH
    if finest_um is not None:
        finest = min(finest, finest_um)
    grids = [bar_grid(box, finest) for box in list(signal) + list(shield)]
    inductance = partial_inductance(grids)
    areas = np.concatenate([np.outer(np.diff(x), np.diff(z)).ravel() for x, z in grids]) * 1e-12
    resistance = resistivity / areas

    # one column per group: unit drop on the signal filaments, unit drop on the shield filaments
    signal_count = sum(np.diff(x).size * np.diff(z).size for x, z in grids[: len(signal)])
    ports = np.zeros((areas.size, 2))
    ports[:signal_count, 0] = 1.0
    ports[signal_count:, 1] = 1.0

    impedance = np.empty(frequencies.size, dtype=complex)
    diagonal = np.arange(areas.size)
    for index, frequency in enumerate(frequencies.ravel()):
        matrix = 2j * np.pi * frequency * inductance
        matrix[diagonal, diagonal] += resistance
        currents = linalg.solve(matrix, ports, assume_a="sym", check_finite=False)
        group_admittance = ports.T @ currents
        drops = np.linalg.solve(group_admittance, np.array([1.0, -1.0]))
        impedance[index] = drops[0] - drops[1]
    return impedance.reshape(frequencies.shape)


def series_impedance(
    section: CrossSection, sheet_ohm: float, frequencies, finest_um: float | None = None
) -> np.ndarray:
    """Series impedance (ohm/m) of the signal against both shields, the shield split left to the solve."""
    if not (np.isfinite(sheet_ohm) and sheet_ohm > 0):
        raise FilamentError(f"sheet resistance must be positive, got {sheet_ohm} ohm")
    bars = section.conductors()
    resistivity = sheet_ohm * section.thickness_um * 1e-6
    return loop_impedance([bars["signal"]], [bars["left"], bars["right"]], resistivity, frequencies, finest_um)

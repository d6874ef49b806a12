import math

import numpy as np
import pytest

from whirl import filaments, targets
from whirl.fields import MU_0, skin_depth_m
from whirl.filaments import FilamentError


@pytest.fixture(scope="module")
def narrow(stack):
    return targets.cross_section(stack, "narrow")


def dc_resistance(stack, section):
    return stack.sheet_ohm / (section.width_um * 1e-6) + stack.sheet_ohm / (2 * section.shield_um * 1e-6)


# limits


def test_low_frequency_meets_dc(stack, narrow):
    frequency = 1e3
    z = filaments.series_impedance(narrow, stack.sheet_ohm, [frequency])[0]
    assert z.real == pytest.approx(dc_resistance(stack, narrow), rel=0.005)
    assert z.imag / (2 * math.pi * frequency) == pytest.approx(targets.loop_inductance(narrow), rel=0.02)


def test_skin_effect(stack, narrow):
    frequency = np.array([1e3, 60e9])
    z = filaments.series_impedance(narrow, stack.sheet_ohm, frequency)
    inductance = z.imag / (2 * np.pi * frequency)
    assert z[1].real > 1.2 * z[0].real
    assert inductance[1] < 0.98 * inductance[0]


def test_refinement_moves_resistance_little(stack, narrow):
    frequency = 60e9
    resistivity = stack.sheet_ohm * narrow.thickness_um * 1e-6
    default = filaments.series_impedance(narrow, stack.sheet_ohm, [frequency])[0]
    finest = skin_depth_m(resistivity, frequency) * 1e6 / filaments.STEPS_PER_SKIN_DEPTH
    fine = filaments.series_impedance(narrow, stack.sheet_ohm, [frequency], finest_um=finest / 2)[0]
    assert abs(fine.real / default.real - 1) < 0.05


def test_three_filaments_per_skin_depth(stack, narrow):
    resistivity = stack.sheet_ohm * narrow.thickness_um * 1e-6
    depth = skin_depth_m(resistivity, 60e9) * 1e6
    for box in narrow.conductors().values():
        for lines in filaments.bar_grid(box, depth / filaments.STEPS_PER_SKIN_DEPTH):
            assert np.sum(lines <= lines[0] + depth) - 1 >= 3
            assert np.sum(lines >= lines[-1] - depth) - 1 >= 3


def test_matrix_entry_meets_closed_form(narrow):
    grids = [filaments.bar_grid(box, 0.2) for box in narrow.conductors().values()]
    inductance = filaments.partial_inductance(grids)
    (x, z), (x_right, z_right) = grids[0], grids[2]
    rows = len(z) - 1
    start_right = inductance.shape[0] - (len(x_right) - 1) * (len(z_right) - 1)
    first = (x[3], x[4], z[2], z[3])
    second = (x_right[1], x_right[2], z_right[3], z_right[4])
    areas = (first[1] - first[0]) * (first[3] - first[2]) * (second[1] - second[0]) * (second[3] - second[2])
    expected = -MU_0 / (2 * math.pi) * targets.log_distance_integral(first, second) / areas
    entry = inductance[3 * rows + 2, start_right + rows + 3]
    assert entry == pytest.approx(expected, rel=1e-9)
    assert inductance[start_right + rows + 3, 3 * rows + 2] == entry


def test_two_thin_filaments():
    # squares of side a = 0.1 um, 10 um apart: GMD of a square 0.44705 a = 0.044705 um, and
    # L = mu0/pi ln(10 / 0.044705) = 4.0e-7 * 5.4103 = 2.1641 uH/m
    side, distance, frequency = 0.1, 10.0, 1e3
    signal = [(-side / 2, side / 2, 0.0, side)]
    shield = [(distance - side / 2, distance + side / 2, 0.0, side)]
    z = filaments.loop_impedance(signal, shield, 2e-8, [frequency])[0]
    assert z.imag / (2 * math.pi * frequency) == pytest.approx(2.1641e-6, rel=0.01)
    assert z.real == pytest.approx(2 * 2e-8 / (side * 1e-6) ** 2, rel=1e-6)


# input checks


@pytest.mark.parametrize("sheet", [0.0, -0.029, float("nan")])
def test_bad_sheet(narrow, sheet):
    with pytest.raises(FilamentError, match="sheet resistance must be positive"):
        filaments.series_impedance(narrow, sheet, [1e9])


@pytest.mark.parametrize("frequencies", [[0.0], [-1e9], [float("nan")], [1e9, float("inf")]])
def test_bad_frequency(stack, narrow, frequencies):
    with pytest.raises(FilamentError, match="frequencies must be positive"):
        filaments.series_impedance(narrow, stack.sheet_ohm, frequencies)


def test_no_frequency(stack, narrow):
    with pytest.raises(FilamentError, match="no frequencies given"):
        filaments.series_impedance(narrow, stack.sheet_ohm, [])


@pytest.mark.parametrize("finest", [0.0, -0.05, float("nan")])
def test_bad_finest(stack, narrow, finest):
    with pytest.raises(FilamentError, match="finest filament must be positive"):
        filaments.series_impedance(narrow, stack.sheet_ohm, [1e9], finest_um=finest)


@pytest.mark.parametrize("resistivity", [-2e-8, -1e-30, 0.0, float("nan"), float("inf"), float("-inf")])
def test_bad_resistivity(resistivity):
    signal = [(-0.05, 0.05, 0.0, 0.1)]
    shield = [(9.95, 10.05, 0.0, 0.1)]
    with pytest.raises(FilamentError, match="metal resistivity must be positive"):
        filaments.loop_impedance(signal, shield, resistivity, [1e9])

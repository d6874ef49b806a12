import dataclasses
import math

import numpy as np
import pytest
from scipy import integrate

from whirl import devices, targets
from whirl.fields import EPSILON_0, MU_0, StaticValues
from whirl.targets import TargetError


@pytest.fixture(scope="module")
def narrow(stack):
    return targets.build_targets(stack, "narrow", 1.0)


# input checks


def test_unknown_case(stack):
    with pytest.raises(TargetError, match="unknown case 'nocase'"):
        targets.build_targets(stack, "nocase", 1.0)


@pytest.mark.parametrize("resistivity", [0.0, -1.0, float("nan")])
def test_bad_resistivity(stack, resistivity):
    with pytest.raises(TargetError, match="resistivity must be positive"):
        targets.build_targets(stack, "narrow", resistivity)


def test_too_few_tubes(stack):
    with pytest.raises(TargetError, match="at least 32 tubes, got 31"):
        targets.build_targets(stack, "narrow", 1.0, tubes=31)
    assert len(targets.build_targets(stack, "narrow", 1.0, tubes=32).tube_factor) == 32


# series impedance


def test_signal_resistance_by_hand(stack, narrow):
    # met5 0.029 ohm/sq over 1.6 um is 18.125 ohm/mm, and each shield adds half of it in the loop
    assert (stack.sheet_ohm, stack.min_width_um) == (0.029, 1.6)
    assert narrow.r_signal * 1e-3 == pytest.approx(18.125, rel=1e-9, abs=0)
    assert narrow.r_dc * 1e-3 == pytest.approx(18.125 + 18.125 / 2, rel=1e-9, abs=0)


def test_impedance_at_low_frequency(narrow):
    frequency = 1e3
    z = narrow.z(frequency)
    assert z.real == pytest.approx(narrow.r_dc, rel=1e-6)
    assert z.imag / (2 * math.pi * frequency) == pytest.approx(narrow.l_0, rel=1e-4)


def test_impedance_at_high_frequency(narrow):
    frequency = 1e14
    z = narrow.z(frequency)
    assert z.real == pytest.approx(narrow.k_s * math.sqrt(frequency), rel=0.05)
    assert z.imag / (2 * math.pi * frequency) == pytest.approx(narrow.l_inf, rel=0.02)


# shunt admittance


@pytest.mark.parametrize("resistivity", [1.0, 13.5])
def test_admittance_limits(stack, resistivity):
    values = targets.build_targets(stack, "narrow", resistivity)
    frequency = np.array([1e3, 1e6, 1e15])
    y = values.y(frequency)
    capacitance = y.imag / (2 * np.pi * frequency)
    assert capacitance[0] == pytest.approx(values.c_0, rel=1e-6, abs=0)
    assert capacitance[2] == pytest.approx(values.c_inf, rel=1e-3, abs=0)
    loss = y[1].real / y[1].imag
    assert 0 < loss < 1e-3


@pytest.mark.parametrize("resistivity", [1.0, 13.5])
def test_tube_conductance_is_sigma_times_factor(stack, resistivity):
    values = targets.build_targets(stack, "narrow", resistivity)
    # ohm cm to S/m
    sigma = 100.0 / resistivity
    assert values.conductivity == pytest.approx(sigma, rel=1e-12)

    # shorting the oxide leaves the silicon of every tube, G = sigma * factor
    shorted = dataclasses.replace(values, c_oxo=0.0, tube_c_ox=values.tube_c_ox * 1e12)
    conductance = shorted.y(1e9).real
    assert conductance == pytest.approx(sigma * values.tube_factor.sum(), rel=1e-6)


# wavelength

LIGHT = 1 / math.sqrt(MU_0 * EPSILON_0)


def test_wavelength_at_ft(narrow):
    # Hand value c / (f sqrt(eps_eff)) with eps_eff = c^2 L C from the target's own L and C at fT. This low-loss
    # form is long by about (R / wL - G / wC)^2 / 8, under 1% here. We cannot use C / C_air for eps_eff at fT,
    # because it needs L at L_inf and the narrow line is still at 1.24 L_inf there.
    frequency = devices.cutoff_frequency("sky130A")
    omega = 2 * math.pi * frequency
    z, y = narrow.z(frequency), narrow.y(frequency)
    inductance, capacitance = z.imag / omega, y.imag / omega
    assert (z.real / z.imag - y.real / y.imag) ** 2 / 8 < 0.01

    eps_eff = LIGHT**2 * inductance * capacitance
    hand = LIGHT / (frequency * math.sqrt(eps_eff))
    assert float(narrow.wavelength(frequency)) == pytest.approx(hand, rel=0.02, abs=0)


def test_wavelength_in_the_high_frequency_limit(narrow):
    # far above the band L has settled to L_inf = mu0 eps0 / C_air and C to C_inf, so eps_eff = C_inf / C_air
    # comes from the two field solves alone
    frequency = 1e15
    hand = LIGHT / (frequency * math.sqrt(narrow.c_inf / narrow.c_air))
    assert float(narrow.wavelength(frequency)) == pytest.approx(hand, rel=0.005, abs=0)


# ordering of the limits


@pytest.mark.parametrize("case", targets.CASES)
def test_high_frequency_limits_below_low(stack, case):
    values = targets.build_targets(stack, case, 1.0)
    assert values.l_inf < values.l_0
    assert values.c_inf < values.c_0


def test_inductance_ordering_is_checked(stack, monkeypatch):
    real = targets.statics(targets.cross_section(stack, "narrow"))
    # C_air a tenth of the field solve puts L_inf = mu0 eps0 / C_air far above L_0
    small = StaticValues(
        c_air=real.c_air / 10,
        c_direct=real.c_direct,
        c_oxo=real.c_oxo,
        c_ox=real.c_ox,
        c_inf=real.c_inf,
        crowding_per_m=real.crowding_per_m,
    )
    monkeypatch.setattr(targets, "statics", lambda section: small)
    with pytest.raises(TargetError, match="L_inf .* is not below L_0"):
        targets.build_targets(stack, "narrow", 1.0)


# loop inductance


def test_loop_inductance_against_filaments(narrow):
    section = narrow.section
    currents = {"signal": 1.0, "left": -0.5, "right": -0.5}
    columns, rows = 40, 30
    filaments = {}
    for name, (x0, x1, z0, z1) in section.conductors().items():
        width, height = (x1 - x0) * 1e-6 / columns, (z1 - z0) * 1e-6 / rows
        x = x0 * 1e-6 + (np.arange(columns) + 0.5) * width
        z = z0 * 1e-6 + (np.arange(rows) + 0.5) * height
        x, z = (grid.ravel() for grid in np.meshgrid(x, z, indexing="ij"))
        # geometric mean distance of a small rectangle to itself
        self_distance = 0.2235 * (width + height)
        filaments[name] = (x, z, currents[name] / (columns * rows), self_distance)

    total = 0.0
    for first, (x1, z1, current1, self_distance) in filaments.items():
        for second, (x2, z2, current2, _) in filaments.items():
            distance = np.hypot(x1[:, None] - x2[None, :], z1[:, None] - z2[None, :])
            if first == second:
                np.fill_diagonal(distance, self_distance)
            total += current1 * current2 * np.sum(-np.log(distance))
    brute = MU_0 / (2 * math.pi) * total

    assert targets.loop_inductance(section) == pytest.approx(brute, rel=0.01)
    assert narrow.l_0 == targets.loop_inductance(section)


def test_log_distance_between_rectangles():
    first = (0.0, 1.6, 0.0, 1.26)
    second = (3.2, 4.8, 0.5, 2.0)
    expected, _ = integrate.nquad(
        lambda x1, z1, x2, z2: math.log(math.hypot(x1 - x2, z1 - z2)),
        [first[:2], first[2:], second[:2], second[2:]],
        opts={"epsabs": 0.0, "epsrel": 1e-11},
    )
    assert targets.log_distance_integral(first, second) == pytest.approx(expected, rel=1e-8)
    assert targets.log_distance_integral(second, first) == pytest.approx(expected, rel=1e-8)


def test_log_distance_of_rectangle_with_itself():
    box = (0.0, 1.6, 0.0, 1.26)
    area = (box[1] - box[0]) * (box[3] - box[2])
    generator = np.random.default_rng(130)
    count = 2_000_000
    x1, x2 = generator.uniform(box[0], box[1], (2, count))
    z1, z2 = generator.uniform(box[2], box[3], (2, count))
    mean = np.mean(np.log(np.hypot(x1 - x2, z1 - z2)))
    assert targets.log_distance_integral(box, box) == pytest.approx(mean * area**2, rel=0.01)


# flux tubes


def tube_edges(section, count, monkeypatch):
    """Signal and shield tube edges, caught from the two np.interp calls of _tube_shapes."""
    calls = []
    original = np.interp

    def recording(*arguments, **keywords):
        result = original(*arguments, **keywords)
        calls.append(result)
        return result

    monkeypatch.setattr(targets.np, "interp", recording)
    targets._tube_shapes(section, count)
    monkeypatch.setattr(targets.np, "interp", original)
    assert len(calls) == 2, f"_tube_shapes called np.interp {len(calls)} times, expected 2"
    return calls


def half_widths(section):
    a = section.width_um / 2
    b = a + section.spacing_um
    return a, b, b + section.shield_um


@pytest.mark.parametrize("case", targets.CASES)
def test_tube_edges_cover_signal_and_shield(stack, case, monkeypatch):
    section = targets.cross_section(stack, case)
    count = targets.TUBES
    signal, shield = tube_edges(section, count, monkeypatch)
    a, b, c = half_widths(section)
    assert len(signal) == len(shield) == count + 1

    # signal edges run from its edge to its centre, shield edges from the inner edge outward
    assert signal[0] == pytest.approx(a, rel=1e-12)
    assert signal[-1] == pytest.approx(0.0, abs=1e-12 * a)
    assert shield[0] == pytest.approx(b, rel=1e-12)
    assert shield[-1] == pytest.approx(c, rel=1e-12)
    assert np.all(np.diff(signal) < 0)
    assert np.all(np.diff(shield) > 0)

    # the tube at the edges, where the flux table is steepest
    assert signal[0] - signal[1] > 0
    assert shield[1] - shield[0] > 0


def strip_flux(lower, upper, a, b, side):
    """Flux of the thin-strip density 1/sqrt(|a^2 - x^2| |b^2 - x^2|) over [lower, upper]."""
    # quad's algebraic weight takes the square-root singularity at the signal edge a and the shield edge b
    if side == "signal":
        def smooth(x):
            return 1 / math.sqrt((a + x) * (b * b - x * x))

        if upper >= a:
            return integrate.quad(smooth, lower, upper, weight="alg", wvar=(0.0, -0.5), epsrel=1e-10)[0]
        return integrate.quad(lambda x: smooth(x) / math.sqrt(a - x), lower, upper, epsrel=1e-10)[0]

    def smooth(x):
        return 1 / math.sqrt((x * x - a * a) * (x + b))

    if lower <= b:
        return integrate.quad(smooth, lower, upper, weight="alg", wvar=(-0.5, 0.0), epsrel=1e-10)[0]
    return integrate.quad(lambda x: smooth(x) / math.sqrt(x - b), lower, upper, epsrel=1e-10)[0]


@pytest.mark.parametrize("case", ["narrow", "wide"])
def test_tubes_carry_equal_flux(stack, case, monkeypatch):
    section = targets.cross_section(stack, case)
    count = targets.TUBES
    signal, shield = tube_edges(section, count, monkeypatch)
    a, b, c = half_widths(section)

    on_signal = np.array([strip_flux(low, high, a, b, "signal") for high, low in zip(signal[:-1], signal[1:])])
    on_shield = np.array([strip_flux(low, high, a, b, "shield") for low, high in zip(shield[:-1], shield[1:])])
    assert on_signal.sum() == pytest.approx(strip_flux(0.0, a, a, b, "signal"), rel=1e-9)
    assert on_shield.sum() == pytest.approx(strip_flux(b, c, a, b, "shield"), rel=1e-9)
    assert np.allclose(on_signal / (on_signal.sum() / count), 1.0, rtol=0.01, atol=0)
    assert np.allclose(on_shield / (on_shield.sum() / count), 1.0, rtol=0.01, atol=0)

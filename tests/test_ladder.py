import math
from types import SimpleNamespace

import numpy as np
import pytest

from whirl import ladder, targets
from whirl.kits import read_stack
from whirl.ladder import SynthesisError, YNetwork, ZLadder

F_TOP = 3.7e10


@pytest.fixture(scope="module")
def narrow():
    return targets.build_targets(read_stack("sky130A"), "narrow", 1.0)


def capacitance(network, frequency):
    return network.admittance(frequency).imag / (2 * math.pi * frequency)


# frequency grids


@pytest.mark.parametrize("f_top", [1e10, F_TOP, 1.02e8])
def test_grids(f_top):
    fit, proof, report = ladder.fit_grid(f_top), ladder.proof_grid(f_top), ladder.report_grid(f_top)
    grids = {"fit": fit, "proof": proof, "report": report}

    for name, grid in grids.items():
        assert grid.size > 0, name
        assert grid.min() >= ladder.BAND_START_HZ, name
        assert grid.max() <= f_top, name
        assert np.all(np.diff(grid) > 0), name

    # disjoint, also within rounding
    for first, second in (("fit", "proof"), ("fit", "report"), ("proof", "report")):
        ratio = np.abs(np.log(grids[first][:, None] / grids[second][None, :]))
        assert ratio.min() > 1e-6, f"{first} and {second} grids share a point"

    assert proof[0] == ladder.BAND_START_HZ
    assert proof[-1] == f_top

    # 10 points a decade from 1 MHz, then one point between the last proof point and the band top
    lattice = np.log10(fit / ladder.BAND_START_HZ) * ladder.POINTS_PER_DECADE
    on_lattice = np.abs(lattice - np.round(lattice)) < 1e-9
    regular = fit[on_lattice]
    assert np.array_equal(regular, fit[: regular.size])
    assert regular[0] == pytest.approx(ladder.BAND_START_HZ * 10**0.1, rel=1e-12)
    assert np.allclose(np.diff(np.log10(regular)), 0.1, rtol=0, atol=1e-12)
    assert regular[-1] * 10**0.1 >= f_top * (1 - 1e-9)
    extra = fit[regular.size:]
    if proof[-2] > regular[-1]:
        assert extra == pytest.approx([math.sqrt(proof[-2] * f_top)], rel=1e-12)
    else:
        assert extra.size == 0


def test_fit_grid_at_a_decade_edge():
    # the band top 1e10 falls on the lattice, so the fit grid stops at 10^9.9 and adds 10^9.975
    fit = ladder.fit_grid(1e10)
    assert fit.size == 40
    assert fit[-2] == pytest.approx(10**9.9, rel=1e-12)
    assert fit[-1] == pytest.approx(10**9.975, rel=1e-12)


@pytest.mark.parametrize("f_top, count", [(1e10, 160), (F_TOP, 182)])
def test_report_grid_count_and_spacing(f_top, count):
    # 40 points a decade, a quarter step above the lattice of 1 MHz
    grid = ladder.report_grid(f_top)
    assert grid.size == count
    assert grid[0] == pytest.approx(1e6 * 10 ** (0.25 / 40), rel=1e-12, abs=0)
    assert np.allclose(np.diff(np.log10(grid)), 1 / 40, rtol=0, atol=1e-12)
    assert grid[-1] < f_top


# Z ladder


@pytest.mark.parametrize("f_delta, crowd_corner", [(2e9, 5e9), (5e9, 2e9)])
def test_starting_poles(f_delta, crowd_corner):
    # the lower of the skin-effect onset and the crowding corner 1 / (2 pi tau) starts the poles, here 2 GHz
    values = SimpleNamespace(f_delta=f_delta, crowd_time=1 / (2 * math.pi * crowd_corner))
    poles = ladder.starting_poles(values, 4, 1e10)
    hand = 2 * math.pi * np.array([2e9, 2e9 * 10 ** (1 / 3), 2e9 * 10 ** (2 / 3), 2e10])
    assert poles == pytest.approx(hand, rel=1e-12, abs=0)


def test_dc_against_impedance_at_one_hertz(narrow):
    for order in range(1, ladder.LARGEST_Z_ORDER + 1):
        z, _ = ladder.fit_z(narrow, order, F_TOP)
        resistance, inductance = z.dc()
        impedance = z.impedance(1.0)
        assert impedance.real == pytest.approx(resistance, rel=1e-9), order
        assert impedance.imag / (2 * math.pi) == pytest.approx(inductance, rel=1e-6), order


def test_dc_of_hand_ladder():
    # L_inf + R1 || (L1 + R2): DC resistance R1 R2 / (R1 + R2), inductance L_inf + L1 (R1 / (R1 + R2))^2
    z = ZLadder(1e-7, np.array([3.0, 1.0]), np.array([2e-6]))
    resistance, inductance = z.dc()
    assert resistance == pytest.approx(0.75, rel=1e-12)
    assert inductance == pytest.approx(1e-7 + 2e-6 * 0.75**2, rel=1e-12)


def test_fit_z_keeps_dc_exact(narrow):
    for order in range(ladder.LARGEST_Z_ORDER + 1):
        z, residual = ladder.fit_z(narrow, order, F_TOP)
        resistance, inductance = z.dc()
        assert resistance == pytest.approx(narrow.r_dc, rel=1e-9), order
        assert inductance == pytest.approx(narrow.l_0, rel=1e-9), order
        assert z.l_inf == (narrow.l_inf if order else narrow.l_0), order
        assert np.isfinite(residual)


def test_foster_to_cauer():
    l_inf, r_dc = 3.0e-7, 27000.0
    residues = np.array([2e4, 5e4, 1e5])
    poles = 2 * np.pi * np.array([1e9, 1e10, 1e11])
    scale = float(np.exp(np.mean(np.log(poles))))
    z = ladder.foster_to_cauer(l_inf, r_dc, residues, poles, scale)

    frequency = np.geomspace(1e6, 1e11, 20)
    s = 2j * np.pi * frequency
    foster = s * l_inf + r_dc + sum(residue * s / (s + pole) for residue, pole in zip(residues, poles))
    assert np.allclose(z.impedance(frequency) / foster, 1.0, rtol=0, atol=1e-9)
    assert z.order == 3
    assert z.l_inf == l_inf
    assert np.all(z.resistors > 0)
    assert np.all(z.inductors > 0)


# Y network


def test_first_order_y_limits(narrow):
    y = ladder.first_order_y(narrow)
    assert y.c_oxo == narrow.c_oxo
    assert y.c_ox[0] == narrow.c_ox
    assert capacitance(y, 1.0) == pytest.approx(narrow.c_0, rel=1e-9, abs=0)
    assert capacitance(y, 1e20) == pytest.approx(narrow.c_inf, rel=1e-9, abs=0)


def test_y_without_coxo(narrow):
    y = ladder.y_without_coxo(narrow)
    assert y.c_oxo == 0.0
    assert capacitance(y, 1.0) == pytest.approx(narrow.c_0, rel=1e-9, abs=0)
    assert capacitance(y, 1e20) == pytest.approx(narrow.c_inf, rel=1e-9, abs=0)


def test_y_without_csi(narrow):
    first = ladder.first_order_y(narrow)
    y = ladder.y_without_csi(narrow)
    assert np.all(y.c_si == 0.0)
    assert np.array_equal(y.g_si, first.g_si)
    assert "no longer obeys G = 2 pi Frel C" in y.note
    assert first.note == ""


@pytest.mark.parametrize("order", [2, 3, 4])
def test_fit_y_keeps_limits(narrow, order):
    y, residual = ladder.fit_y(narrow, order, F_TOP)
    assert y.order == order
    assert capacitance(y, 1.0) == pytest.approx(narrow.c_0, rel=1e-9, abs=0)
    assert capacitance(y, 1e20) == pytest.approx(narrow.c_inf, rel=1e-9, abs=0)
    assert np.isfinite(residual)


# order search


class Fitted:
    def __init__(self, order):
        self.order = order


def fake_fit(residuals, failing=()):
    def fit(values, order, f_top):
        if order in failing:
            raise SynthesisError(f"no fit at order {order}")
        return Fitted(order), residuals[order]

    return fit


def search(residuals, failing=()):
    return ladder._search(fake_fit(residuals, failing), len(residuals) - 1, None, F_TOP, "Z")


def test_search_takes_lowest_order_under_limit():
    network, residual, notes = search([0.05, 0.01, 0.001])
    assert (network.order, residual, notes) == (1, 0.01, [])


@pytest.mark.parametrize("residuals, kept", [([0.05, 0.03, 0.04], 1), ([0.03, 0.05, 0.04], 0)])
def test_search_keeps_best_when_none_under(residuals, kept):
    network, residual, notes = search(residuals)
    assert network.order == kept
    assert residual == residuals[kept]
    assert len(notes) == 1
    assert f"no Z order up to 2 reached 2% on the fit grid; kept order {kept}" in notes[0]


def test_search_limit_is_strict():
    network, _, notes = search([0.05, 0.02, 0.0199])
    assert network.order == 2
    assert notes == []
    network, _, notes = search([0.02, 0.05])
    assert network.order == 0
    assert "kept order 0 at 2.00%" in notes[-1]


def test_search_skips_failed_order():
    network, residual, notes = search([0.01, 0.015], failing={0})
    assert (network.order, residual) == (1, 0.015)
    assert notes == ["Z order 0 failed to fit: no fit at order 0"]

    network, residual, notes = search([0.05, 0.0, 0.03], failing={1})
    assert network.order == 2
    assert notes[0] == "Z order 1 failed to fit: no fit at order 1"
    assert "kept order 2 at 3.00%" in notes[1]


def test_search_fails_when_every_order_fails():
    with pytest.raises(SynthesisError, match="no Z order could be fitted: Z order 0 failed .*Z order 2 failed"):
        search([0.01, 0.01, 0.01], failing={0, 1, 2})


# segmentation


def test_rule_sections(narrow):
    wavelength = float(narrow.wavelength(F_TOP))
    assert ladder.rule_sections(narrow, 0.4 * wavelength, F_TOP) == 8
    assert ladder.rule_sections(narrow, 0.4001 * wavelength, F_TOP) == 9
    assert ladder.rule_sections(narrow, 1e-3 * wavelength, F_TOP) == 1


def test_denser_rule_sections(narrow):
    wavelength = float(narrow.wavelength(F_TOP))
    assert ladder.rule_sections(narrow, 0.4 * wavelength, F_TOP, per_wavelength=40) == 16
    assert ladder.rule_sections(narrow, 0.4 * wavelength, F_TOP, per_wavelength=80) == 32
    assert ladder.rule_sections(narrow, 0.4001 * wavelength, F_TOP, per_wavelength=80) == 33


@pytest.mark.parametrize("per_wavelength", [0, -20, 20.0, None])
def test_bad_sections_per_wavelength_fail(narrow, per_wavelength):
    with pytest.raises(SynthesisError, match="sections per wavelength"):
        ladder.rule_sections(narrow, 1e-3, F_TOP, per_wavelength=per_wavelength)


# netlist


def elements(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("."):
            continue
        name, _, _, value = line.split()
        assert name not in values, f"element {name} given twice"
        values[name] = float(value)
    return values


def test_line_subcircuit(narrow):
    z, _ = ladder.fit_z(narrow, 2, F_TOP)
    y = ladder.first_order_y(narrow)
    length, sections = 1.5e-3, 8
    text = ladder.line_subcircuit("wire", z, y, length, sections)
    lines = text.splitlines()
    assert lines[0] == ".subckt wire in out ref"
    assert lines[-1] == ".ends wire"
    values = elements(text)

    # Y/2 at both ends and a whole Y at every inner node
    lumps = sorted(name for name in values if name.startswith("cy") and name.endswith("_x1"))
    assert lumps == sorted(f"cy{index}_x1" for index in range(sections + 1))
    outer = [name for name in values if name.startswith("cy") and name.endswith("_o")]
    assert sorted(outer) == sorted(f"cy{index}_o" for index in range(sections + 1))
    step = length / sections
    assert values["cy0_o"] == pytest.approx(0.5 * y.c_oxo * step, rel=1e-11, abs=0)
    assert values[f"cy{sections}_o"] == pytest.approx(0.5 * y.c_oxo * step, rel=1e-11, abs=0)
    assert values["cy4_o"] == pytest.approx(y.c_oxo * step, rel=1e-11, abs=0)
    assert sum(values[name] for name in outer) == pytest.approx(y.c_oxo * length, rel=1e-11, abs=0)

    series = [name for name in values if name.startswith("lz") and name.endswith("_inf")]
    assert len(series) == sections
    assert sum(values[name] for name in series) == pytest.approx(z.l_inf * length, rel=1e-11, abs=0)


@pytest.mark.parametrize("length, sections", [(1e-3, 0), (1e-3, -1), (0.0, 8), (-1e-3, 8), (float("nan"), 8)])
def test_line_subcircuit_rejects_bad_input(narrow, length, sections):
    z = ZLadder(narrow.l_0, np.array([narrow.r_dc]), np.array([]))
    y = ladder.first_order_y(narrow)
    with pytest.raises(SynthesisError):
        ladder.line_subcircuit("wire", z, y, length, sections)


def test_line_subcircuit_rejects_lump_without_conductance(narrow):
    z = ZLadder(narrow.l_0, np.array([narrow.r_dc]), np.array([]))
    y = YNetwork(narrow.c_oxo, np.array([narrow.c_ox]), np.array([1e-10]), np.array([0.0]))
    with pytest.raises(SynthesisError, match="floating node"):
        ladder.line_subcircuit("wire", z, y, 1e-3, 1)


def test_rc_line_has_no_inductor(narrow):
    z = ZLadder(0.0, np.array([narrow.r_dc]), np.array([]))
    y = YNetwork(narrow.c_0, np.array([]), np.array([]), np.array([]))
    length, sections = 2e-3, 4
    values = elements(ladder.line_subcircuit("wire", z, y, length, sections))
    resistors = [name for name in values if name.startswith("r")]
    capacitors = [name for name in values if name.startswith("c")]
    assert not [name for name in values if name.startswith("l")]
    assert len(resistors) == sections and len(capacitors) == sections + 1
    assert sum(values[name] for name in resistors) == pytest.approx(narrow.r_dc * length, rel=1e-11, abs=0)
    assert sum(values[name] for name in capacitors) == pytest.approx(narrow.c_0 * length, rel=1e-11, abs=0)


def test_lumps_without_series_inductance_are_refused(narrow):
    z, _ = ladder.fit_z(narrow, 2, F_TOP)
    z.l_inf = 0.0
    with pytest.raises(SynthesisError, match="positive L_inf"):
        ladder.line_subcircuit("wire", z, ladder.first_order_y(narrow), 1e-3, 2)

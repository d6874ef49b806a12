from types import SimpleNamespace

import numpy as np
import pytest

from whirl import devices, kits, ladder, proof, report, targets


def resistor_y(resistance, count=1):
    g = 1 / resistance
    return np.repeat(np.array([[g, -g], [-g, g]], dtype=complex)[:, :, None], count, axis=2)


def test_series_resistor_scattering_by_hand():
    # a 5 ohm series resistor at 50 ohm: S11 = 5 / 105, S21 = 100 / 105
    s = report.scattering(resistor_y(5.0))[0]
    assert s[0, 0] == pytest.approx(5 / 105)
    assert s[1, 0] == pytest.approx(100 / 105)
    assert s[0, 1] == pytest.approx(100 / 105)
    assert s[1, 1] == pytest.approx(5 / 105)


def test_touchstone_column_order(tmp_path):
    # unequal Y12 and Y21, so a swap of S21 and S12 shows
    y = np.array([[0.02, -0.001], [-0.03, 0.02]], dtype=complex)[:, :, None]
    path = tmp_path / "line.s2p"
    report.write_touchstone(path, [1e9], y, "test")
    lines = path.read_text().splitlines()
    assert lines[2] == "# Hz S RI R 50"
    values = [float(v) for v in lines[3].split()]
    assert len(values) == 9 and values[0] == pytest.approx(1e9)
    s = report.scattering(y)[0]
    for position, (row, column) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        assert values[1 + 2 * position] == pytest.approx(s[row, column].real, rel=1e-10)
        assert values[2 + 2 * position] == pytest.approx(s[row, column].imag, rel=1e-10, abs=1e-15)
    assert abs(s[1, 0] - s[0, 1]) > 0.01


def test_proof_line_s11_at_1mhz_against_dc_resistance():
    # at 1 MHz the line is its DC loop resistance: S11 = R l / (R l + 100)
    stack = kits.read_stack("sky130A")
    result = proof.run_proof(stack, devices.cutoff_frequency("sky130A"), cases=("narrow",), resistivities=(1.0,))[0]
    resistance = (stack.sheet_ohm / (stack.min_width_um * 1e-6) + stack.sheet_ohm / (2 * stack.min_width_um * 1e-6)) * result.line.length_m
    s = report.scattering(result.y_matrix)
    assert result.frequency[0] == pytest.approx(1e6)
    assert s[0, 0, 0].real == pytest.approx(resistance / (resistance + 100), rel=0.01)
    assert abs(s[0, 1, 0]) == pytest.approx(100 / (resistance + 100), rel=0.01)


def kit_run(cutoffs=None, denser=()):
    return report.KitRun("sky130A", None, 6e10, [], list(denser), cutoffs or {}, [])


def test_cutoff_rows_give_relaxation_frequency_and_regime():
    # Frel is 153.6 GHz at 1 ohm cm and 11.38 GHz at 13.5 ohm cm
    cutoffs = {(case, rho): (1e11, None) for case in report.CASES for rho in report.RESISTIVITIES_OHM_CM}
    cutoffs[("wide", 1.0)] = (None, (2.2e12, 0.0208))
    rows = {tuple(cell.strip() for cell in line.split("|")[1:3]): line for line in report.cutoff_section(kit_run(cutoffs))[2:]}
    assert "| 100 | 153.6 | conductor |" in rows[("narrow", "1")]
    assert "| 100 | 11.38 | dielectric |" in rows[("narrow", "13.5")]
    assert "none (share levels off at 2.08% from 2200 GHz) | 153.6 | dielectric where it levels off" in rows[("wide", "1")]


def test_cutoff_rows_need_every_case():
    with pytest.raises(KeyError):
        report.cutoff_section(kit_run({("narrow", 1.0): (1e11, None)}))


class FlatTargets:
    def y(self, frequency):
        return 0.001 + 1j


def distributed(case, rho, per_wavelength, r):
    line = proof.ProofLine("sky130A", case, rho, 6e10, FlatTargets(), None, 1e-3, per_wavelength // 2, "line", per_wavelength)
    values = {q: np.array([0.0, r if q == "r" else 0.0]) for q in proof.QUANTITIES}
    return proof.ProofResult(line, np.array([1e6, 6e10]), None, values, values)


def test_density_rows_name_the_fewest_or_more_than_the_largest():
    runs = []
    for case in report.CASES:
        for rho in report.RESISTIVITIES_OHM_CM:
            # narrow needs 40 a wavelength, wide needs 20 and paper meets the bound at none of them
            errors = {"narrow": (0.079, 0.02, 0.005), "wide": (0.01, 0.005, 0.001), "paper": (0.2, 0.1, 0.06)}[case]
            runs += [distributed(case, rho, density, r) for density, r in zip(proof.DENSITIES, errors)]
    lines = report.density_section(kit_run(denser=runs))
    assert "| narrow | 1 | 40 |" in lines
    assert "| wide | 13.5 | 20 |" in lines
    assert "| paper | 1 | more than 80 |" in lines


# model plots


def test_model_panels_units_and_tables(stack):
    values = targets.build_targets(stack, "narrow", 1.0)
    # the order-0 ladder is exactly R_dc + s L_0
    z = ladder.ZLadder(values.l_0, np.array([values.r_dc]), np.array([]))
    y = ladder.first_order_y(values)
    grid = np.array([1e6, 3e10])
    omega = 2 * np.pi * grid
    panels = report.model_panels(values, z, y, grid)
    assert [name for name, _, _ in panels] == ["R (ohm/mm)", "L (nH/mm)", "C (aF/um)", "G (S/m)"]
    (_, r_t, r_n), (_, l_t, l_n), (_, c_t, c_n), (_, g_t, g_n) = panels

    # ohm/m to ohm/mm, H/m to nH/mm, F/m to aF/um
    z_t, y_t = values.z(grid), values.y(grid)
    assert r_t == pytest.approx(z_t.real * 1e-3, rel=1e-12, abs=0)
    assert l_t == pytest.approx(z_t.imag / omega * 1e6, rel=1e-12, abs=0)
    assert c_t == pytest.approx(y_t.imag / omega * 1e12, rel=1e-12, abs=0)
    assert g_t == pytest.approx(y_t.real, rel=1e-12, abs=0)
    assert r_n == pytest.approx([values.r_dc * 1e-3] * 2, rel=1e-12, abs=0)
    assert l_n == pytest.approx([values.l_0 * 1e6] * 2, rel=1e-12, abs=0)
    y_n = y.admittance(grid)
    assert c_n == pytest.approx(y_n.imag / omega * 1e12, rel=1e-12, abs=0)
    assert g_n == pytest.approx(y_n.real, rel=1e-12, abs=0)

    # at 1 MHz the target panels read R_dc, L_0 and C_0 as the targets table prints them (4 digits)
    result = SimpleNamespace(line=SimpleNamespace(case="narrow", resistivity_ohm_cm=1.0, targets=values))
    header, _, row = report.targets_section(report.KitRun("sky130A", stack, 6e10, [result], [], {}, []))
    names, cells = ([cell.strip() for cell in line.strip("|").split("|")] for line in (header, row))
    assert [names[index] for index in (1, 3, 5)] == ["R_dc loop, signal and shields (ohm/mm)", "L_0 (nH/mm)", "C_0 (aF/um)"]
    r_dc, l_0, c_0 = (float(cells[index]) for index in (1, 3, 5))
    assert r_t[0] == pytest.approx(r_dc, rel=1e-3, abs=0)
    assert l_t[0] == pytest.approx(l_0, rel=1e-3, abs=0)
    assert c_t[0] == pytest.approx(c_0, rel=1e-3, abs=0)


def test_targets_table_gives_loop_and_signal_resistance(stack):
    # narrow by hand: 0.029 ohm/sq over 1.6 um is 18.125 ohm/mm alone and 27.19 ohm/mm with both shields
    proofs = [
        SimpleNamespace(line=SimpleNamespace(case=case, resistivity_ohm_cm=1.0, targets=targets.build_targets(stack, case, 1.0)))
        for case in report.CASES
    ]
    header, _, *rows = report.targets_section(report.KitRun("sky130A", stack, 6e10, proofs, [], {}, []))
    names = [cell.strip() for cell in header.strip("|").split("|")]
    assert names[:3] == ["case", "R_dc loop, signal and shields (ohm/mm)", "R signal alone (ohm/mm)"]
    cells = {row.strip("|").split("|")[0].strip(): [float(cell) for cell in row.strip("|").split("|")[1:3]] for row in rows}
    assert cells["narrow"] == pytest.approx([18.125 * 1.5, 18.125], rel=1e-3, abs=0)

    # the wide signal is 4 w wide and its shields 2 w, so there the loop is twice the signal
    assert cells["wide"] == pytest.approx([18.125 / 2, 18.125 / 4], rel=1e-3, abs=0)

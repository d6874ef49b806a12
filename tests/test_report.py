import numpy as np
import pytest

from whirl import devices, kits, proof, report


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

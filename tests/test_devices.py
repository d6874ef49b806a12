import pytest

from whirl import devices
from whirl.kits import KitError


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_ft_against_single_pole_reading_at_1ghz(kit):
    # Well below fT, h21 falls as fT / f, so 1 GHz times |h21(1 GHz)| is a second reading of fT
    # from the same AC run; a missed crossing or a factor of 2 would fall outside 20%.
    gain = devices.current_gain(kit)
    assert gain["ft"] == pytest.approx(1e9 * gain["h21_1g"], rel=0.20)
    assert 10e9 < gain["ft"] < 300e9


def test_minimum_length_read_from_cell_netlists():
    assert devices.minimum_length_um("sky130A") == pytest.approx(0.15)
    assert devices.minimum_length_um("ihp-sg13g2") == pytest.approx(0.13)


def test_nominal_voltage_read_from_liberty_headers():
    assert devices.nominal_voltage("sky130A") == pytest.approx(1.8)
    assert devices.nominal_voltage("ihp-sg13g2") == pytest.approx(1.2)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        devices.setup("nokit")


@pytest.mark.parametrize("text, value", [("150000u", 0.15), ("130.00n", 1.3e-7), ("5", 5.0), ("1.2meg", 1.2e6), ("2e-6", 2e-6)])
def test_spice_numbers(text, value):
    assert devices.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3u", "u5"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        devices.spice_number(text)


def test_init_lines_write_out_pdk_paths(monkeypatch):
    lines = devices.init_lines("ihp-sg13g2")
    assert any(line.startswith("osdi") for line in lines)
    assert not any("$PDK" in line for line in lines)

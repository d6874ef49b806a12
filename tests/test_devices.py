import math
from pathlib import Path

import pytest

from whirl import cells, devices, spice
from whirl.kits import KitError

KITS = ["sky130A", "ihp-sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_ft_against_gm_over_cgg(kit):
    ft = devices.cutoff_frequency(kit)
    gate = devices.transconductance_ft(kit)
    devices.check_ft_agreement(ft, gate["ft"])
    assert 10e9 < ft < 300e9


@pytest.mark.parametrize("kit", KITS)
def test_ft_crossing_on_single_pole_slope(kit):
    # Well below fT, h21 falls as fT / f. This only shows that the crossing was taken
    # on that slope; a wrong bias, model or scale moves both readings alike.
    gain = devices.current_gain(kit)
    assert gain["ft"] == pytest.approx(1e9 * gain["h21_1g"], rel=0.20)


@pytest.mark.parametrize("kit", KITS)
def test_ft_decks_run_at_liberty_temperature(kit):
    temperature = devices.liberty_header(kit).nom_temperature
    assert temperature == 25
    for deck in (devices.ft_deck(kit), devices.ft_op_deck(kit)):
        assert ".temp 25" in deck.text.splitlines()


@pytest.mark.parametrize("kit", KITS)
def test_ft_decks_share_device_and_bias(kit):
    def circuit(deck):
        return deck.text.split(".control")[0].splitlines()[1:]

    assert circuit(devices.ft_deck(kit)) == circuit(devices.ft_op_deck(kit))


# fT agreement limits

def test_ft_agreement_inside_limits():
    lower, upper = devices.FT_RATIO_LIMITS
    assert devices.check_ft_agreement(lower * 1.001 * 50e9, 50e9) == pytest.approx(lower * 1.001)
    assert devices.check_ft_agreement(upper * 0.999 * 50e9, 50e9) == pytest.approx(upper * 0.999)


@pytest.mark.parametrize("factor", [devices.FT_RATIO_LIMITS[0] * 0.999, devices.FT_RATIO_LIMITS[1] * 1.001, 0.5, 2.0])
def test_ft_agreement_fails_past_limits(factor):
    with pytest.raises(ValueError, match="outside"):
        devices.check_ft_agreement(factor * 60e9, 60e9)


@pytest.mark.parametrize("first, second", [(62e9, 58.6e9), (58.6e9, 62e9)])
def test_ft_agreement_both_orders(first, second):
    assert devices.check_ft_agreement(first, second) == pytest.approx(first / second)


@pytest.mark.parametrize("value", [0.0, -60e9, math.nan, math.inf, "60e9", None, True])
def test_ft_agreement_garbled_input_fails(value):
    with pytest.raises(ValueError, match="positive frequency"):
        devices.check_ft_agreement(value, 60e9)
    with pytest.raises(ValueError, match="positive frequency"):
        devices.check_ft_agreement(60e9, value)


# gate figures from the operating point

OVERLAPS = ("cgso", "cgdo")


def readings(**changes):
    values = {"gm": 2.5e-3, "cgg": 4e-15, "cgso": 1e-15, "cgdo": 1e-15, "cgg_gate": 6e-15}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_gate_figures_add_overlaps():
    figures = devices.gate_figures(readings(), OVERLAPS)
    assert figures["cgg"] == pytest.approx(6e-15, rel=1e-12, abs=0)
    assert figures["ft"] == pytest.approx(2.5e-3 / (2 * math.pi * 6e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_gate_figures_hold_sum_to_gate_reading(scale, passes):
    # the sum is 6 fF, so the gate reading is moved to put the sum just inside or past 5%
    measures = readings(cgg_gate=6e-15 / scale)
    if passes:
        assert devices.gate_figures(measures, OVERLAPS)["cgg"] == pytest.approx(6e-15, rel=1e-12, abs=0)
    else:
        with pytest.raises(spice.SpiceError, match="off the gate"):
            devices.gate_figures(measures, OVERLAPS)


def test_gate_figures_catch_a_missing_overlap():
    with pytest.raises(spice.SpiceError, match="off the gate"):
        devices.gate_figures(readings(), ("cgso",))


@pytest.mark.parametrize("name", ["gm", "cgg", "cgdo", "cgg_gate"])
def test_gate_figures_missing_reading_fails(name):
    with pytest.raises(spice.SpiceError, match=f"no {name}"):
        devices.gate_figures(readings(**{name: None}), OVERLAPS)


@pytest.mark.parametrize("name, value", [("gm", 0.0), ("gm", -2.5e-3), ("cgg", math.nan), ("cgso", "1f"),
                                         ("cgg_gate", -6e-15), ("cgg_gate", math.inf)])
def test_gate_figures_garbled_reading_fails(name, value):
    with pytest.raises(spice.SpiceError, match=name):
        devices.gate_figures(readings(**{name: value}), OVERLAPS)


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


# model sections

CASES = Path(__file__).parent / "cases" / "models"


def test_model_section_makes_its_files_absolute():
    lines = devices.library_section(CASES / "two_sections.lib", "SLOW")
    assert lines == [".param speed=1", f".include {CASES / 'inner' / 'slow.spice'}", f".lib {CASES / 'other.lib'} deep"]


def test_model_section_stops_at_its_own_end():
    lines = devices.library_section(CASES / "two_sections.lib", "fast")
    assert lines == [".param speed=2", f".include {CASES / 'inner' / 'fast.spice'}"]


@pytest.mark.parametrize("section, message", [
    ("typical", "no section typical"),
    ("open", "section open has no .endl"),
])
def test_model_section_missing_or_open_fails(section, message):
    with pytest.raises(KitError, match=message):
        devices.library_section(CASES / "two_sections.lib", section)


def test_model_section_with_a_missing_file_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(KitError, match="missing.spice is not found"):
        devices.library_section(library, "tt")


def test_model_section_inside_another_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.lib ss\n.endl ss\n.endl tt\n")
    with pytest.raises(KitError, match="section ss starts inside section tt"):
        devices.library_section(library, "tt")


def test_model_library_missing_fails(tmp_path):
    with pytest.raises(KitError, match="model library is missing"):
        devices.library_section(tmp_path / "none.lib", "tt")


@pytest.mark.parametrize("kit", KITS)
def test_model_section_solves_as_the_lib_card(kit, tmp_path):
    # the operating point of the kit's inverter, loaded through the .lib card and through its section
    card = devices.setup(kit).models.replace("$PDK_ROOT", str(devices.pdk_root()))
    vdd = devices.nominal_voltage(kit)
    cell = devices.setup(kit).inverter
    body = [cells.netlist_line(kit), f"vdd vdd 0 {vdd}", f"va a 0 {vdd / 2}",
            cells.instance(kit, cell, "inv", {"A": "a", "Y": "y"}), ".control", "op", "print v(y) i(vdd)", ".endc", ".end"]
    texts = ["\n".join([f"inverter at mid-rail, {name}", models, *body]) for name, models in
             (("lib card", card), ("section", devices.models_line(kit)))]
    results = [spice.run_one(spice.Deck(text=text, measures=("v(y)", "i(vdd)"), init=devices.init_lines(kit),
                                        name=f"models-{kit}"), root=tmp_path) for text in texts]
    assert results[0]["measures"] == results[1]["measures"]
    assert 0 < results[0]["measures"]["v(y)"] < vdd

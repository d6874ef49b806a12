import math

import pytest

from whirl import cells, devices, spice
from whirl.kits import KitError

SIX = {
    "sky130A": ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__dfxtp_1"),
    "ihp-sg13g2": ("sg13g2_buf_8", "sg13g2_inv_4", "sg13g2_dfrbp_1"),
}


def test_ports_read_from_kit_netlists():
    assert cells.ports("sky130A", "sky130_fd_sc_hd__dfxtp_1") == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert cells.ports("ihp-sg13g2", "sg13g2_dfrbp_1") == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert cells.ports("ihp-sg13g2", "sg13g2_buf_8") == ("X", "A", "VDD", "VSS")
    for kit, names in SIX.items():
        roles = cells.roles(kit)
        assert set(roles.drivers.values()) | {roles.load} == set(names)


def test_instance_ties_supplies_and_names_pins():
    line = cells.instance("ihp-sg13g2", "sg13g2_inv_4", "drive", {"A": "a", "Y": "x"})
    assert line == "xdrive x a vdd 0 sg13g2_inv_4"
    line = cells.instance("sky130A", "sky130_fd_sc_hd__buf_8", "drive", {"A": "a", "X": "x"})
    assert line == "xdrive a 0 0 vdd vdd x sky130_fd_sc_hd__buf_8"


def test_instance_refuses_unknown_and_open_pins():
    with pytest.raises(cells.CellError, match="has no pin B"):
        cells.instance("sky130A", "sky130_fd_sc_hd__buf_8", "drive", {"A": "a", "B": "b", "X": "x"})
    with pytest.raises(cells.CellError, match="pin X of sky130_fd_sc_hd__buf_8 is left unconnected"):
        cells.instance("sky130A", "sky130_fd_sc_hd__buf_8", "drive", {"A": "a"})
    with pytest.raises(cells.CellError, match="no .subckt sky130_fd_sc_hd__buf_99"):
        cells.ports("sky130A", "sky130_fd_sc_hd__buf_99")
    with pytest.raises(KitError, match="nokit"):
        cells.roles("nokit")


def test_continued_subckt_line_is_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* two cells\n.subckt one A\n+ B Y\nr1 A Y 1k\n.ends\n.subckt two X Y\n.ends\n")
    assert cells._port_lists(path)["one"][0] == ("A", "B", "Y")
    assert cells._port_lists(path)["two"][0] == ("X", "Y")


def test_inverting_drivers():
    assert cells.is_inverting("sky130A", "sky130_fd_sc_hd__clkinv_4")
    assert not cells.is_inverting("sky130A", "sky130_fd_sc_hd__buf_8")
    assert cells.driver_pins("sg13g2_inv_4") == ("A", "Y")
    assert cells.driver_pins("sg13g2_buf_8") == ("A", "X")


LEVELS = 49


def quasi_static_capacitance(kit, cell, pin, tied, vdd, temperature):
    """Second reading of a pin capacitance: imag(Y) / omega of an AC run at each of several DC levels of
    the pin, integrated over the swing, from a deck written here."""
    pins = dict(tied)
    pins[pin] = "pin"
    for port in cells.ports(kit, cell):
        if port not in pins and port not in cells.roles(kit).supplies:
            pins[port] = f"open_{port.lower()}"
    levels = [vdd * index / (LEVELS - 1) for index in range(LEVELS)]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vpin dc = {level!r}", "ac lin 1 100meg 100meg",
                    f"let cap_{index} = -imag(i(vpin)) / (2 * pi * 100e6)", f"print cap_{index}"]
    text = "\n".join([
        "quasi-static pin capacitance",
        devices.models_line(kit),
        cells.netlist_line(kit),
        f".temp {temperature:g}",
        f"vdd vdd 0 {vdd}",
        "vpin pin 0 dc 0 ac 1",
        cells.instance(kit, cell, "cell", pins),
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"
    names = tuple(f"cap_{index}" for index in range(LEVELS))
    deck = spice.Deck(text=text, measures=names, init=devices.init_lines(kit), name=f"ac-cap-{cell}")
    values = spice.run_one(deck)["measures"]
    capacitance = [values[name] for name in names]
    # trapezoids over equal steps of the swing
    return (sum(capacitance) - 0.5 * (capacitance[0] + capacitance[-1])) / (LEVELS - 1), capacitance


@pytest.mark.parametrize("kit, tied", [("sky130A", {"D": "0"}), ("ihp-sg13g2", {"D": "0", "RESET_B": "vdd"})])
def test_clock_pin_capacitance_against_quasi_static_reading(kit, tied):
    # The ramp takes 100 ps, slow next to the pin's own RC, so the charge over swing must come close
    # to the small-signal capacitance integrated over the swing; a factor of 2 falls far outside.
    header = devices.liberty_header(kit)
    vdd, temperature = header.nom_voltage, header.nom_temperature
    load = cells.roles(kit).load
    swing = cells.pin_capacitance(kit, load, "CLK", tied, temperature, vdd)
    average, readings = quasi_static_capacitance(kit, load, "CLK", tied, vdd, temperature)
    assert 0.5e-15 < swing < 20e-15
    assert math.isclose(swing, average, rel_tol=0.05), (swing, average, readings)


def test_tied_pin_must_go_to_a_rail():
    with pytest.raises(cells.CellError, match="0 or vdd"):
        cells.pin_capacitance_deck("sky130A", "sky130_fd_sc_hd__dfxtp_1", "CLK", {"D": "mid"}, 25, 1.8)

import pytest

from whirl import cells, corners, devices, kits, spice
from whirl.kits import KitError, pdk_root

# the corner table of the design: voltage (V) and temperature (C) of each kit header
TABLE = {
    ("sky130A", "tt"): (1.80, 25.0, "tt"),
    ("sky130A", "ss"): (1.60, 100.0, "ss"),
    ("sky130A", "ff"): (1.95, -40.0, "ff"),
    ("ihp-sg13g2", "typ"): (1.20, 25.0, "mos_tt"),
    ("ihp-sg13g2", "slow"): (1.08, 125.0, "mos_ss"),
    ("ihp-sg13g2", "fast"): (1.32, -40.0, "mos_ff"),
}


@pytest.mark.parametrize("kit, name", sorted(TABLE))
def test_corner_rows_against_the_kit_headers(kit, name):
    corner = corners.corner(kit, name)
    header = corners.header(corner)
    voltage, temperature, section = TABLE[(kit, name)]
    assert header.nom_voltage == pytest.approx(voltage, rel=1e-9, abs=0)
    assert header.nom_temperature == temperature
    assert corner.section == section
    assert header.operating_conditions == corner.conditions
    # the header's own name, as the kit's file names it, holds the corner
    assert corner.conditions in header.path.stem and name in header.path.stem


def test_typical_is_the_default_and_the_only_tt_process():
    assert corners.corner("sky130A").name == "tt" and corners.corner("ihp-sg13g2").name == "typ"
    for kit in ("sky130A", "ihp-sg13g2"):
        assert [corner.name for corner in corners.CORNERS if corner.kit == kit and corner.typical] == \
            [corners.corner(kit).name]
        assert sorted(corner.process for corner in corners.CORNERS if corner.kit == kit) == ["ff", "ss", "tt"]


def test_unknown_corner_fails_with_the_table_names():
    with pytest.raises(KitError) as error:
        corners.corner("sky130A", "nocorner")
    assert "no corner 'nocorner' on sky130A; its corners are tt, ss, ff" in str(error.value)
    with pytest.raises(KitError, match="its corners are typ, slow, fast"):
        corners.corner("ihp-sg13g2", "ss")
    with pytest.raises(KitError, match="no corners for kit 'nokit'"):
        corners.corner("nokit")


def test_header_whose_name_disagrees_fails(tmp_path):
    slow = corners.corner("sky130A", "ss")
    with pytest.raises(KitError, match="names operating conditions 'tt_025C_1v80', but corner ss of sky130A is "
                                       "'ss_100C_1v60'"):
        corners.check_header(slow, corners.header(corners.corner("sky130A")))
    # a copy of the kit's slow library whose header names another corner
    text = (pdk_root() / slow.liberty).read_text()
    assert text.count('default_operating_conditions : "ss_100C_1v60";') == 1
    path = tmp_path / "renamed.lib"
    path.write_text(text.replace('default_operating_conditions : "ss_100C_1v60";',
                                 'default_operating_conditions : "ff_n40C_1v95";'))
    with pytest.raises(KitError, match="'ff_n40C_1v95', but corner ss"):
        corners.check_header(slow, kits.read_liberty_header(path))
    # and one that names none
    path.write_text(text.replace('default_operating_conditions : "ss_100C_1v60";', ""))
    with pytest.raises(KitError, match="names operating conditions None"):
        corners.check_header(slow, kits.read_liberty_header(path))


def test_decks_load_the_corner_section():
    for corner in corners.CORNERS:
        lines = devices.models_line(corner.kit, corner).splitlines()
        assert lines[0].startswith(f"* section {corner.section} of ")
        assert lines[1:] == devices.library_section(pdk_root() / lines[0].split(" of ")[1].replace(
            str(pdk_root()) + "/", ""), corner.section)
    assert devices.models_line("sky130A") == devices.models_line("sky130A", corners.corner("sky130A"))
    with pytest.raises(KitError, match="not of kit sky130A"):
        devices.models_line("sky130A", corners.corner("ihp-sg13g2", "fast"))


def test_conditions_carry_the_corner():
    at = cells.conditions("ihp-sg13g2", corners.corner("ihp-sg13g2", "slow"))
    assert (at.vdd, at.temperature, at.corner.section) == (pytest.approx(1.08), 125.0, "mos_ss")
    with pytest.raises(cells.CellError, match="not of kit sky130A"):
        cells.conditions("sky130A", corners.corner("ihp-sg13g2", "slow"))


# the drivers' delay at one grid point of each new corner, against a deck written here

HAND_DECK = """* second simulation of {cell} at the {corner} corner
{models}
{netlist}
.temp {temperature}
.option reltol=1e-4
vdd vdd 0 {vdd}
vin a 0 pwl(0 0 {start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
{instance}
cload out 0 {load}
.control
tran 0.5p {stop} 0 1p
meas tran rise_delay trig v(a) val={half} rise=1 targ v(out) val={half} {rise_out}=1
meas tran fall_delay trig v(a) val={half} fall=1 targ v(out) val={half} {fall_out}=1
.endc
.end
"""
HAND_TRANSITION_S, HAND_LOAD_F = 50e-12, 50e-15
HAND_SHARE, HAND_FLOOR_S = 0.02, 1e-12


@pytest.mark.parametrize("kit, name", [("sky130A", "ss"), ("sky130A", "ff"), ("ihp-sg13g2", "slow"),
                                       ("ihp-sg13g2", "fast")])
def test_driver_delay_at_a_new_corner_against_a_second_simulation(kit, name):
    corner = corners.corner(kit, name)
    at = cells.conditions(kit, corner)
    cell = cells.roles(kit).drivers["buf_8"]
    spec = cells.cell_spec(kit, cell)
    input_pin, output_pin = cells.driver_pins(cell)
    found = cells.arc_simulator(kit, spec, at, jobs=2)([(HAND_TRANSITION_S, HAND_LOAD_F)])
    figures = found[(HAND_TRANSITION_S, HAND_LOAD_F)]

    # a straight ramp whose 20 to 80% time (the header's thresholds and derate) is the transition
    header, vdd = at.header, at.vdd
    assert header.input_threshold == {"rise": 0.5, "fall": 0.5} and header.output_threshold == {"rise": 0.5, "fall": 0.5}
    ramp = {edge: header.ramp_s(edge, HAND_TRANSITION_S) for edge in ("rise", "fall")}
    start, gap = 0.2e-9, 3e-9
    text = HAND_DECK.format(
        cell=cell, corner=name, models=devices.models_line(kit, corner), netlist=cells.netlist_line(kit),
        temperature=f"{at.temperature:g}", vdd=f"{vdd:g}", half=f"{vdd / 2:g}", start=f"{start:g}",
        rise_end=f"{start + ramp['rise']:g}", fall_start=f"{start + gap:g}", fall_end=f"{start + gap + ramp['fall']:g}",
        stop=f"{start + 2 * gap:g}", load=f"{HAND_LOAD_F:g}", rise_out="rise", fall_out="fall",
        instance=cells.instance(kit, cell, "dut", {input_pin: "a", output_pin: "out"}))
    result = spice.run_one(spice.Deck(text=text, measures=("rise_delay", "fall_delay"), init=devices.init_lines(kit),
                                  name=f"hand-{kit}-{name}"))
    for edge in ("rise", "fall"):
        hand = result["measures"][f"{edge}_delay"]
        ours = figures[f"time|a_x|cell_{edge}"]
        assert abs(ours - hand) <= max(HAND_SHARE * hand, HAND_FLOOR_S), \
            f"{cell} at {name}: cell_{edge} {ours * 1e12:.2f} ps against the second simulation's {hand * 1e12:.2f} ps"


def test_a_part_of_the_library_must_name_the_kit_cells():
    from whirl import liberty

    with pytest.raises(cells.CellError, match="sky130A has no characterized cell sky130_fd_sc_hd__inv_1"):
        liberty.characterize_library("sky130A", names=("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"))


def test_library_names_follow_the_process():
    from whirl import liberty

    assert liberty.library_path("ihp-sg13g2", "build/lib", corners.corner("ihp-sg13g2", "fast"), "drivers").as_posix() \
        == "build/lib/ihp-sg13g2_ff_drivers/whirl_sg13g2_ff_drivers.lib"
    assert liberty.library_path("sky130A").as_posix() == "build/lib/sky130A_tt/whirl_sky130A_tt.lib"


def test_signoff_configurations_by_part():
    assert corners.signoff_config("sky130A") == "whirl_sky130"
    assert corners.signoff_config("ihp-sg13g2", "drivers") == "whirl_sg13g2_drivers"
    assert corners.signoff_config("ihp-sg13g2", "corners") == "whirl_sg13g2_corners"
    for kit, part in (("nokit", ""), ("sky130A", "flops")):
        with pytest.raises(KitError, match="no sign-off configuration"):
            corners.signoff_config(kit, part)
    # every configuration named has its file
    from pathlib import Path
    root = Path(__file__).resolve().parents[1] / "signoff"
    for kit in corners.SIGNOFF_NAMES:
        assert (root / f"{corners.signoff_config(kit)}.toml").is_file()
        assert (root / f"{corners.signoff_config(kit, 'drivers')}.toml").is_file()
        assert (root / "release" / f"{corners.signoff_config(kit, 'corners')}.toml").is_file()

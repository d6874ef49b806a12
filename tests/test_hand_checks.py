import math

import pytest
from conftest import listed_miss

from whirl import ladder, targets

SPEED_OF_LIGHT = 299792458.0  # m/s
VACUUM_PERMITTIVITY = 8.854e-12  # F/m, to 4 digits for the hand figures
SILICON_RELATIVE = 11.7


@pytest.fixture(scope="module")
def narrow(stack):
    return targets.build_targets(stack, "narrow", 1.0)


# R_dc


def test_dc_resistance(stack, narrow):
    # narrow case: signal and both shields at the minimum width w
    sheet = stack.sheet_ohm
    width = stack.min_width_um * 1e-6
    shield = stack.min_width_um * 1e-6
    # signal Rsh / w in series with the two shields in parallel, Rsh / (2 ws)
    hand = sheet / width + sheet / (2 * shield)
    assert narrow.r_dc == pytest.approx(hand, rel=1e-9)


# C_0


def test_c_0_against_sakurai_tamaru(stack, narrow):
    # Sakurai and Tamaru (IEEE TED 1983), line between two neighbours over a ground plane,
    # eps = eps0 er with er from the stack, neighbours grounded:
    #   C_0 = C_ground + 2 C_couple
    #   C_ground = eps (1.15 w/h + 2.80 (t/h)^0.222)   plate plus both bottom fringes
    #   C_couple = eps (0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34   sidewall plus its fringe
    # With w = s = 1.6 um, t = 1.26 um, h = 5.3711 um and er = 3.834 this gives about 1.33e-10 F/m.
    eps = VACUUM_PERMITTIVITY * stack.permittivity
    w, s = stack.min_width_um, stack.min_spacing_um
    t, h = stack.thickness_um, stack.height_um
    ground = eps * (1.15 * w / h + 2.80 * (t / h) ** 0.222)
    couple = eps * (0.03 * w / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) * (s / h) ** -1.34
    hand = ground + 2 * couple
    assert narrow.c_0 == pytest.approx(hand, rel=0.35, abs=0), f"C_0 {narrow.c_0:.4g} F/m against hand {hand:.4g} F/m"


def test_c_0_against_magic_coefficients(stack, narrow):
    # magic extract coefficients of met5 as read by the stack, in aF/um:
    #   area   defaultareacap    * w
    #   fringe defaultperimeter  per edge, two edges
    #   side   defaultsidewall value / (s + offset) per neighbour, two neighbours
    # In magic's ExtTech.c (units microns) the sidewall value is halved and then added once from
    # each of the two facing edges as value * run / (separation + offset) in extSideCommon
    # (ExtCouple.c), so the coupling per um of run is value / (s + offset) with s in um.
    # 6.32 * 1.6 + 2 * 38.85 + 2 * 155 / (1.6 + 0.5) is about 235 aF/um.
    w, s = stack.min_width_um, stack.min_spacing_um
    value, offset = stack.sidewall_cap
    magic_af_um = stack.area_cap_af_um2 * w + 2 * stack.fringe_cap_af_um + 2 * value / (s + offset)
    hand = magic_af_um * 1e-12  # aF/um to F/m
    ratio = narrow.c_0 / hand
    figure = f"C_0 {narrow.c_0 * 1e12:.1f} aF/um against {magic_af_um:.1f} aF/um, ratio {ratio:.2f}"
    listed_miss("whirl:hand_check_c0_magic", abs(ratio - 1) <= 0.35, figure)


# L_inf C_air


@pytest.mark.parametrize("case", targets.CASES)
def test_air_line_travels_at_light_speed(stack, case):
    values = targets.build_targets(stack, case, 1.0)
    assert values.l_inf * values.c_air == pytest.approx(1 / SPEED_OF_LIGHT**2, rel=1e-6, abs=0)


# Frel


@pytest.mark.parametrize("resistivity_ohm_cm", [1.0, 13.5])
def test_relaxation_frequency(stack, resistivity_ohm_cm):
    values = targets.build_targets(stack, "narrow", resistivity_ohm_cm)
    # 1 ohm cm is 0.01 ohm m, so sigma = 100 S/m; 13.5 ohm cm gives 7.407 S/m
    sigma = 1 / (resistivity_ohm_cm * 0.01)
    # at 1 ohm cm: 100 / (2 pi 11.7 8.854e-12) = 1.536e11 Hz
    hand = sigma / (2 * math.pi * SILICON_RELATIVE * VACUUM_PERMITTIVITY)
    assert values.f_rel == pytest.approx(hand, rel=1e-3)


# G = 2 pi Frel C of a silicon lump


def test_lump_conductance(narrow):
    y = ladder.first_order_y(narrow)
    hand = 2 * math.pi * narrow.f_rel * y.c_si[0]
    assert y.g_si[0] == pytest.approx(hand, rel=1e-12)


def test_lump_conductance_in_netlist(narrow):
    z, _ = ladder.fit_z(narrow, 2, 3.7e10)
    y = ladder.first_order_y(narrow)
    text = ladder.line_subcircuit("wire", z, y, 1e-3, 4)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[0] in ("ry1_g1", "cy1_s1"):
            values[words[0]] = float(words[3])
    assert set(values) == {"ry1_g1", "cy1_s1"}, f"lump elements of node n1 not found in\n{text}"

    # 1 / R = 2 pi Frel C, both values printed with 12 significant digits
    conductance = 1 / values["ry1_g1"]
    hand = 2 * math.pi * narrow.f_rel * values["cy1_s1"]
    assert conductance == pytest.approx(hand, rel=1e-9)

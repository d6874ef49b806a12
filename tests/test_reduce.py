import math

import pytest

from whirl.reduce import Pi, admittance_moments, element_count, elmore_pi, moment_matched_pi, pi_subcircuit

R = 54.0
C = 0.23e-12
LOAD = 0.4 * C

# pytest.approx keeps an absolute slack of 1e-12 unless told otherwise, and that swallows
# any capacitance in farads, so every comparison here passes abs=0


def ladder_moments(resistance, capacitance, c_load, sections):
    """Moments of a lumped ladder with half shunts at both ends, swept from the far end."""
    r = resistance / sections
    shunts = [capacitance / (2 * sections)] + [capacitance / sections] * (sections - 1) + [capacitance / (2 * sections)]
    y1, y2, y3 = c_load + shunts[-1], 0.0, 0.0
    for shunt in reversed(shunts[:-1]):
        # Y / (1 + r Y), then the shunt
        y1, y2, y3 = y1, y2 - r * y1**2, y3 - 2 * r * y1 * y2 + r**2 * y1**3
        y1 += shunt
    return y1, y2, y3


def pi_moments(pi, c_load):
    c_two = pi.c_far + c_load
    return pi.c_near + c_two, -pi.resistance * c_two**2, pi.resistance**2 * c_two**3


# hand values


def test_unloaded_moments():
    y1, y2, y3 = admittance_moments(R, C)
    assert y1 == pytest.approx(C, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-R * C**2 / 3, rel=1e-12, abs=0)
    assert y3 == pytest.approx(2 * R**2 * C**3 / 15, rel=1e-12, abs=0)


def test_unloaded_pi():
    pi = moment_matched_pi(R, C)
    assert pi.c_near == pytest.approx(C / 6, rel=1e-12, abs=0)
    assert pi.c_far == pytest.approx(5 * C / 6, rel=1e-12, abs=0)
    assert pi.resistance == pytest.approx(12 * R / 25, rel=1e-12, abs=0)
    assert pi.name == "moment_matched"


def test_loaded_moments_in_closed_form():
    y1, y2, y3 = admittance_moments(R, C, LOAD)
    assert y1 == pytest.approx(C + LOAD, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-R * (C**2 / 3 + C * LOAD + LOAD**2), rel=1e-12, abs=0)
    assert y3 == pytest.approx(R**2 * (2 * C**3 / 15 + 2 * C**2 * LOAD / 3 + 4 * C * LOAD**2 / 3 + LOAD**3), rel=1e-12, abs=0)


# second calculation


@pytest.mark.parametrize("c_load", [0.0, LOAD, 3 * C])
def test_moments_against_a_dense_ladder(c_load):
    exact = admittance_moments(R, C, c_load)
    lumped = ladder_moments(R, C, c_load, 2000)
    for index, (ours, theirs) in enumerate(zip(exact, lumped), start=1):
        assert ours == pytest.approx(theirs, rel=1e-5, abs=0), f"y{index}"


def test_ladder_error_falls_as_square_of_sections():
    exact = admittance_moments(R, C, LOAD)[2]
    coarse = abs(ladder_moments(R, C, LOAD, 50)[2] / exact - 1)
    fine = abs(ladder_moments(R, C, LOAD, 100)[2] / exact - 1)
    assert coarse / fine == pytest.approx(4, rel=0.05, abs=0)


# the pi matches the line


@pytest.mark.parametrize("c_load", [0.0, LOAD, 3 * C])
def test_pi_matches_three_moments(c_load):
    line = admittance_moments(R, C, c_load)
    pi = moment_matched_pi(R, C, c_load)
    assert pi.c_near > 0 and pi.c_far > 0
    for index, (ours, theirs) in enumerate(zip(pi_moments(pi, c_load), line), start=1):
        assert ours == pytest.approx(theirs, rel=1e-12, abs=0), f"y{index}"


def test_elmore_pi_matches_only_the_first_moment():
    pi = elmore_pi(R, C)
    line = admittance_moments(R, C)
    ours = pi_moments(pi, 0.0)
    assert ours[0] == pytest.approx(line[0], rel=1e-12, abs=0)
    assert abs(ours[1] / line[1] - 1) > 0.1


def test_symmetry():
    elmore = elmore_pi(R, C)
    assert (elmore.c_near, elmore.resistance, elmore.c_far) == (C / 2, R, C / 2)
    assert elmore.name == "elmore"
    swapped = Pi(elmore.c_far, elmore.resistance, elmore.c_near, elmore.name)
    assert swapped == elmore

    matched = moment_matched_pi(R, C)
    assert matched.c_far / matched.c_near == pytest.approx(5, rel=1e-12, abs=0)
    swapped = Pi(matched.c_far, matched.resistance, matched.c_near, matched.name)
    assert abs(pi_moments(swapped, 0.0)[1] / admittance_moments(R, C)[1] - 1) > 0.1


# input checks


@pytest.mark.parametrize(
    "resistance, capacitance, c_load, word",
    [
        (0.0, C, 0.0, "resistance"),
        (R, -1e-12, 0.0, "capacitance"),
        (math.nan, C, 0.0, "resistance"),
        (R, math.nan, 0.0, "capacitance"),
        (math.inf, C, 0.0, "resistance"),
        (R, math.inf, 0.0, "capacitance"),
        (R, C, -1e-15, "load"),
        (R, C, math.nan, "load"),
        (R, C, math.inf, "load"),
    ],
)
def test_bad_inputs(resistance, capacitance, c_load, word):
    with pytest.raises(ValueError, match=word):
        admittance_moments(resistance, capacitance, c_load)
    with pytest.raises(ValueError, match=word):
        moment_matched_pi(resistance, capacitance, c_load)


@pytest.mark.parametrize("resistance, capacitance", [(0.0, C), (R, -1e-12), (math.nan, C), (R, math.inf)])
def test_bad_elmore_inputs(resistance, capacitance):
    with pytest.raises(ValueError):
        elmore_pi(resistance, capacitance)


def test_just_inside_the_limits():
    pi = moment_matched_pi(1e-9, C, 0.0)
    assert pi.resistance == pytest.approx(12e-9 / 25, rel=1e-12, abs=0)
    assert elmore_pi(1e-9, C).resistance == 1e-9


# netlist


def test_pi_subcircuit():
    pi = moment_matched_pi(R, C, LOAD)
    text = pi_subcircuit("wire_pi", pi)
    lines = text.splitlines()
    assert lines[0] == ".subckt wire_pi in out ref"
    assert lines[-1] == ".ends wire_pi"
    assert lines[1:-1] == [
        f"cnear in ref {pi.c_near:.12g}",
        f"rwire in out {pi.resistance:.12g}",
        f"cfar out ref {pi.c_far:.12g}",
    ]
    assert element_count(text) == 3


def test_pi_subcircuit_without_far_capacitor():
    text = pi_subcircuit("bare", Pi(C, R, 0.0, "elmore"))
    assert "cfar" not in text
    assert element_count(text) == 2


def test_pi_subcircuit_needs_a_resistor():
    with pytest.raises(ValueError, match="resistance"):
        pi_subcircuit("open", Pi(C, 0.0, C, "elmore"))


def test_element_count_skips_cards_and_comments():
    text = "\n".join(
        [
            "* a comment",
            ".subckt sample in out ref",
            "r1 in mid 10",
            "+ tc1=0",
            "  * an indented comment",
            "c1 mid ref 1p",
            "",
            "l1 mid out 1n",
            ".ends sample",
        ]
    )
    assert element_count(text) == 3

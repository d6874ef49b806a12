import math

import pytest

from whirl import second
from whirl.kits import read_stack
from whirl.second import Comparison, second_checks
from whirl.targets import TargetError

# a round test band top, above the 11.4 GHz pole of 13.5 ohm cm
F_TOP = 60e9


def comparison(ratio):
    return Comparison("sky130A", "narrow", 1.0, "G", 1e9, ratio, 1.0, ratio)


# bound


@pytest.mark.parametrize("ratio", [1.0, 1.2999, 1.3, 0.7001, 0.7])
def test_inside_bound_passes(ratio):
    assert second.SECOND_CHECK_BOUND == 0.30
    assert comparison(ratio).passed


@pytest.mark.parametrize(
    "ratio", [1.3001, 0.6999, 2.0, 0.5, 2 * math.pi, 1 / (2 * math.pi), -1.0, float("nan"), float("inf")]
)
def test_outside_bound_fails(ratio):
    assert not comparison(ratio).passed


# run on one kit


def test_sky130_narrow_one_resistivity(capsys):
    comparisons = second_checks(read_stack("sky130A"), F_TOP, resistivities=(13.5,))
    assert capsys.readouterr() == ("", "")

    # R and L at 1 MHz, the pole and the band top, then C and G at the same three
    assert len(comparisons) == 2 * 3 + 2 * 3
    assert sorted({c.frequency for c in comparisons})[0] == 1e6
    assert max(c.frequency for c in comparisons) == F_TOP
    for item in comparisons:
        assert item.kit == "sky130A" and item.case == "narrow"
        assert item.resistivity_ohm_cm == (None if item.quantity in "RL" else 13.5)
        assert item.ratio == pytest.approx(item.target / item.second)
    assert [c.quantity for c in comparisons].count("G") == 3


def test_unknown_case():
    with pytest.raises(TargetError, match="unknown case 'nocase'"):
        second_checks(read_stack("sky130A"), F_TOP, case="nocase")


@pytest.mark.parametrize("f_top", [0.0, -1e9, float("nan")])
def test_bad_band_top(f_top):
    with pytest.raises(TargetError, match="band top must be a positive frequency"):
        second_checks(read_stack("sky130A"), f_top)


def test_no_resistivity():
    with pytest.raises(TargetError, match="no substrate resistivities"):
        second_checks(read_stack("sky130A"), F_TOP, resistivities=())


@pytest.mark.parametrize("case", ["narrow", "wide", "paper"])
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_second_checks_of_each_kit_hold_or_are_listed(kit, case):
    from conftest import listed_miss

    from whirl import devices, kits

    comparisons = second.second_checks(kits.read_stack(kit), devices.cutoff_frequency(kit), case=case)
    missed = [c for c in comparisons if not c.passed]
    figure = "; ".join(
        f"{c.quantity} at {c.frequency:.4g} Hz and {c.resistivity_ohm_cm} ohm cm ratio {c.ratio:.3f}" for c in missed
    )
    listed_miss(f"whirl:second_check_{kit}_{case}", not missed, figure or "every ratio within 30%")

import math

import pytest

from whirl import cutoff
from whirl.fields import MU_0, CrossSection, skin_depth_m


def test_skin_depth_by_hand():
    # 0.05 ohm cm at 100 GHz: sqrt(5e-4 / (pi * 1e11 * 4 pi 1e-7)) = 35.59 um
    assert skin_depth_m(0.05e-2, 1e11) == pytest.approx(35.59e-6, rel=1e-3)


def test_share_against_hand_calculation_for_paper_example():
    # w = s = ws = 6 um, t = h = 0.3 um, 0.05 ohm cm, 100 GHz.
    # Silicon path: width 6 + 2 (0.3 + 0.3) = 7.2 um, skin depth 35.59 um,
    # R_si = 5e-4 / (35.59e-6 * 7.2e-6) = 1.951e6 ohm/m.
    # Partial inductances from centre distances (thin bars far apart) and rectangle GMDs 0.2235 (a + b):
    #   signal (0, 0.45), shields (+-12, 0.45), silicon (0, -17.80)
    #   g_ss = 0.2235 * 6.3 = 1.408 um, g_ii = 0.2235 * (7.2 + 35.59) = 9.564 um
    #   shields as one return: ln g_gg = (2 ln 1.408 + 2 ln 24) / 4
    #   L1 - M = (mu0 / 2 pi) (ln g_sg - ln g_gg + ln g_gi - ln g_si)
    #   L1 + L2 - 2M = (mu0 / 2 pi) (2 ln g_gi - ln g_gg - ln g_ii)
    k = MU_0 / (2 * math.pi)
    ln_gg = (2 * math.log(1.408) + 2 * math.log(24.0)) / 4
    ln_sg = math.log(12.0)
    ln_si = math.log(0.45 + 17.80)
    ln_gi = math.log(math.hypot(12.0, 0.45 + 17.80))
    ln_ii = math.log(9.564)
    shield_loop = k * (ln_sg - ln_gg + ln_gi - ln_si)
    total_loop = k * (2 * ln_gi - ln_gg - ln_ii)
    omega = 2 * math.pi * 1e11
    hand = omega * shield_loop / abs(complex(1.951e6, omega * total_loop))

    split = cutoff.silicon_share(cutoff.paper_example(), 0.05, 1e11)
    assert split.silicon_resistance == pytest.approx(1.951e6, rel=2e-3)
    # centre distances stand in for the mean log distances of bars that are close to their own size,
    # so the hand share is only good to about a quarter; a factor of 2 or of 2 pi still falls outside
    assert split.share == pytest.approx(hand, rel=0.25)


def test_share_grows_with_frequency_and_falls_with_resistivity():
    section = cutoff.paper_example()
    shares = [cutoff.silicon_share(section, 1.0, f).share for f in (1e8, 1e10, 1e12, 1e14)]
    assert shares == sorted(shares)
    assert cutoff.silicon_share(section, 1.0, 1e11).share > cutoff.silicon_share(section, 13.5, 1e11).share


def test_cutoff_frequency_meets_ten_percent():
    section = cutoff.paper_example()
    frequency = cutoff.cutoff_frequency(section, 1.0)
    assert cutoff.silicon_share(section, 1.0, frequency).share == pytest.approx(0.10, rel=1e-6)
    assert cutoff.silicon_share(section, 1.0, frequency * 0.99).share < 0.10
    assert cutoff.silicon_share(section, 1.0, frequency * 1.01).share > 0.10


def test_resistivity_for_inverts_cutoff_frequency():
    section = cutoff.paper_example()
    resistivity = cutoff.resistivity_for(section, 1e11)
    assert cutoff.cutoff_frequency(section, resistivity) == pytest.approx(1e11, rel=1e-6)


def test_search_limits_fail():
    section = cutoff.paper_example()
    # so conductive that the silicon carries a tenth already at 1 MHz
    with pytest.raises(cutoff.CutoffError):
        cutoff.cutoff_frequency(section, 1e-9)
    with pytest.raises(cutoff.CutoffError):
        cutoff.cutoff_frequency(section, 1e9)
    with pytest.raises(cutoff.CutoffError):
        cutoff.resistivity_for(section, 1e30)


@pytest.mark.parametrize("resistivity, frequency", [(0.0, 1e9), (-1.0, 1e9), (1.0, 0.0), (math.nan, 1e9)])
def test_bad_inputs_fail(resistivity, frequency):
    with pytest.raises(cutoff.CutoffError):
        cutoff.silicon_share(cutoff.paper_example(), resistivity, frequency)


def test_narrow_shields_keep_more_current():
    wide_gap = CrossSection(6.0, 20.0, 6.0, 0.3, 0.3, ((0.0, 0.6, 3.9),))
    assert cutoff.cutoff_frequency(wide_gap, 1.0) < cutoff.cutoff_frequency(cutoff.paper_example(), 1.0)

"""X = 0.5 by sympy in both limits, a perturbed copy of the derivation, and the full EKV."""

import importlib.util
import sys

import pytest

from conftest import ROOT
from semblance import ratio

SOURCE = ROOT / "src" / "semblance" / "ratio.py"


def test_strong_inversion_gives_x_one_half_at_a_maximum():
    best = ratio.stationary_x(ratio.strong_inversion_gm_tot())
    assert best.x == ratio.sp.Rational(1, 2)
    assert best.is_maximum


def test_weak_inversion_gives_x_one_half():
    best = ratio.stationary_x(ratio.weak_inversion_gm_tot())
    assert best.x == ratio.sp.Rational(1, 2)


def test_weak_inversion_as_the_paper_approximates_it_is_a_minimum_at_x_one_half():
    # (30a) drops 2 qs while (32) keeps qs^2; kept to the same order the point is a maximum
    assert not ratio.stationary_x(ratio.weak_inversion_gm_tot()).is_maximum
    assert ratio.stationary_x(ratio.weak_inversion_gm_tot_second_order()).is_maximum


def test_a_copy_with_one_sign_flipped_does_not_give_one_half(tmp_path):
    text = SOURCE.read_text()
    line = "    root_ic_p = (1 - X) * V_STRONG / (2 * N * U_T)\n"
    assert text.count(line) == 1
    copy = tmp_path / "ratio_flipped.py"
    copy.write_text(text.replace(line, line.replace("(1 - X)", "(1 + X)"))
                    .replace("from . import ekv", "from semblance import ekv"))
    spec = importlib.util.spec_from_file_location("ratio_flipped", copy)
    flipped = importlib.util.module_from_spec(spec)
    sys.modules["ratio_flipped"] = flipped
    spec.loader.exec_module(flipped)
    try:
        best = flipped.stationary_x(flipped.strong_inversion_gm_tot())
    except flipped.RatioError:
        return
    assert best.x != ratio.sp.Rational(1, 2)


def test_width_ratio_is_the_ratio_of_specific_currents():
    assert ratio.wp_over_wn(1.5e-6, 0.5e-6) == pytest.approx(3.0)
    assert ratio.wp_over_wn(0.5e-6, 1.5e-6) == pytest.approx(1 / 3)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ratio.RatioError, match="positive"):
            ratio.wp_over_wn(bad, 0.5e-6)


@pytest.mark.parametrize("ic", [0.01, 0.1, 3.2, 30.0])
def test_full_ekv_peaks_at_one_half_with_equal_n(ic):
    peak = ratio.full_ekv_peak(ic, 1.4, 1.4)
    assert peak.x_peak == pytest.approx(0.5, abs=1e-3)
    assert peak.curvature < 0
    assert peak.loss_at_half < 1e-9


def test_full_ekv_peak_moves_little_with_each_devices_n():
    for ic in (0.01, 1.0, 3.2):
        peak = ratio.full_ekv_peak(ic, 1.389, 1.402)
        assert abs(peak.x_peak - 0.5) < 0.05
        assert peak.loss_at_half < 1e-2


def test_full_ekv_check_refuses_bad_input():
    with pytest.raises(ratio.RatioError, match="positive"):
        ratio.full_ekv_peak(0.0, 1.4, 1.4)
    with pytest.raises(ratio.RatioError, match="too few"):
        ratio.full_ekv_peak(1.0, 1.4, 1.4, points=5)

# ------------------------------------------------------------
# test_model.py : block fits and two-tone intercept of the model
# ------------------------------------------------------------
import math

import numpy as np
import pytest

from meas.model import (band_phase_deg, dbm, emf_for, fit_band, fit_cubic, iip3_dbm, levels,
                        model_terms, pole_from_ratio, two_tone)
from meas.valid import InvalidRun


def sweep(a1, a3, top=0.3):
    amp_in = np.array(levels(top))
    return amp_in, np.abs(a1 * amp_in + 0.75 * a3 * amp_in ** 3)


# ---- fit ----

@pytest.mark.parametrize("a1, a3", [(18.9, -230.0), (4.43, -14.7), (1.06, -0.75)])
def test_fit_recovers_a_known_block(a1, a3):
    amp_in, amp_out = sweep(a1, a3, top=0.6 * math.sqrt(abs(a1 / a3)))
    fit = fit_cubic(amp_in, amp_out, "case")
    assert fit["a1"] == pytest.approx(a1, rel=0.02)
    assert fit["a3"] == pytest.approx(a3, rel=0.02)


def test_fit_leaves_out_steps_past_the_span():
    amp_in, amp_out = sweep(5.0, -20.0, top=0.3)
    fit = fit_cubic(amp_in, amp_out, "case")
    assert fit["points"] < len(amp_in)
    assert fit["drop_db"] <= 1.5


def test_fit_refuses_an_expanding_cubic():
    amp_in, amp_out = sweep(5.0, +20.0, top=0.2)
    with pytest.raises(InvalidRun, match="not negative"):
        fit_cubic(amp_in, amp_out, "case")


def test_fit_refuses_too_few_points():
    amp_in, amp_out = sweep(5.0, -20.0)
    with pytest.raises(InvalidRun, match="sweep points"):
        fit_cubic(amp_in[:3], amp_out[:3], "case")


def test_fit_refuses_an_output_that_falls():
    amp_in, amp_out = sweep(5.0, -20.0, top=0.1)
    amp_out[4] = amp_out[3] * 0.9
    with pytest.raises(InvalidRun, match="does not rise"):
        fit_cubic(amp_in, amp_out, "case")


def test_fit_refuses_inputs_out_of_order():
    amp_in, amp_out = sweep(5.0, -20.0, top=0.1)
    with pytest.raises(InvalidRun, match="input amplitude"):
        fit_cubic(amp_in[::-1], amp_out[::-1], "case")


def test_fit_refuses_a_missing_value():
    amp_in, amp_out = sweep(5.0, -20.0, top=0.1)
    amp_out[2] = np.nan
    with pytest.raises(InvalidRun, match="not a number"):
        fit_cubic(amp_in, amp_out, "case")


# ---- phase and pole ----

# ---- band-pass ----

BAND_TONES = (2.41e9, 2.45e9, 2.4935e9)


def band_gains(peak, f0, q, freqs=BAND_TONES):
    return [peak / abs(1 + 1j * q * (f / f0 - f0 / f)) for f in freqs]


@pytest.mark.parametrize("f0, q", [(2.44e9, 6.0), (2.47e9, 3.5), (2.38e9, 9.0)])
def test_band_recovers_a_known_tank(f0, q):
    band = fit_band(BAND_TONES, band_gains(18.0, f0, q), "case")
    assert band["f0"] == pytest.approx(f0, rel=1e-6)
    assert band["q"] == pytest.approx(q, rel=1e-6)
    assert band["peak"] == pytest.approx(18.0, rel=1e-6)


def test_band_tilt_sets_the_side_of_the_centre():
    low = fit_band(BAND_TONES, [20.0, 18.0, 15.0], "case")
    high = fit_band(BAND_TONES, [15.0, 18.0, 20.0], "case")
    assert low["f0"] < 2.41e9 < 2.4935e9 < high["f0"]


def test_band_phase_of_a_known_tank():
    band = {"f0": 2.45e9, "q": 5.0}
    assert band_phase_deg(band, 2.45e9) == pytest.approx(0.0, abs=1e-9)
    expected = -math.degrees(math.atan(5.0 * (2.5e9 / 2.45e9 - 2.45e9 / 2.5e9)))
    assert band_phase_deg(band, 2.5e9) == pytest.approx(expected, rel=1e-9)
    assert band_phase_deg(band, 2.4e9) > 0 > band_phase_deg(band, 2.5e9)


def test_band_refuses_a_notch():
    with pytest.raises(InvalidRun, match="no band-pass peak"):
        fit_band(BAND_TONES, [10.0, 8.0, 10.0], "case")


def test_band_refuses_two_gains():
    with pytest.raises(InvalidRun, match="three gains"):
        fit_band(BAND_TONES[:2], [10.0, 9.0], "case")


def test_band_refuses_a_missing_gain():
    with pytest.raises(InvalidRun, match="unusable"):
        fit_band(BAND_TONES, [10.0, float("nan"), 9.0], "case")


def test_phase_in_the_upper_half_flips_both_terms():
    a1, a3, phase = model_terms({"a1": 4.0, "a3": -10.0}, 30.0)
    assert (a1, a3) == (-4.0, 10.0)
    assert phase == pytest.approx(-150.0)


def test_phase_in_the_lower_half_is_kept():
    a1, a3, phase = model_terms({"a1": 4.0, "a3": -10.0}, -30.0)
    assert (a1, a3, phase) == (4.0, -10.0, -30.0)


def test_pole_from_a_known_ratio():
    f_pole = 234e6
    def gain(f):
        return 1 / math.sqrt(1 + (f / f_pole) ** 2)
    assert pole_from_ratio(gain(200e6) / gain(20e6), 20e6, 200e6) == pytest.approx(f_pole, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0, 1.2, 0.05])
def test_pole_refuses_a_ratio_of_no_single_pole(ratio):
    with pytest.raises(InvalidRun, match="baseband pole"):
        pole_from_ratio(ratio, 20e6, 200e6)


# ---- two tones ----

def test_port_power_and_source_level_agree():
    assert dbm(1e-3) == pytest.approx(-50.0, abs=0.01)
    assert dbm(emf_for(-40.0) / 2) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("a1, a3", [(88.0, -300.0), (30.0, -5.0)])
def test_two_tone_intercept_of_a_known_polynomial(a1, a3):
    amplitude = 3e-3
    t = np.linspace(0, 2e-6, 40001)
    x = amplitude * (np.cos(2 * np.pi * 10e6 * t) + np.cos(2 * np.pi * 11e6 * t + 0.3))
    y = a1 * x + a3 * x ** 3
    fund, im3 = two_tone(t, y, 10e6, 11e6, 0.5e-6, 1.5e-6)
    expected = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert iip3_dbm(dbm(amplitude), fund, im3) == pytest.approx(expected, abs=0.5)


def test_two_tone_refuses_a_missing_product():
    with pytest.raises(InvalidRun, match="no amplitude"):
        iip3_dbm(-40.0, 1e-2, 0.0)

# ------------------------------------------------------------
# test_compression.py : input P1dB from a gain curve
# ------------------------------------------------------------
import numpy as np
import pytest

from meas.compression import (LEVELS_DBM, NoCompression, emf_peak, input_p1db,
                              level_windows)
from meas.valid import InvalidRun


# tanh(x)/x is 1 dB down at x = 0.6125
TANH_KNEE = 0.612465


def _pair_gain(levels_dbm, gain_db, p1db_dbm):
    """Gain of a differential pair, tanh(x)/x, whose input P1dB is p1db_dbm."""
    x = 10 ** ((np.asarray(levels_dbm) - p1db_dbm) / 20) * TANH_KNEE
    return gain_db + 20 * np.log10(np.tanh(x) / x)


def _rapp_gain(levels_dbm, gain_db, p1db_dbm):
    """Gain of a first-order Rapp limiter whose input P1dB is p1db_dbm."""
    x2 = 10 ** ((np.asarray(levels_dbm) - p1db_dbm) / 10) * (10 ** 0.1 - 1)
    return gain_db - 10 * np.log10(1 + x2)


# a known P1dB
def test_pair_knee():
    assert 20 * np.log10(np.tanh(TANH_KNEE) / TANH_KNEE) == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("p1db", [-47.3, -41.2, -38.0, -31.6, -27.5])
@pytest.mark.parametrize("curve", [_pair_gain, _rapp_gain])
def test_p1db_recovered_within_0p2_db(curve, p1db):
    gains = curve(LEVELS_DBM, 36.0, p1db)
    assert input_p1db(LEVELS_DBM, gains) == pytest.approx(p1db, abs=0.2)


def test_p1db_between_its_bracketing_levels():
    levels = np.array([-70.0, -60.0, -50.0, -40.0])
    gains = np.array([40.0, 40.0, 39.5, 38.0])
    assert -50 < input_p1db(levels, gains) < -40


def test_p1db_follows_the_gain_reference():
    gains = _pair_gain(LEVELS_DBM, 36.0, -35.0)
    # a 2 dB higher curve has the same P1dB, a 1 dB lower line a lower one
    assert input_p1db(LEVELS_DBM, gains + 2) == pytest.approx(input_p1db(LEVELS_DBM, gains))
    assert input_p1db(LEVELS_DBM, gains, drop_db=0.5) < input_p1db(LEVELS_DBM, gains)


# no compression in the range
def test_flat_curve_is_reported_above_the_range():
    gains = _pair_gain(LEVELS_DBM, 36.0, -10.0)
    with pytest.raises(NoCompression, match="up to -25 dBm"):
        input_p1db(LEVELS_DBM, gains)


# garbled input
def test_bad_curves_refused():
    with pytest.raises(ValueError):
        input_p1db(LEVELS_DBM[::-1], np.zeros(LEVELS_DBM.size))
    with pytest.raises(ValueError):
        input_p1db(LEVELS_DBM, np.zeros(3))
    gains = np.full(LEVELS_DBM.size, 30.0)
    gains[4] = np.nan
    with pytest.raises(ValueError):
        input_p1db(LEVELS_DBM, gains)


# source level and windows
def test_emf_of_minus_50_dbm():
    assert emf_peak(-50.0) == pytest.approx(2e-3, rel=1e-9)
    assert emf_peak(-30.0) / emf_peak(-50.0) == pytest.approx(10.0)


def test_windows_hold_whole_periods_inside_each_level():
    f_if = 10.3e6
    windows = level_windows(10, f_if)
    for k, (t0, t1) in enumerate(windows):
        assert (t1 - t0) * f_if == pytest.approx(2.0)
        assert 300e-9 + k * 280e-9 + 50e-9 <= t0 and t1 <= 300e-9 + (k + 1) * 280e-9
    with pytest.raises(InvalidRun):
        level_windows(10, 7e6)

# ------------------------------------------------------------
# compression.py : gain against input level and input P1dB
# ------------------------------------------------------------
"""Compression bench: the whole receiver, started enabled with the LO tuned
to 2.44 GHz, takes a tone at LO + 10 MHz stepped from -70 to -25 dBm. Each
level's gain comes from sine fits over two whole IF periods at the end of
its step, and the input P1dB is interpolated where the gain falls 1 dB
under the gain of the lowest level."""

import sys

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from meas.rx import (F_IF, F_LO, NOISE_SPAN_ENABLED, RX_TANKS, T_ENABLE, Run, baseband, check_start, lo_checks,
                     noise_at, show, tune_for)
from meas.valid import InvalidRun

LEVELS_DBM = np.arange(-70.0, -24.0, 5.0)
SOURCE_OHM = 50.0
T_MEAS = 300e-9
T_LEVEL = 280e-9
T_SETTLE = 50e-9
PERIODS = 2


class NoCompression(ValueError):
    """A gain curve that stays within 1 dB of its small-signal gain."""


def emf_peak(level_dbm, source_ohm=SOURCE_OHM):
    """EMF peak of a source whose available power is level_dbm."""
    power = 10 ** ((np.asarray(level_dbm, dtype=float) - 30) / 10)
    return np.sqrt(8 * source_ohm * power)


def input_p1db(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain is drop_db under the lowest level's gain.

    Levels must rise. The crossing is found on a monotone cubic (PCHIP)
    through the curve, between the last level above the line and the first
    one below it: a straight line there reads about 0.5 dB low on a
    differential pair's curve at 5 dB steps. Raises NoCompression when no
    level falls drop_db under.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise ValueError("input_p1db takes two equal 1-d arrays of at least two points")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("input levels must rise")
    if not np.all(np.isfinite(gains)):
        raise ValueError("gain curve holds a value that is not finite")
    line = gains[0] - drop_db
    below = np.nonzero(gains <= line)[0]
    if below.size == 0:
        raise NoCompression(f"gain stays within {drop_db:g} dB of {gains[0]:.2f} dB "
                            f"up to {levels[-1]:g} dBm")
    k = int(below[0])
    curve = PchipInterpolator(levels, gains)
    return float(brentq(lambda level: curve(level) - line, levels[k - 1], levels[k]))


def level_windows(count, f_if, t_meas=T_MEAS, t_level=T_LEVEL, periods=PERIODS):
    """Fit window of each level: whole IF periods ending before its step does."""
    span = periods / f_if
    if span > t_level - T_SETTLE:
        raise InvalidRun(f"{periods} IF periods of {span * 1e9:.1f} ns do not fit "
                         f"a {t_level * 1e9:.0f} ns level after {T_SETTLE * 1e9:.0f} ns of settling")
    ends = t_meas + (np.arange(count) + 1) * t_level - 2e-9
    return [(end - span, end) for end in ends]


def compression(run):
    vtc = tune_for(run, [F_LO])[0]
    f_rf = F_LO + F_IF
    params = {"vtc": vtc, "vtf": 0.9, "frf": f_rf, "t_meas": T_MEAS, "t_level": T_LEVEL}
    params |= {f"e{k}": value for k, value in enumerate(emf_peak(LEVELS_DBM))}
    noise = noise_at(T_ENABLE, RX_TANKS, NOISE_SPAN_ENABLED)
    data = run.simulate("compression", "compression", params, "compression.raw", noise)
    check_start(data, RX_TANKS, noise, T_MEAS)

    f_lo, sense, amp_i, amp_q = lo_checks(data, T_MEAS, data["time"][-1], F_LO)
    f_if = f_rf - f_lo
    gains = []
    for level, (t0, _) in zip(LEVELS_DBM, level_windows(LEVELS_DBM.size, f_if)):
        result = baseband(data, t0, f_if, PERIODS, f_rf)
        gains.append(result["gain_db"])
        print(f"level {level:5.0f} dBm: gain {result['gain_db']:.3f} dB "
              f"(I {result['gain_i_db']:.3f}, Q {result['gain_q_db']:.3f}), "
              f"pin {result['rf_pin_mv']:.4g} mV")

    figures = {"gain_small_db": gains[0],
               "gain_50_db": float(np.interp(-50.0, LEVELS_DBM, gains)),
               "f_lo_mhz": f_lo / 1e6, "lo_sense": sense["sense"],
               "tank_i_mv": amp_i * 1e3, "tank_q_mv": amp_q * 1e3, "vtc_v": vtc}
    try:
        p1db = input_p1db(LEVELS_DBM, gains)
    except NoCompression as reason:
        print(f"compression: input P1dB above the range, {reason}")
        figures |= {"p1db_above_dbm": LEVELS_DBM[-1]}
    else:
        figures |= {"p1db_dbm": p1db, "iip3_estimate_dbm": p1db + 9.6}
    show(figures)


def main():
    try:
        compression(Run())
    except (InvalidRun, ValueError) as error:
        raise SystemExit(f"compression: run not valid: {error}") from None


if __name__ == "__main__":
    main()

# ------------------------------------------------------------
# valid.py : run validity checks (tanks, sense, LO)
# ------------------------------------------------------------
"""Validity checks of a run.  Each raises InvalidRun with a clear message.

A run is valid only when each tank oscillates with a settled amplitude over
the measurement window, the LO runs in the intended sense and the LO is
within tolerance of its target.  A post script catches nothing.
"""

import numpy as np

from .signal import cycle_amplitude

__all__ = ["InvalidRun", "check_tanks", "check_started", "check_sense", "check_lo",
           "MIN_CYCLES", "MIN_AMPLITUDE"]

# tank limits
MIN_CYCLES = 8
MIN_AMPLITUDE = 0.010


class InvalidRun(Exception):
    """A run whose figures must not be reported."""


def check_tanks(t, v_diff, t_meas0, t_meas1, tol_db=1.0):
    """Refuse a tank that is not oscillating steadily in [t_meas0, t_meas1].

    Per-cycle amplitudes (half peak-to-peak between rising zero crossings)
    whose cycle lies inside the window are checked:
      - at least MIN_CYCLES cycles;
      - settled amplitude (mean of the last quarter of the cycles, at least
        3) of at least MIN_AMPLITUDE volts;
      - every cycle within +-tol_db of the settled amplitude;
      - no fall through the window: a straight line fitted to the amplitude
        in dB against time must not drop by more than tol_db/2 over the
        window (a slowly decaying tank that stays inside the band).
    Returns the settled amplitude in volts.
    """
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v_diff, dtype=np.float64)
    if not np.all(np.isfinite(v)):
        raise InvalidRun("tank: trace holds non-finite values")
    t_mid, amp = cycle_amplitude(t, v)
    # whole cycles inside the window
    period = np.diff(t_mid).mean() if t_mid.size > 1 else 0.0
    keep = (t_mid - period / 2 >= t_meas0) & (t_mid + period / 2 <= t_meas1)
    t_mid, amp = t_mid[keep], amp[keep]
    if amp.size < MIN_CYCLES:
        raise InvalidRun(f"tank: {amp.size} cycles in [{t_meas0 * 1e9:.3f}, "
                         f"{t_meas1 * 1e9:.3f}] ns, at least {MIN_CYCLES} "
                         "needed (not oscillating)")
    n_last = max(3, amp.size // 4)
    settled = float(amp[-n_last:].mean())
    if settled < MIN_AMPLITUDE:
        raise InvalidRun(f"tank: settled amplitude {settled * 1e3:.2f} mV "
                         f"below {MIN_AMPLITUDE * 1e3:.0f} mV "
                         "(not oscillating)")
    db = 20.0 * np.log10(np.maximum(amp, 1e-30) / settled)
    worst = int(np.argmax(np.abs(db)))
    if abs(db[worst]) > tol_db:
        raise InvalidRun(f"tank: cycle at {t_mid[worst] * 1e9:.3f} ns is "
                         f"{db[worst]:+.2f} dB from the settled amplitude "
                         f"{settled * 1e3:.2f} mV (limit +-{tol_db} dB)")
    slope = np.polyfit(t_mid, db, 1)[0]
    drop = -slope * (t_meas1 - t_meas0)
    if drop > tol_db / 2:
        raise InvalidRun(f"tank: amplitude falls {drop:.2f} dB through the "
                         f"window (limit {tol_db / 2:.2f} dB; decaying)")
    return settled


def check_started(t, v_diff, t_noise_off, t_meas1, tol_db=1.0):
    """Refuse a tank that is not settled when its start-up noise stops.

    After the noise window an oscillation that is still growing grows from
    numerical residue alone, so every cycle from t_noise_off to t_meas1 must
    lie within +-tol_db of the settled amplitude (check_tanks).
    """
    try:
        return check_tanks(t, v_diff, t_noise_off, t_meas1, tol_db)
    except InvalidRun as error:
        raise InvalidRun(f"start-up noise stops at {t_noise_off * 1e9:.1f} ns before the "
                         f"tank has settled: {error}") from None


def check_sense(sense, intended=+1):
    """Refuse an LO running in the other quadrature sense."""
    if sense != intended:
        raise InvalidRun(f"LO sense {sense:+d}, intended {intended:+d} "
                         "(QVCO in the wrong mode)")


def check_lo(f, target, tol=1e6):
    """Refuse an LO more than tol Hz from its target."""
    if not np.isfinite(f) or abs(f - target) > tol:
        raise InvalidRun(f"LO at {f / 1e6:.3f} MHz, target "
                         f"{target / 1e6:.3f} MHz, off by "
                         f"{(f - target) / 1e6:+.3f} MHz (limit "
                         f"+-{tol / 1e6:.3f} MHz)")

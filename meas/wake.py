# ------------------------------------------------------------
# wake.py : wake time from power-down to settled baseband
# ------------------------------------------------------------
"""Wake time: from PD falling to READY high and both baseband tones settled."""

import numpy as np

from .signal import fit_sine, rising_crossings, settle_time

__all__ = ["wake_time", "tone_envelope"]

# envelope windows
STEPS_PER_PERIOD = 10
FREQUENCY_TOLERANCE = 0.02


def tone_envelope(t, y, f, t_start):
    """Envelope of a tone at f by sliding one-period sine fits.

    Each window spans one period 1/f; windows start at t_start and step by a
    tenth of a period up to the end of the trace.  The envelope sample is the
    fitted amplitude, stamped at the window's centre.  While the envelope
    moves, a one-period fit has a ripple at twice f (about +-1/(4 pi f) in
    time, depending on the tone's phase); a centred mean over five steps
    (half a period) cancels it, so I and Q of one envelope settle alike.
    Returns (t_centre, amp).
    """
    t = np.asarray(t, dtype=np.float64)
    y = np.asarray(y, dtype=np.float64)
    period = 1.0 / f
    step = period / STEPS_PER_PERIOD
    count = int(np.floor((t[-1] - period - t_start) / step + 1e-9)) + 1
    if count < 1:
        raise ValueError("trace shorter than one period after t_start")
    starts = t_start + step * np.arange(count)
    amp = np.array([fit_sine(t, y, f, s, s + period)[0] for s in starts])
    centre = starts + period / 2
    # half-period mean
    span = STEPS_PER_PERIOD // 2
    if amp.size < span:
        raise ValueError("trace shorter than 1.5 periods after t_start")
    amp = np.convolve(amp, np.ones(span) / span, mode="valid")
    return centre[span // 2: span // 2 + amp.size], amp


def _schmitt_rising(t, v, threshold):
    """Times where v rises through +threshold after being below -threshold."""
    times, armed = [], False
    for k in range(1, v.size):
        if v[k] < -threshold:
            armed = True
        elif armed and v[k - 1] < threshold <= v[k]:
            times.append(t[k - 1] + (threshold - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))
            armed = False
    return np.array(times)


def _crossings(t, v, level):
    rise = rising_crossings(t, v, level)
    fall = rising_crossings(t, -v, -level)
    return rise, fall


def wake_time(t, pd, ready, i_diff, q_diff, f_if, t_settled0, t_settled1,
              tol_db=1.0):
    """Wake time from PD falling to READY high and I, Q settled.

    vdd is taken as the maximum of pd (the bench starts asleep, PD high);
    edges are the crossings of vdd/2.  t_pd is the last falling edge of PD
    (PD must end low); t_ready is READY's rising edge after t_pd (exactly
    one; READY must end high).  Settled amplitudes of I and Q are sine fits
    at f_if over [t_settled0, t_settled1], a whole number of IF periods that
    the caller places >= 5 tau past READY; f_if must be the actual baseband
    frequency (checked against the zero crossings of i_diff in that window,
    within 2 %).  Envelopes are sliding one-IF-period sine fits from t_pd;
    each channel settles at the last entry of its envelope into
    +-tol_db of its settled amplitude; t_settle is the later of I and Q.
    Returns dict(wake_ns, settle_ns, ready_ns, margin_ns, settle_i_ns,
    settle_q_ns, amp_i, amp_q), times from t_pd:
    wake = max(ready, settle), margin = ready - settle.
    """
    t = np.asarray(t, dtype=np.float64)
    pd = np.asarray(pd, dtype=np.float64)
    ready = np.asarray(ready, dtype=np.float64)
    vdd = float(pd.max())
    half = 0.5 * vdd
    if vdd <= 0:
        raise ValueError("PD never high: cannot take vdd from it")

    # PD falling
    pd_rise, pd_fall = _crossings(t, pd, half)
    if pd_fall.size == 0 or pd[-1] >= half:
        raise ValueError("PD does not fall and stay low")
    t_pd = float(pd_fall[-1])

    # READY rising
    r_rise, r_fall = _crossings(t, ready, half)
    r_rise = r_rise[r_rise > t_pd]
    r_fall = r_fall[r_fall > t_pd]
    if r_rise.size == 0 or ready[-1] < half:
        raise ValueError("READY does not rise after PD falls and stay high")
    if r_rise.size > 1 or r_fall.size > 0:
        raise ValueError(f"READY toggles after PD falls: {r_rise.size} "
                         f"rising and {r_fall.size} falling edges")
    t_ready = float(r_rise[0])

    # settled window
    if not t_ready < t_settled0 < t_settled1 <= t[-1]:
        raise ValueError("settled window must lie after READY rises and "
                         "inside the trace")
    periods = (t_settled1 - t_settled0) * f_if
    if abs(periods - round(periods)) > 0.01 or round(periods) < 1:
        raise ValueError(f"settled window holds {periods:.3f} IF periods, "
                         "not a whole number")
    vi = np.asarray(i_diff, dtype=np.float64)
    vq = np.asarray(q_diff, dtype=np.float64)
    # A comparator with hysteresis, so LO ripple at the crossings counts
    # once. It counts from READY on: the settled window alone holds two IF
    # periods, and whether it saw two rising crossings hung on the phase.
    window = (t >= t_settled0) & (t <= t_settled1)
    swing = 0.5 * np.ptp(vi[window])
    count = (t >= t_ready) & (t <= t_settled1)
    tc = _schmitt_rising(t[count], vi[count] - vi[window].mean(), 0.5 * swing)
    if tc.size < 2:
        raise ValueError(f"{tc.size} rising crossings of I in the settled "
                         "window: no baseband tone")
    f_seen = (tc.size - 1) / (tc[-1] - tc[0])
    if abs(f_seen / f_if - 1.0) > FREQUENCY_TOLERANCE:
        raise ValueError(f"baseband at {f_seen / 1e6:.4f} MHz, f_if "
                         f"given {f_if / 1e6:.4f} MHz")

    # settling of each channel
    result = {}
    t_settle = -np.inf
    for name, y in (("i", vi), ("q", vq)):
        amp, _, _ = fit_sine(t, y, f_if, t_settled0, t_settled1)
        t_env, env = tone_envelope(t, y, f_if, t_pd)
        t_ch = settle_time(t_env, env, amp, tol_db)
        result[f"settle_{name}_ns"] = (t_ch - t_pd) * 1e9
        result[f"amp_{name}"] = amp
        t_settle = max(t_settle, t_ch)

    settle_ns = (t_settle - t_pd) * 1e9
    ready_ns = (t_ready - t_pd) * 1e9
    result.update(wake_ns=max(ready_ns, settle_ns), settle_ns=settle_ns,
                  ready_ns=ready_ns, margin_ns=ready_ns - settle_ns)
    return result

# ------------------------------------------------------------
# signal.py : crossings, frequency, amplitude, sine fits, settling
# ------------------------------------------------------------
"""Waveform measurements on (possibly non-uniform) simulator time steps."""

import numpy as np

__all__ = ["rising_crossings", "frequency", "step_referred", "cycle_amplitude",
           "fit_sine", "settle_time"]


def _arrays(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v must be 1-d of equal length, got "
                         f"{t.shape} and {v.shape}")
    # simulators may repeat a time point at a breakpoint
    if t.size > 1 and np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing")
    return t, v


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, by linear interpolation.

    A crossing is counted between samples k and k+1 when
    v[k] < level <= v[k+1].
    """
    t, v = _arrays(t, v)
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) / (v1 - v0) * (t[k + 1] - t[k])


def frequency(t, v, t0, t1):
    """Frequency in Hz from the rising zero crossings of v inside [t0, t1].

    f = (n - 1) / (last crossing - first crossing).  For a differential
    signal pass vp - vn.  Raises ValueError with fewer than 3 crossings.
    """
    tc = rising_crossings(t, v)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 3:
        raise ValueError(f"{tc.size} rising zero crossings in "
                         f"[{t0:.4g}, {t1:.4g}] s; at least 3 needed")
    return (tc.size - 1) / (tc[-1] - tc[0])


def step_referred(f, t, t0, t1, h_ref):
    """An LC oscillator's frequency f, counted over [t0, t1], referred to the step h_ref.

    The trapezoidal rule runs the oscillator slow by (2 pi f h)^2 / 12 for a
    step h. The run's own steps in the window give the mean h^2 (each step
    weighted by its length), and f is moved by the difference from h_ref^2.
    Raises ValueError with fewer than two time points in the window.
    """
    t = np.asarray(t, dtype=np.float64)
    steps = np.diff(t[(t >= t0) & (t <= t1)])
    if steps.size < 1 or steps.sum() <= 0:
        raise ValueError(f"no time step in [{t0:.4g}, {t1:.4g}] s")
    mean_square = float(np.sum(steps ** 3) / np.sum(steps))
    return f * (1 + (2 * np.pi * f) ** 2 * (mean_square - h_ref ** 2) / 12)


def _peak(t, v, lo, hi, sign):
    """Extreme of sign*v over samples lo..hi, refined by a parabola."""
    seg = sign * v[lo:hi + 1]
    j = int(np.argmax(seg))
    best = seg[j]
    if 0 < j < seg.size - 1:
        ta, tb, tc = t[lo + j - 1], t[lo + j], t[lo + j + 1]
        ya, yb, yc = seg[j - 1], seg[j], seg[j + 1]
        # parabola through three (non-uniform) points
        denom = (ta - tb) * (ta - tc) * (tb - tc)
        a = (tc * (yb - ya) + tb * (ya - yc) + ta * (yc - yb)) / denom
        b = (tc * tc * (ya - yb) + tb * tb * (yc - ya)
             + ta * ta * (yb - yc)) / denom
        if a < 0:
            tv = -b / (2 * a)
            if ta <= tv <= tc:
                c = ya - a * ta * ta - b * ta
                best = max(best, a * tv * tv + b * tv + c)
    return sign * best


def cycle_amplitude(t, v):
    """Per-cycle amplitude: half peak-to-peak between rising zero crossings.

    Returns (t_mid, amp), arrays with one entry per whole cycle; t_mid is the
    midpoint of the two crossings.  Empty arrays when there are fewer than
    two crossings.  Peaks are refined by a parabola through the extreme
    sample and its neighbours.
    """
    t, v = _arrays(t, v)
    below = v[:-1] < 0.0
    above = v[1:] >= 0.0
    k = np.nonzero(below & above)[0]
    v0, v1 = v[k], v[k + 1]
    tc = t[k] - v0 / (v1 - v0) * (t[k + 1] - t[k])
    t_mid = np.empty(max(k.size - 1, 0))
    amp = np.empty_like(t_mid)
    for n in range(k.size - 1):
        lo, hi = k[n], k[n + 1] + 1
        vmax = _peak(t, v, lo, hi, +1.0)
        vmin = _peak(t, v, lo, hi, -1.0)
        t_mid[n] = 0.5 * (tc[n] + tc[n + 1])
        amp[n] = 0.5 * (vmax - vmin)
    return t_mid, amp


def _trapezoid_weights(t):
    """Weights of the trapezoid rule on the sample times t."""
    w = np.empty_like(t)
    if t.size == 1:
        w[:] = 1.0
        return w
    dt = np.diff(t)
    w[0] = 0.5 * dt[0]
    w[-1] = 0.5 * dt[-1]
    w[1:-1] = 0.5 * (dt[:-1] + dt[1:])
    return w


def fit_sine(t, y, f, t0, t1):
    """Fit y = amp*cos(2 pi f t + phase) + offset over [t0, t1].

    Linear least squares on the columns cos(2 pi f t), sin(2 pi f t), 1,
    each sample weighted by its trapezoid-rule time span, so that a
    non-uniform simulator time step approximates the continuous-time fit
    (over a whole number of periods: the Fourier coefficients).  The caller
    gives a whole number of periods.  Phase is referred to t = 0 (absolute
    time), in degrees in (-180, 180]; amp >= 0.
    Returns (amp, phase_deg, offset).
    """
    t, y = _arrays(t, y)
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 4:
        raise ValueError(f"fewer than 4 samples in [{t0:.4g}, {t1:.4g}] s")
    tt, yy = t[m], y[m]
    w = np.sqrt(_trapezoid_weights(tt))
    arg = 2.0 * np.pi * f * tt
    basis = np.column_stack((np.cos(arg), np.sin(arg), np.ones_like(tt)))
    coef, *_ = np.linalg.lstsq(basis * w[:, None], yy * w, rcond=None)
    a, b, offset = coef
    # a cos x + b sin x = amp cos(x + phase)
    amp = float(np.hypot(a, b))
    phase = float(np.degrees(np.arctan2(-b, a)))
    if phase <= -180.0:
        phase += 360.0
    return amp, phase, float(offset)


def settle_time(t, env, settled, tol_db=1.0):
    """Time of the last entry of env into settled * 10**(+-tol_db/20).

    After the returned time env stays inside the band.  The entry is
    interpolated linearly on the band edge it crosses; if env is inside from
    the first sample, t[0] is returned.  Raises ValueError if env is outside
    the band at its last sample.
    """
    t, env = _arrays(t, env)
    if settled <= 0:
        raise ValueError(f"settled amplitude must be positive, got {settled}")
    lo = settled * 10.0 ** (-tol_db / 20.0)
    hi = settled * 10.0 ** (tol_db / 20.0)
    inside = (env >= lo) & (env <= hi)
    if not inside[-1]:
        raise ValueError(f"envelope {env[-1]:.4g} is outside "
                         f"{settled:.4g} +-{tol_db} dB at the last sample")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    edge = lo if env[k] < lo else hi
    frac = (edge - env[k]) / (env[k + 1] - env[k])
    return float(t[k] + frac * (t[k + 1] - t[k]))

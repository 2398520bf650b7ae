# ------------------------------------------------------------
# iq.py : quadrature phase error and LO sense
# ------------------------------------------------------------
"""Quadrature phase error of baseband I/Q and the sense of the LO pair.

Intended sense of the design: LO_Q lags LO_I by 90 deg.  With the RF tone
above the LO, baseband Q then leads I: D = wrap(phi_I - phi_Q) = -90 deg,
so the intended baseband sense is s = -1.
"""

import numpy as np

from .signal import fit_sine, rising_crossings

__all__ = ["wrap_deg", "phase_error", "lo_sense", "INTENDED_BASEBAND_SENSE"]

INTENDED_BASEBAND_SENSE = -1


def wrap_deg(x):
    """Wrap an angle in degrees into (-180, 180]."""
    r = float(x) - 360.0 * np.floor((float(x) + 180.0) / 360.0)
    if r <= -180.0:
        r += 360.0
    return float(r)


def phase_error(phi_i_deg, phi_q_deg, intended_sense=INTENDED_BASEBAND_SENSE):
    """Quadrature phase error of baseband I and Q.

    D = wrap(phi_I - phi_Q), sense s = sign(D), signed error e = D - 90 s.
    figure = |e| when s is the intended sense, else |D - 90*intended_sense|
    (about 180 deg, so a limit row fails).  Swapping I and Q flips e.
    Returns dict(d=D, sense=s, error=e, figure=figure).
    """
    if intended_sense not in (-1, 1):
        raise ValueError(f"intended_sense must be +1 or -1, got "
                         f"{intended_sense}")
    d = wrap_deg(float(phi_i_deg) - float(phi_q_deg))
    s = int(np.sign(d))
    e = d - 90.0 * s
    if s == intended_sense:
        figure = abs(e)
    else:
        figure = abs(d - 90.0 * intended_sense)
    return dict(d=d, sense=s, error=e, figure=figure)


def lo_sense(t, ip, in_, qp, qn, t0, t1):
    """Phase by which LO_Q lags LO_I, from sine fits at the LO frequency.

    f is measured from the rising zero crossings of ip - in_ inside
    [t0, t1]; both differential signals are fitted at f over the whole
    periods between the first and last of those crossings.
    lag_deg = wrap(phi_I - phi_Q): about +90 in the intended mode, about -90
    in the other; sense = +1 when lag_deg > 0 (intended), else -1.
    Returns dict(f=, lag_deg=, sense=, amp_i=, amp_q=).
    """
    t = np.asarray(t, dtype=np.float64)
    vi = np.asarray(ip, dtype=np.float64) - np.asarray(in_, dtype=np.float64)
    vq = np.asarray(qp, dtype=np.float64) - np.asarray(qn, dtype=np.float64)
    tc = rising_crossings(t, vi)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < 3:
        raise ValueError(f"{tc.size} rising zero crossings of LO_I in "
                         f"[{t0:.4g}, {t1:.4g}] s; at least 3 needed")
    f = (tc.size - 1) / (tc[-1] - tc[0])
    amp_i, phi_i, _ = fit_sine(t, vi, f, tc[0], tc[-1])
    amp_q, phi_q, _ = fit_sine(t, vq, f, tc[0], tc[-1])
    lag = wrap_deg(phi_i - phi_q)
    return dict(f=float(f), lag_deg=lag, sense=1 if lag > 0 else -1,
                amp_i=amp_i, amp_q=amp_q)

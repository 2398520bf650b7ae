# ------------------------------------------------------------
# startup.py : post script of the QVCO start-up bench
# ------------------------------------------------------------
"""Figures of benches/startup.sp from its raw files in $SIGNOFF_DIR.

For each case (startup_<case>.raw): start-up time from EN rising (half
VDD) to the later of the I and Q tank envelopes entering +-1 dB of their
settled amplitude for good, the LO frequency and the quadrature sense
(+1: LO_Q lags LO_I, the intended mode). From the centre case: the QVCO
supply current over the settled window.

The I tail's headroom is its VDS less its Vdsat twice over. At the operating
point that start-up begins from (EN high, not oscillating) both come from
startup_op.raw, the drain node and the bench's one-finger replica of the
tail. Oscillating, the drain's mean over the settled window of the centre
case (startup_centre_tail.raw) is taken against the same Vdsat. The coupling
lag at 2.44 GHz from the same operating point is in startup_lag.raw.
A case whose tanks are not settled, or whose sense is not the intended one,
or whose I/Q phase is not near 90 deg, makes the script exit non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError, read_raw
from .signal import cycle_amplitude, rising_crossings, settle_time
from .iq import lo_sense
from .valid import InvalidRun, check_sense, check_tanks

__all__ = ["main", "analyse_case"]

CASES = ("centre", "low", "high", "wrong")
SETTLED_WINDOW = 20e-9
SENSE_WINDOW = 10e-9
LOCK_TOLERANCE_DEG = 10.0
TAIL_DRAIN = "v(xvco.xcore.dti)"
TAIL_VDSAT = "@m.xmrep.msky130_fd_pr__nfet_01v8[vdsat]"
LAG = "lag_deg"


def _vector(data, name, path):
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise InvalidRun(f"{path}: no vector {name}")


def _enable_time(t, en):
    edges = rising_crossings(t, en, level=0.5 * float(np.max(en)))
    if edges.size == 0:
        raise InvalidRun("EN never rises")
    return float(edges[0])


def _lock_time(t, vi, vq, t_en):
    """Time after which LO_Q lags LO_I by 90 +- LOCK_TOLERANCE_DEG every cycle."""
    ti = rising_crossings(t, vi)
    tq = rising_crossings(t, vq)
    ti = ti[ti > t_en]
    if ti.size < 3 or tq.size < 3:
        raise InvalidRun("fewer than 3 LO cycles after EN")
    period = np.diff(ti)
    # Q crossing following each I crossing
    k = np.searchsorted(tq, ti[:-1])
    ok = k < tq.size
    lag = np.full(ti.size - 1, np.nan)
    lag[ok] = (tq[k[ok]] - ti[:-1][ok]) / period[ok] * 360.0
    bad = ~(np.abs(lag - 90.0) <= LOCK_TOLERANCE_DEG)
    if bad[-1]:
        raise InvalidRun(f"LO_Q lags LO_I by {lag[-1]:.1f} deg at the end, "
                         f"not 90 +- {LOCK_TOLERANCE_DEG:.0f}")
    last = np.nonzero(bad)[0]
    return float(ti[last[-1] + 1]) if last.size else float(ti[0])


def _tail_vector(path, name):
    """One vector of a file; a missing file or vector is an invalid run."""
    try:
        data = read_raw(path)
    except RawFileError as error:
        raise InvalidRun(f"{path.name} unreadable ({error})") from None
    if name not in data:
        raise InvalidRun(f"no vector {name} in {path.name}")
    return data[name]


def tail_headroom(folder, t, window):
    """I tail's mean VDS over the window, its operating-point VDS and Vdsat."""
    vds = _tail_vector(folder / "startup_centre_tail.raw", TAIL_DRAIN)
    if vds.size != t.size:
        raise InvalidRun("tail headroom: startup_centre_tail.raw does not match "
                         "startup_centre.raw in length")
    vds_op = _tail_vector(folder / "startup_op.raw", TAIL_DRAIN)
    vdsat = _tail_vector(folder / "startup_op.raw", TAIL_VDSAT)
    return float(np.mean(vds[window])), float(vds_op[0]), float(vdsat[0])


def coupling_lag(folder):
    """Lag of a coupling gate behind its driving tank node, in degrees."""
    lag = float(np.real(_tail_vector(folder / "startup_lag.raw", LAG)[0]))

    # the two phases are wrapped apart, so fold the difference back
    return (lag + 180.0) % 360.0 - 180.0


def analyse_case(path):
    """Figures of one case: dict(t_start=, t_lock=, f=, sense=, amp=, data=)."""
    data = read_raw(path)
    t = data["time"]
    vi = _vector(data, "lip", path) - _vector(data, "lin", path)
    vq = _vector(data, "lqp", path) - _vector(data, "lqn", path)
    t_en = _enable_time(t, _vector(data, "en", path))
    t_end = float(t[-1])
    t0 = t_end - SETTLED_WINDOW
    try:
        settled_i = check_tanks(t, vi, t0, t_end)
        settled_q = check_tanks(t, vq, t0, t_end)
    except InvalidRun as error:
        raise InvalidRun(f"{path.name}: {error}") from None
    lo = lo_sense(t, data["v(lip)"], data["v(lin)"], data["v(lqp)"],
                  data["v(lqn)"], t_end - SENSE_WINDOW, t_end)
    try:
        check_sense(lo["sense"], intended=+1)
    except InvalidRun as error:
        raise InvalidRun(f"{path.name}: {error} (LO_Q lags LO_I by "
                         f"{lo['lag_deg']:.1f} deg)") from None
    starts = []
    for v, settled in ((vi, settled_i), (vq, settled_q)):
        t_mid, amp = cycle_amplitude(t, v)
        starts.append(settle_time(t_mid, amp, settled))
    try:
        t_lock = _lock_time(t, vi, vq, t_en)
    except InvalidRun as error:
        raise InvalidRun(f"{path.name}: {error}") from None
    return dict(t_start=max(starts) - t_en, t_lock=t_lock - t_en,
                f=lo["f"], sense=lo["sense"], amp=settled_i, data=data, t0=t0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    for case in CASES:
        path = folder / f"startup_{case}.raw"
        results[case] = analyse_case(path)
    worst = max(r["t_start"] for r in results.values())
    print(f"t_start_ns = {worst * 1e9:.3f}")
    for case, r in results.items():
        print(f"t_start_{case}_ns = {r['t_start'] * 1e9:.3f}")
        print(f"t_lock_{case}_ns = {r['t_lock'] * 1e9:.3f}")
        print(f"f_{case}_mhz = {r['f'] * 1e-6:.2f}")
        print(f"sense_{case} = {r['sense']:d}")
        print(f"amp_{case}_v = {r['amp']:.3f}")
    centre = results["centre"]
    data, t = centre["data"], centre["data"]["time"]
    window = t >= centre["t0"]
    idd = -float(np.mean(data["i(vddv)"][window]))
    print(f"idd_qvco_ma = {idd * 1e3:.3f}")
    vds, vds_op, vdsat = tail_headroom(folder, t, window)
    print(f"tail_vdsat_mv = {vdsat * 1e3:.1f}")
    print(f"tail_vds_op_mv = {vds_op * 1e3:.1f}")
    print(f"tail_headroom_op_mv = {(vds_op - vdsat) * 1e3:.1f}")
    print(f"tail_vds_mv = {vds * 1e3:.1f}")
    print(f"tail_headroom_mv = {(vds - vdsat) * 1e3:.1f}")
    print(f"coupling_lag_deg = {coupling_lag(folder):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InvalidRun as error:
        sys.exit(f"startup: invalid run: {error}")

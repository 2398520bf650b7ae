# ------------------------------------------------------------
# mixer_headroom.py : mixer stack headroom bench
# ------------------------------------------------------------
"""Headroom of the mixer stack: VDS less Vdsat of every saturated device.

Run by signoff as a command bench, because the device names of
benches/mixer_headroom.sp must reach ngspice as written. The deck drives
both mixers with the tank's LO swing and a small RF tone; its operating
point has no LO, and the transient's last LO cycles give the worst instant
of each device. The header XMH and the enable XMEN are switches that work in
triode, so their drop is printed instead of a headroom.
"""

import re
import sys
from pathlib import Path

import numpy as np

from meas import rx
from meas.raw import RawFileError, read_raw
from meas.valid import InvalidRun

BENCH = "mixer_headroom"
MIXERS = {"xmxi": ("lip", "lin"), "xmxq": ("lqp", "lqn")}
STACK = ("xm3", "xm4", "xm5", "xm6", "xm1", "xm2")
SWITCHES = ("xmh", "xmen")
PFETS = ("xmh",)
PARAMS = ("vds", "vdsat", "vgs")
NODES = ("ip", "in", "qp", "qn", "lip", "lin", "lqp", "lqn")

F_LO = 2.44e9
LO_AMP = 0.56
T_SETTLE = 30e-9
WINDOW_CYCLES = 8
T_STOP = T_SETTLE + WINDOW_CYCLES / F_LO + 0.2e-9

# the first and last two cycles of the window must agree this closely
SETTLED_MV = 2.0
HALF_CYCLES = 2


# ---- vectors ----

def vector_name(mixer, device, param):
    kind = "pfet" if device in PFETS else "nfet"
    return f"@m.{mixer}.{device}.msky130_fd_pr__{kind}_01v8[{param}]"


def saves():
    names = [vector_name(mixer, device, param) for mixer in MIXERS
             for device in STACK + SWITCHES for param in PARAMS]
    names += [f"v({node})" for node in NODES] + ["i(vddm)"]
    return [".save " + " ".join(names[k:k + 6]) for k in range(0, len(names), 6)]


def vector(data, name, where):
    # ngspice writes a saved device parameter as v(@m...[param])
    keys = [key for key in (name.lower(), f"v({name.lower()})") if key in data]
    if not keys:
        raise InvalidRun(f"{where}: no vector {name}")
    values = np.asarray(data[keys[0]], dtype=np.float64)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise InvalidRun(f"{where}: vector {name} is empty or not finite")
    return values


def read(path):
    try:
        return read_raw(path)
    except RawFileError as error:
        raise InvalidRun(f"{Path(path).name} unreadable ({error})") from None


# ---- measurements ----

def margins(data, where):
    """|VDS| less Vdsat of each device, {path: array}, and each switch's |VDS|."""
    stack, drops = {}, {}
    for mixer in MIXERS:
        for device in STACK:
            vds = np.abs(vector(data, vector_name(mixer, device, "vds"), where))
            vdsat = np.abs(vector(data, vector_name(mixer, device, "vdsat"), where))
            stack[f"{mixer}.{device}"] = vds - vdsat
        for device in SWITCHES:
            drops[f"{mixer}.{device}"] = np.abs(vector(data, vector_name(mixer, device, "vds"),
                                                       where))
    return stack, drops


def lo_phase_deg(t, lo_p, lo_n, instant):
    """Phase of a differential LO at one instant, 90 deg at its positive peak."""
    window = np.abs(t - instant) <= 1 / F_LO
    v = (lo_p - lo_n)[window]
    tw = t[window]
    basis = np.column_stack([np.sin(2 * np.pi * F_LO * tw), np.cos(2 * np.pi * F_LO * tw)])
    (a, b), *_ = np.linalg.lstsq(basis, v, rcond=None)
    phase = np.degrees(2 * np.pi * F_LO * instant + np.arctan2(b, a))
    return float(phase % 360.0)


def operating_point(data):
    """Smallest headroom at the operating point: (mV, path), per device figures."""
    stack, drops = margins(data, "operating point")
    figures = {path: float(values[0]) * 1e3 for path, values in stack.items()}
    worst = min(figures, key=figures.get)
    return figures[worst], worst, figures, {p: float(v[0]) * 1e3 for p, v in drops.items()}


def over_cycles(data, t0, t1):
    """Smallest headroom over [t0, t1]: (mV, path, time), per device figures.

    Refuses a window in which the first and last HALF_CYCLES LO cycles give a
    device's smallest headroom more than SETTLED_MV apart.
    """
    t = vector(data, "time", "transient")
    window = (t >= t0) & (t <= t1)
    if np.count_nonzero(window) < 20 * WINDOW_CYCLES:
        raise InvalidRun(f"transient: {np.count_nonzero(window)} points in the window")
    stack, drops = margins(data, "transient")
    span = HALF_CYCLES / F_LO
    first = window & (t <= t0 + span)
    last = window & (t >= t1 - span)
    figures, instants = {}, {}
    for path, values in stack.items():
        early, late = values[first].min(), values[last].min()
        if abs(late - early) * 1e3 > SETTLED_MV:
            raise InvalidRun(f"transient: {path} not settled, {early * 1e3:.1f} and "
                             f"{late * 1e3:.1f} mV in the first and last cycles")
        k = np.argmin(np.where(window, values, np.inf))
        figures[path], instants[path] = float(values[k]) * 1e3, float(t[k])
    worst = min(figures, key=figures.get)
    switch = {path: float(values[window].max()) * 1e3 for path, values in drops.items()}
    return figures[worst], worst, instants[worst], figures, switch


def common_mode(data, mixer):
    p, n = ("ip", "in") if mixer == "xmxi" else ("qp", "qn")
    where = "operating point"
    return float((vector(data, f"v({p})", where)[0] + vector(data, f"v({n})", where)[0]) / 2)


# ---- bench ----

class Run(rx.Run):
    """One corner, with the device saves added to the template's deck."""

    def deck(self, params):
        path = super().deck(BENCH, BENCH, params)
        lines = path.read_text().splitlines()
        if lines[-1].lower() != ".end":
            raise SystemExit(f"mixer_headroom: {path.name} does not end in .end")
        path.write_text("\n".join(lines[:-1] + saves() + lines[-1:]) + "\n")
        return path

    def simulate(self, params):
        deck = self.deck(params)
        log = self.folder / f"{BENCH}.log"
        raws = [self.folder / f"{BENCH}_op.raw", self.folder / f"{BENCH}.raw"]
        for raw in raws:
            raw.unlink(missing_ok=True)
        done = rx.ngspice(self.folder, deck, log)
        text = log.read_text(errors="replace") if log.exists() else ""
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line
                  or "simulation(s) aborted" in line or "Undefined parameter" in line
                  or "no such vector" in line]
        if done.returncode != 0 or errors:
            detail = "; ".join(line.strip()[:200] for line in errors[:3]) or f"exit code {done.returncode}"
            raise SystemExit(f"mixer_headroom: ngspice failed: {detail} (see {log})")
        return [read(raw) for raw in raws]


def show(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


def main():
    run = Run()
    op, tran = run.simulate({"t_stop": T_STOP, "f_lo": F_LO, "lo_amp": LO_AMP})

    op_mv, op_path, op_figures, op_drops = operating_point(op)
    t1 = float(vector(tran, "time", "transient")[-1])
    t0 = t1 - WINDOW_CYCLES / F_LO
    peak_mv, peak_path, instant, peak_figures, peak_drops = over_cycles(tran, t0, t1)

    print(f"{'device':<12}{'op (mV)':>10}{'LO (mV)':>10}")
    for path in op_figures:
        print(f"{path:<12}{op_figures[path]:>10.1f}{peak_figures[path]:>10.1f}")
    for path in op_drops:
        print(f"{path:<12}{op_drops[path]:>10.1f}{peak_drops[path]:>10.1f}  switch drop")

    t = vector(tran, "time", "transient")
    mixer = peak_path.split(".")[0]
    lo_p, lo_n = (vector(tran, f"v({node})", "transient") for node in MIXERS[mixer])
    phase = lo_phase_deg(t, lo_p, lo_n, instant)
    if op_mv <= peak_mv:
        print(f"headroom set by {op_path} at the operating point")
    else:
        print(f"headroom set by {peak_path} at {instant * 1e9:.3f} ns, "
              f"the mixer's LO at {phase:.0f} deg (90 at the peak of LOP)")

    show("headroom_op_mv", op_mv)
    show("headroom_peak_mv", peak_mv)
    show("headroom_mv", min(op_mv, peak_mv))
    show("switch_drop_mv", max(max(op_drops.values()), max(peak_drops.values())))
    cm = [common_mode(op, mixer) for mixer in MIXERS]
    show("bb_cm_min_v", min(cm), 3)
    show("bb_cm_max_v", max(cm), 3)
    show("idd_mixers_ma", -float(vector(op, "i(vddm)", "operating point")[0]) * 1e3, 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InvalidRun as error:
        sys.exit(f"mixer_headroom: invalid run: {error}")

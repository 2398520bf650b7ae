# ------------------------------------------------------------
# rx.py : whole-receiver benches with their LO tune search
# ------------------------------------------------------------
"""Whole-receiver benches: typical, wake and edges.

Each bench first finds the tune voltages that put the LO on its target, in
short runs of benches/tune.sp (every block enabled, tune pins stepped), as
the SoC's synthesiser would before a wake. The run that the rows judge then
starts from those voltages and must land within 1 MHz of the target, with
both tanks settled and the LO in its intended sense, or the bench exits
non-zero.

Run by signoff as a command bench: SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD name the run folder, the models, the cells
and the supply. Each deck is a plain ngspice deck under benches/; the kit's
model line and the cells' includes are replaced by the header and netlist.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.iq import lo_sense, phase_error
from meas.raw import read_raw
from meas.signal import cycle_amplitude, fit_sine, frequency
from meas.valid import InvalidRun, check_lo, check_sense, check_tanks
from meas.wake import wake_time

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"lna", "preamp", "mixer", "qvco_core", "bias"}
KIT_MODELS = "build/kit/sky130.spice"

F_LO = 2.44e9
F_IF = 10e6
BAND_LOW = 2.400e9
BAND_HIGH = 2.4835e9
TUNE_MAX = 1.8
TUNE_MID = 0.9

# tune.sp: counting starts once the mixers' gate bias, part of the LO load,
# has settled. A tune step settles with a tail of about 17 ns, the varactor
# gates' bias RC behind their coupling MIMs, so coarse steps are held 3.5
# and fine steps 4.7 of it.
STEPS = 8
T_START = 200e-9
T_COARSE = 60e-9
T_FINE = 80e-9
T_COUNT = 6e-9
REFINE_SPAN = 0.06

# tank nodes: the receiver alone in tune.sp and hold.sp, inside the macro in
# typical.sp and wake.sp
RX_TANKS = "xrx."
MACRO_TANKS = "xmacro.xrx."

# typical.sp and wake.sp, relative to READY
T_AFTER_READY = 100e-9
T_SETTLED = 150e-9

# hold.sp: two IF periods, so that the settling check has two whole halves
T_MEAS = 300e-9
HOLD_PERIODS = 2

# baseband settling: the two halves of a window within this
SETTLED_DB = 0.1

# ngspice 45 can stop with "Timestep too small" where an XSPICE bridge's
# breakpoint falls a rounding error from a step; another maximum step passes
T_MAX = (5e-12, 4.9e-12, 5.1e-12, 4.8e-12)

# a .control section prints no run time unless asked, and meas.bench_times
# reads it from every log; ngspice ignores "totaltime" without a word
RUSAGE = "rusage time tranpoints"


class Run:
    """One corner or sample: its folder, models, cells and supply."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"rx: {missing} is not set; run through signoff") from None

    def deck(self, bench, tag, params):
        """Write benches/BENCH.sp as a deck for this run, with params last."""
        source = ROOT / "benches" / f"{bench}.sp"
        lines = source.read_text().splitlines()
        body = [lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower() == ".lib":
                continue
            if words and words[0].lower().startswith(".inc") and words[1].endswith(KIT_MODELS):
                continue
            if words and words[0].lower() == ".end":
                continue
            if words and words[0].lower() == ".endc":
                body.append(RUSAGE)
            if words and words[0].lower().startswith(".inc"):
                path = Path(words[1].strip("'\""))
                if not path.is_absolute():
                    path = (source.parent / path).resolve()
                if path.parent == ROOT / "spice" and path.stem in CELLS:
                    continue
                line = f'.include "{path}"'
            body.append(line.replace("$ROOT", str(ROOT)))
        body += [f".param {name}={value:.9g}" for name, value in params.items()]
        body += [f".param vdd={self.vdd:.9g}", ".end"]
        path = self.folder / f"{tag}.sp"
        path.write_text("\n".join(body) + "\n")
        return path

    def simulate(self, bench, tag, params, raw):
        """Run one deck; return its raw file's vectors."""
        for attempt, t_max in enumerate(T_MAX):
            name = tag if attempt == 0 else f"{tag}_retry{attempt}"
            deck = self.deck(bench, name, params | {"t_max": t_max})
            log = self.folder / f"{name}.log"
            (self.folder / raw).unlink(missing_ok=True)
            done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
            text = log.read_text(errors="replace") if log.exists() else ""
            if "Timestep too small" not in text:
                break
            print(f"rx: {name}: timestep too small at t_max {t_max * 1e12:g} ps", file=sys.stderr)
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "d_cosim failed" in line
                  or "simulation(s) aborted" in line or "Timestep too small" in line]
        if done.returncode != 0 or errors:
            detail = "; ".join(line.strip()[:200] for line in errors[:3]) or f"exit code {done.returncode}"
            raise SystemExit(f"rx: ngspice run {name} failed: {detail} (see {log})")

        # every run keeps its own waveform in the run folder
        kept = self.folder / f"{tag}.raw"
        if kept.name != raw:
            (self.folder / raw).replace(kept)
        return read_raw(kept)


# ---- tune search ----

def tanks(data, prefix):
    """LIP, LIN, LQP and LQN of the receiver under prefix."""
    return [data[f"v({prefix}{node})"] for node in ("lip", "lin", "lqp", "lqn")]


def step_windows(count, hold):
    """Counting window of each tune step: its last T_COUNT, less the edge."""
    ends = [T_START + (k + 1) * hold for k in range(count)]
    return [(end - T_COUNT, end - 0.2e-9) for end in ends]


def tune_steps(run, tag, coarse, fine, hold):
    """LO frequency and sense on each held (VTC, VTF) step, at most eight."""
    count = len(coarse)
    if not 1 <= count <= STEPS or len(fine) != count:
        raise ValueError(f"tune_steps takes 1 to {STEPS} steps of both pins")
    padded = list(coarse) + [coarse[-1]] * (STEPS - count)
    padded_fine = list(fine) + [fine[-1]] * (STEPS - count)
    params = {f"c{k}": value for k, value in enumerate(padded)}
    params |= {f"f{k}": value for k, value in enumerate(padded_fine)}
    params |= {"t_start": T_START, "t_hold": hold, "n_steps": count}
    data = run.simulate("tune", tag, params, "tune.raw")
    t = data["time"]
    lip, lin, lqp, lqn = tanks(data, RX_TANKS)
    vi = lip - lin
    found = []
    for k, (t0, t1) in enumerate(step_windows(count, hold)):
        window = (t >= t0) & (t <= t1)
        _, amp = cycle_amplitude(t[window], vi[window])
        if amp.size < 4 or amp.mean() < 0.05:
            raise InvalidRun(f"tune search {tag}: LO_I not oscillating at step {k} "
                             f"(VTC {coarse[k]:.3f} V, VTF {fine[k]:.3f} V)")
        sense = lo_sense(t, lip, lin, lqp, lqn, t0, t1)
        check_sense(sense["sense"])
        found.append(frequency(t, vi, t0, t1))
    return np.array(found)


def solve_coarse(coarse, freqs, target, tag):
    """VTC for the target at one VTF, on the rising part of the curve below it.

    The varactors stop tuning once VTC passes the tank's low point, so the
    curve may flatten above the target; only the steps up to the first one
    past the target must rise.
    """
    order = np.argsort(coarse)
    x, y = np.asarray(coarse)[order], freqs[order]
    above = np.nonzero(y >= target)[0]
    if y[0] > target or above.size == 0:
        raise InvalidRun(f"tune search {tag}: {target / 1e6:.1f} MHz outside "
                         f"{y.min() / 1e6:.1f} to {y.max() / 1e6:.1f} MHz at VTF {TUNE_MID} V")
    last = int(above[0])
    if last == 0 or np.any(np.diff(y[:last + 1]) <= 0):
        raise InvalidRun(f"tune search {tag}: frequency not rising in VTC up to the target: "
                         + ", ".join(f"{f / 1e6:.1f}" for f in y) + " MHz")
    return float(np.interp(target, y[:last + 1], x[:last + 1]))


def refine(run, tag, estimates):
    """Four close steps around each estimate; a quadratic fit gives the VTC."""
    per = 4
    offsets = np.linspace(-REFINE_SPAN, REFINE_SPAN, per)
    coarse = [min(TUNE_MAX, max(0.0, vtc + offset)) for vtc, _ in estimates for offset in offsets]
    freqs = tune_steps(run, tag, coarse, [TUNE_MID] * len(coarse), T_FINE)
    solved = []
    for n, (vtc, target) in enumerate(estimates):
        x = np.array(coarse[n * per:(n + 1) * per])
        y = freqs[n * per:(n + 1) * per]
        fit = np.polyfit(x - vtc, y - target, 2)
        roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-12 and abs(r.real) <= 0.1]
        if not roots:
            raise InvalidRun(f"tune refine {tag}: no VTC within 0.1 V of {vtc:.3f} V "
                             f"gives {target / 1e6:.2f} MHz")
        solved.append(vtc + min(roots, key=abs))
    return solved


def tune_for(run, targets):
    """VTC for each target LO frequency, with VTF at mid-range."""
    coarse = list(np.linspace(0.0, TUNE_MAX, STEPS))
    freqs = tune_steps(run, "tune_coarse", coarse, [TUNE_MID] * STEPS, T_COARSE)
    estimates = [(solve_coarse(coarse, freqs, target, "tune_coarse"), target) for target in targets]
    return refine(run, "tune_fine", estimates)


# ---- measurements on one run ----

def lo_checks(data, t0, t1, target, prefix=RX_TANKS):
    """Settled tanks, intended sense and LO on target; returns (f_lo, sense)."""
    t = data["time"]
    lip, lin, lqp, lqn = tanks(data, prefix)
    vi = lip - lin
    vq = lqp - lqn
    amp_i = check_tanks(t, vi, t0, t1)
    amp_q = check_tanks(t, vq, t0, t1)
    sense = lo_sense(t, lip, lin, lqp, lqn, t0, t1)
    check_sense(sense["sense"])
    f_lo = frequency(t, vi, t0, t1)
    check_lo(f_lo, target)
    return f_lo, sense, amp_i, amp_q


def settled_tone(t, v, f_if, t0, periods):
    """Sine fit over the window, refused unless its two halves agree.

    A baseband that is still settling, or that carries a component at half
    the IF, reads differently in the two halves of the window; each half is
    a whole number of IF periods, so the window must hold an even number.
    """
    t1 = t0 + periods / f_if
    middle = t0 + periods / (2 * f_if)
    amp, phase, _ = fit_sine(t, v, f_if, t0, t1)
    first, _, _ = fit_sine(t, v, f_if, t0, middle)
    second, _, _ = fit_sine(t, v, f_if, middle, t1)
    drift = 20 * np.log10(second / first)
    if abs(drift) > SETTLED_DB:
        raise InvalidRun(f"baseband not settled: the second half of [{t0 * 1e9:.1f}, "
                         f"{t1 * 1e9:.1f}] ns reads {drift:+.3f} dB against the first "
                         f"(limit +-{SETTLED_DB} dB)")
    return amp, phase


def baseband(data, t0, f_if, periods, f_rf):
    """Gain and phase error from sine fits over whole IF periods from t0."""
    if periods < 2 or periods % 2:
        raise InvalidRun(f"a window of {periods} IF periods cannot be checked for "
                         "settling; an even number, at least 2, is needed")
    t = data["time"]
    t1 = t0 + periods / f_if
    if t1 > t[-1]:
        raise InvalidRun(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window "
                         f"[{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns")
    amp_i, phi_i = settled_tone(t, data["v(ip)"] - data["v(in)"], f_if, t0, periods)
    amp_q, phi_q = settled_tone(t, data["v(qp)"] - data["v(qn)"], f_if, t0, periods)
    amp_rf, _, _ = fit_sine(t, data["v(rfin)"], f_rf, t0, t1)
    gain_i = 20 * np.log10(amp_i / amp_rf)
    gain_q = 20 * np.log10(amp_q / amp_rf)
    phase = phase_error(phi_i, phi_q)
    return {"gain_db": min(gain_i, gain_q), "gain_i_db": gain_i, "gain_q_db": gain_q,
            "phase_err_deg": phase["figure"], "phase_signed_deg": phase["error"],
            "baseband_sense": phase["sense"], "rf_pin_mv": amp_rf * 1e3}


def ready_time(data):
    t, ready = data["time"], data["v(ready)"]
    high = np.nonzero(ready > 0.5 * ready.max())[0]
    if high.size == 0 or ready.max() < 0.5:
        raise InvalidRun("READY never rises")
    return float(t[high[0]])


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---- benches ----

def typical(run):
    vtc = tune_for(run, [F_LO])[0]
    data = run.simulate("typical", "typical", {"vtc": vtc, "vtf": TUNE_MID, "frf": F_LO + F_IF},
                        "typical.raw")
    t = data["time"]
    t0 = ready_time(data) + T_AFTER_READY
    f_lo, sense, amp_i, amp_q = lo_checks(data, t0, t[-1], F_LO, MACRO_TANKS)
    f_if = F_LO + F_IF - f_lo
    figures = baseband(data, t0, f_if, 2, F_LO + F_IF)
    t1 = t0 + 2 / f_if
    window = (t >= t0) & (t <= t1)
    idd = -np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    figures |= {"power_mw": idd * run.vdd * 1e3, "idd_ma": idd * 1e3, "f_lo_mhz": f_lo / 1e6,
                "lo_sense": sense["sense"], "lo_lag_deg": sense["lag_deg"],
                "tank_i_mv": amp_i * 1e3, "tank_q_mv": amp_q * 1e3, "vtc_v": vtc, "vtf_v": TUNE_MID}
    show(figures)


def wake(run):
    vtc = tune_for(run, [F_LO])[0]
    data = run.simulate("wake", "wake", {"vtc": vtc, "vtf": TUNE_MID, "frf": F_LO + F_IF}, "wake.raw")
    t = data["time"]
    t0 = ready_time(data) + T_SETTLED
    f_lo, sense, amp_i, amp_q = lo_checks(data, t0, t[-1], F_LO, MACRO_TANKS)
    f_if = F_LO + F_IF - f_lo
    figures = baseband(data, t0, f_if, 2, F_LO + F_IF)
    timing = wake_time(t, data["v(pd)"], data["v(ready)"], data["v(ip)"] - data["v(in)"],
                       data["v(qp)"] - data["v(qn)"], f_if, t0, t0 + 2 / f_if)
    figures |= {"wake_ns": timing["wake_ns"], "ready_margin_ns": timing["margin_ns"],
                "ready_ns": timing["ready_ns"], "settle_ns": timing["settle_ns"],
                "f_lo_mhz": f_lo / 1e6, "lo_sense": sense["sense"], "lo_lag_deg": sense["lag_deg"],
                "tank_i_mv": amp_i * 1e3, "tank_q_mv": amp_q * 1e3, "vtc_v": vtc}
    show(figures)


def edges(run):
    # tune extremes, then the coarse curve at mid fine tune
    # (0, 0) first, the curve in rising order, (1.8, 1.8) last: small steps
    coarse = [0.0] + list(np.linspace(0.0, TUNE_MAX, STEPS - 2)) + [TUNE_MAX]
    fine = [0.0] + [TUNE_MID] * (STEPS - 2) + [TUNE_MAX]
    freqs = tune_steps(run, "edges_search", coarse, fine, T_COARSE)
    f_min, f_max = freqs[0], freqs[-1]
    figures = {"f_min_mhz": f_min / 1e6, "f_max_mhz": f_max / 1e6}
    show(figures)
    if np.any(freqs[1:-1] < f_min) or np.any(freqs[1:-1] > f_max):
        raise InvalidRun("edges: a mid-range step lies outside the tune extremes")

    # one held run at each band edge
    estimates = [(solve_coarse(coarse[1:-1], freqs[1:-1], target, "edges_search"), target)
                 for target in (BAND_LOW, BAND_HIGH)]
    solved = refine(run, "edges_refine", estimates)
    for name, vtc, target in (("low", solved[0], BAND_LOW), ("high", solved[1], BAND_HIGH)):
        data = run.simulate("hold", f"hold_{name}",
                            {"vtc": vtc, "vtf": TUNE_MID, "frf": target + F_IF,
                             "t_meas": T_MEAS, "t_stop": T_MEAS + (HOLD_PERIODS + 0.25) / F_IF},
                            "hold.raw")
        f_lo, sense, _, _ = lo_checks(data, T_MEAS, data["time"][-1], target)
        result = baseband(data, T_MEAS, target + F_IF - f_lo, HOLD_PERIODS, target + F_IF)
        show({f"phase_{name}_deg": result["phase_err_deg"], f"gain_{name}_db": result["gain_db"],
              f"lo_{name}_mhz": f_lo / 1e6, f"lo_sense_{name}": sense["sense"],
              f"vtc_{name}_v": vtc})


def main():
    benches = {"typical": typical, "wake": wake, "edges": edges}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python -m meas.rx {'|'.join(benches)}")
    try:
        benches[sys.argv[1]](Run())
    except (InvalidRun, ValueError) as error:
        raise SystemExit(f"rx {sys.argv[1]}: run not valid: {error}") from None


if __name__ == "__main__":
    main()

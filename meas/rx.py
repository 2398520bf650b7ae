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

from meas import tank_noise
from meas.iq import lo_sense, phase_error
from meas.raw import read_raw
from meas.signal import cycle_amplitude, fit_sine, frequency, step_referred
from meas.valid import InvalidRun, check_lo, check_sense, check_started, check_tanks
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

# tune.sp: counting starts at T_START, once the tanks have settled from the
# start-up (the LO then drifts by about 0.2 MHz more at ss_cold). A tune step
# settles with a tail of about 17 ns, the varactor gates' bias RC behind
# their coupling MIMs, so coarse steps are held 3 of it, refine steps 4.7
# and a jump between two targets 7.
STEPS = 8
T_START = 150e-9
T_COARSE = 50e-9
T_FINE = 80e-9
T_JUMP = 120e-9
T_LAST = 100e-9
T_COUNT = 6e-9
COARSE_STEPS = 5
REFINE_SPAN = 0.04
REFINE_ROUNDS = 2

# tank nodes: the receiver alone in tune.sp and hold.sp, inside the macro in
# typical.sp and wake.sp
RX_TANKS = "xrx."
MACRO_TANKS = "xmacro.xrx."

# start-up noise, from a little before EN_VCO's edge until both tanks have
# settled; it is off through every counted or measured window. After the
# sequencer's EN_VCO the tail current overshoots (EN's edge kicks the mirror
# gate, which the bias line already holds), and at ss_cold the tanks come
# within 1 dB about 60 ns after the edge (design note 80)
NOISE_LEAD = 2e-9
NOISE_SPAN = 80e-9

# tune.sp, hold.sp and edges_hold.sp start from the operating point with
# every block enabled and biased; the QVCO grows from the noise at once
T_ENABLE = 0.0
NOISE_SPAN_ENABLED = 40e-9

# typical.sp and wake.sp: the clock (rising through VDD/2 0.5 ns into each
# period) and PD's fall as the decks set them, PD 2 ns clear of an edge. The
# sequencer raises EN_VCO on the third clock after the first one that sees PD
# low (N1 = 2 after its two-flop synchroniser); EN_VCO, with the QVCO's
# enable gates and capacitors on it, then crosses VDD/2 about 6 ns later.
# The run's own EN_VCO edge is checked against the noise window.
T_CLOCK = 31.25e-9
T_PD_TYPICAL = 2 * T_CLOCK + 2e-9
T_CLK_WAKE = 20e-9
T_PD_WAKE = T_CLK_WAKE + 2 * T_CLOCK + 2e-9
VCO_CLOCKS = 3

# typical.sp and wake.sp, relative to READY
T_AFTER_READY = 100e-9
T_SETTLED = 100e-9

# hold.sp and edges_hold.sp: two IF periods, so that the settling check has
# two whole halves, once the LO and the baseband's phase have settled after
# start-up. edges_hold.sp steps to the high edge after the low edge's window;
# 120 ns after the step the LO is within 10 kHz of its end value at ss_cold.
T_MEAS = 200e-9
T_RESETTLE = 120e-9
HOLD_PERIODS = 2

# baseband settling: the two halves of a window within this
SETTLED_DB = 0.1

# Maximum time step. The trapezoidal rule runs an LC oscillator slow by about
# (2 pi f h)^2 / 12: 0.06 % at 6 ps and 2.44 GHz, against 0.17 % at 10 ps. A
# tune search and the run that uses it share the step. ngspice 45 can stop
# with "Timestep too small" where an XSPICE bridge's breakpoint falls a
# rounding error from a step; another maximum step passes.
T_MAX = (5.9e-12, 6e-12, 5.8e-12, 6.1e-12)

# The coarse tune searches only place the refine steps and read the tune
# extremes, so they run at 15 ps, where the step costs 0.31 % at 2.27 GHz.
# Each count is referred to the receiver runs' step from the run's own steps
# in its window (meas.signal.step_referred), which leaves about 0.02 %.
T_SEARCH = (15e-12, 15.2e-12, 14.8e-12, 15.4e-12)


def ngspice(folder, deck, log):
    """ngspice -b on one deck; its CPU time goes at the end of its log.

    "rusage time" gives the analysis's elapsed time, which grows with the
    load on the machine, so the CPU time is the child's own, from wait4,
    which also holds for runs that go side by side.
    """
    process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if log.exists():
        with log.open("a") as text:
            text.write(f"CPU time of the run (seconds) = {usage.ru_utime + usage.ru_stime:.3f}\n")
    return process


def run_seed(header):
    """The run's own seed, as signoff gives it to ngspice in the header."""
    found = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", Path(header).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"rx: {header} gives {len(found)} seeds, one expected")
    return int(found[0])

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
        self.seed = run_seed(self.header)

    def deck(self, bench, tag, params, noise=None):
        """Write benches/BENCH.sp as a deck for this run, with params last.

        noise is (prefix, windows): the tank noise of the core under prefix,
        on over each (start, stop) window.
        """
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
        if noise is not None:
            prefix, windows = noise
            body += tank_noise.deck_lines(prefix, self.seed, windows)
        body += [f".param {name}={value:.9g}" for name, value in params.items()]
        body += [f".param vdd={self.vdd:.9g}", ".end"]
        path = self.folder / f"{tag}.sp"
        path.write_text("\n".join(body) + "\n")
        return path

    def simulate(self, bench, tag, params, raw, noise=None, steps=T_MAX):
        """Run one deck at the first maximum step of steps; return its raw file's vectors."""
        for attempt, t_max in enumerate(steps):
            name = tag if attempt == 0 else f"{tag}_retry{attempt}"
            deck = self.deck(bench, name, params | {"t_max": t_max}, noise)
            log = self.folder / f"{name}.log"
            (self.folder / raw).unlink(missing_ok=True)
            done = ngspice(self.folder, deck, log)
            text = log.read_text(errors="replace") if log.exists() else ""
            if "Timestep too small" not in text:
                break
            print(f"rx: {name}: timestep too small at t_max {t_max * 1e12:g} ps", file=sys.stderr)
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "d_cosim failed" in line
                  or "stepping failed" in line
                  or "simulation(s) aborted" in line or "Timestep too small" in line]
        if done.returncode != 0 or errors:
            detail = "; ".join(line.strip()[:200] for line in errors[:3]) or f"exit code {done.returncode}"
            raise SystemExit(f"rx: ngspice run {name} failed: {detail} (see {log})")

        # every run keeps its own waveform in the run folder
        kept = self.folder / f"{tag}.raw"
        if kept.name != raw:
            (self.folder / raw).replace(kept)
        return read_raw(kept)


# ---- start-up noise ----

def vco_edge(t_clk, t_pd):
    """Clock edge that raises EN_VCO in a deck whose clock starts at t_clk and PD falls at t_pd."""
    pd_low = t_pd + 0.5e-9
    first = t_clk + 0.5e-9 + T_CLOCK * np.ceil((pd_low - t_clk - 0.5e-9) / T_CLOCK + 1e-6)
    return float(first + VCO_CLOCKS * T_CLOCK)


def noise_at(t_edge, prefix, span=NOISE_SPAN):
    """Tank noise around one EN_VCO edge: (prefix, windows) for Run.deck."""
    return prefix, [(max(0.0, t_edge - NOISE_LEAD), t_edge + span)]


def noise_end(noise):
    return noise[1][-1][1]


def check_vco_edge(data, node, noise):
    """Refuse a run whose EN_VCO rose outside its noise window."""
    t, en = data["time"], data[node]
    high = np.nonzero(en > 0.5 * en.max())[0]
    if high.size == 0 or en.max() < 0.5:
        raise InvalidRun("EN_VCO never rises")
    edge = float(t[high[0]])
    start, stop = noise[1][0]
    if not start < edge < stop - NOISE_SPAN / 2:
        raise InvalidRun(f"EN_VCO rose at {edge * 1e9:.1f} ns, outside the start-up noise "
                         f"[{start * 1e9:.1f}, {stop * 1e9:.1f}] ns")
    return edge


def check_start(data, prefix, noise, t1):
    """Both tanks settled between the end of the noise and t1."""
    t = data["time"]
    lip, lin, lqp, lqn = tanks(data, prefix)
    check_started(t, lip - lin, noise_end(noise), t1)
    check_started(t, lqp - lqn, noise_end(noise), t1)


# ---- tune search ----

def tanks(data, prefix):
    """LIP, LIN, LQP and LQN of the receiver under prefix."""
    return [data[f"v({prefix}{node})"] for node in ("lip", "lin", "lqp", "lqn")]


def step_ends(holds):
    """End of each tune step: the first at T_START, each later one held its time."""
    return [T_START + float(np.sum(holds[1:k + 1])) for k in range(len(holds))]


def step_windows(holds):
    """Counting window of each tune step: its last T_COUNT, less the edge."""
    return [(end - T_COUNT, end - 0.2e-9) for end in step_ends(holds)]


def tune_steps(run, tag, coarse, fine, holds, search=False):
    """LO frequency and sense on each held (VTC, VTF) step, at most eight.

    holds[k] is how long step k is held; the first step lasts until T_START.
    A search runs at T_SEARCH, and its counts are referred to T_MAX.
    """
    count = len(coarse)
    if not 1 <= count <= STEPS or len(fine) != count or len(holds) != count:
        raise ValueError(f"tune_steps takes 1 to {STEPS} steps of both pins and their holds")
    ends = step_ends(holds)
    padded = list(coarse) + [coarse[-1]] * (STEPS - count)
    padded_fine = list(fine) + [fine[-1]] * (STEPS - count)
    padded_ends = ends + [ends[-1] + 1e-9 * (k + 1) for k in range(STEPS - count)]
    params = {f"c{k}": value for k, value in enumerate(padded)}
    params |= {f"f{k}": value for k, value in enumerate(padded_fine)}
    params |= {f"e{k}": value for k, value in enumerate(padded_ends)}
    params |= {"t_stop": ends[-1]}
    noise = noise_at(T_ENABLE, RX_TANKS, NOISE_SPAN_ENABLED)
    data = run.simulate("tune", tag, params, "tune.raw", noise, T_SEARCH if search else T_MAX)
    check_start(data, RX_TANKS, noise, T_START - T_COUNT)
    t = data["time"]
    lip, lin, lqp, lqn = tanks(data, RX_TANKS)
    vi = lip - lin
    found = []
    for k, (t0, t1) in enumerate(step_windows(holds)):
        window = (t >= t0) & (t <= t1)
        _, amp = cycle_amplitude(t[window], vi[window])
        if amp.size < 4 or amp.mean() < 0.05:
            raise InvalidRun(f"tune search {tag}: LO_I not oscillating at step {k} "
                             f"(VTC {coarse[k]:.3f} V, VTF {fine[k]:.3f} V)")
        sense = lo_sense(t, lip, lin, lqp, lqn, t0, t1)
        check_sense(sense["sense"])
        f = frequency(t, vi, t0, t1)
        found.append(step_referred(f, t, t0, t1, T_MAX[0]) if search else f)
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


def refine_points(estimates):
    """Two steps about each estimate, within the pin's range, and their holds."""
    coarse, holds = [], []
    for n, (vtc, _) in enumerate(estimates):
        centre = min(TUNE_MAX - REFINE_SPAN, max(REFINE_SPAN, vtc))
        coarse += [centre - REFINE_SPAN, centre + REFINE_SPAN]
        holds += [T_JUMP if n else 0.0, T_FINE]
    return coarse, holds


def refine_root(x, y, target):
    """VTC where the line through two steps meets the target, and whether to trust it.

    The line is trusted only within a quarter of the span outside the steps;
    a falling line is never trusted.
    """
    slope = (y[1] - y[0]) / (x[1] - x[0])
    if not slope > 0:
        return None, False
    root = x[0] + (target - y[0]) / slope
    reach = 0.25 * (x[1] - x[0])
    return float(root), bool(x[0] - reach <= root <= x[1] + reach)


def refine(run, tag, estimates):
    """Two close steps around each estimate; the line through them gives the VTC.

    Over 0.08 V the tune curve's bend puts the line at most a few tenths of a
    MHz off. An estimate whose root falls outside its steps gets one more
    round about that root.
    """
    estimates = list(estimates)
    solved = [None] * len(estimates)
    pending = list(range(len(estimates)))
    for round_number in range(REFINE_ROUNDS):
        coarse, holds = refine_points([estimates[n] for n in pending])
        name = tag if round_number == 0 else f"{tag}{round_number + 1}"
        freqs = tune_steps(run, name, coarse, [TUNE_MID] * len(coarse), holds)
        still = []
        for k, n in enumerate(pending):
            x = np.array(coarse[2 * k:2 * k + 2])
            y = freqs[2 * k:2 * k + 2]
            root, trusted = refine_root(x, y, estimates[n][1])
            if trusted:
                solved[n] = root
                continue
            if root is None or not 0.0 <= root <= TUNE_MAX:
                raise InvalidRun(f"tune refine {name}: {estimates[n][1] / 1e6:.2f} MHz not "
                                 f"reached near VTC {x.mean():.3f} V ("
                                 + ", ".join(f"{f / 1e6:.2f}" for f in y) + " MHz)")
            estimates[n] = (root, estimates[n][1])
            still.append(n)
        pending = still
        if not pending:
            return solved
    raise InvalidRun(f"tune refine {tag}: no VTC between its steps after {REFINE_ROUNDS} rounds")


def coarse_holds(count):
    return [0.0] + [T_COARSE] * (count - 1)


def tune_for(run, targets):
    """VTC for each target LO frequency, with VTF at mid-range."""
    coarse = list(np.linspace(0.0, TUNE_MAX, COARSE_STEPS))
    freqs = tune_steps(run, "tune_coarse", coarse, [TUNE_MID] * COARSE_STEPS,
                       coarse_holds(COARSE_STEPS), search=True)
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
    noise = noise_at(vco_edge(0.0, T_PD_TYPICAL), MACRO_TANKS)
    data = run.simulate("typical", "typical", {"vtc": vtc, "vtf": TUNE_MID, "frf": F_LO + F_IF},
                        "typical.raw", noise)
    check_vco_edge(data, "v(xmacro.en_vco)", noise)
    t = data["time"]
    t0 = ready_time(data) + T_AFTER_READY
    check_start(data, MACRO_TANKS, noise, t0)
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
    noise = noise_at(vco_edge(T_CLK_WAKE, T_PD_WAKE), MACRO_TANKS)
    data = run.simulate("wake", "wake", {"vtc": vtc, "vtf": TUNE_MID, "frf": F_LO + F_IF},
                        "wake.raw", noise)
    check_vco_edge(data, "v(xmacro.en_vco)", noise)
    t = data["time"]
    t0 = ready_time(data) + T_SETTLED
    check_start(data, MACRO_TANKS, noise, t0)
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


def hold(run, tag, vtc, frf, arf=None):
    """hold.sp with the tune held from the start; its start-up checked."""
    params = {"vtc": vtc, "vtf": TUNE_MID, "frf": frf,
              "t_meas": T_MEAS, "t_stop": T_MEAS + (HOLD_PERIODS + 0.25) / F_IF}
    if arf is not None:
        params["arf"] = arf
    noise = noise_at(T_ENABLE, RX_TANKS, NOISE_SPAN_ENABLED)
    data = run.simulate("hold", tag, params, "hold.raw", noise)
    check_start(data, RX_TANKS, noise, T_MEAS)
    return data


def edges(run):
    # tune extremes, then the coarse curve at mid fine tune
    # (0, 0) first, the curve in rising order, (1.8, 1.8) last: small steps
    coarse = [0.0] + list(np.linspace(0.0, TUNE_MAX, COARSE_STEPS)) + [TUNE_MAX]
    fine = [0.0] + [TUNE_MID] * COARSE_STEPS + [TUNE_MAX]
    holds = coarse_holds(COARSE_STEPS + 1) + [T_LAST]
    freqs = tune_steps(run, "edges_search", coarse, fine, holds, search=True)
    f_min, f_max = freqs[0], freqs[-1]
    figures = {"f_min_mhz": f_min / 1e6, "f_max_mhz": f_max / 1e6}
    show(figures)
    if np.any(freqs[1:-1] < f_min) or np.any(freqs[1:-1] > f_max):
        raise InvalidRun("edges: a mid-range step lies outside the tune extremes")

    # both band edges held in one run, the low one first
    estimates = [(solve_coarse(coarse[1:-1], freqs[1:-1], target, "edges_search"), target)
                 for target in (BAND_LOW, BAND_HIGH)]
    vtc_low, vtc_high = refine(run, "edges_refine", estimates)
    t_switch = T_MEAS + (HOLD_PERIODS + 0.25) / F_IF
    t_second = t_switch + T_RESETTLE
    noise = noise_at(T_ENABLE, RX_TANKS, NOISE_SPAN_ENABLED)
    data = run.simulate("edges_hold", "edges_hold",
                        {"vtc_low": vtc_low, "vtc_high": vtc_high, "vtf": TUNE_MID,
                         "f_low": BAND_LOW + F_IF, "f_high": BAND_HIGH + F_IF,
                         "t_switch": t_switch,
                         "t_stop": t_second + (HOLD_PERIODS + 0.25) / F_IF},
                        "edges_hold.raw", noise)
    check_start(data, RX_TANKS, noise, T_MEAS)
    for name, vtc, target, t0, t1 in (("low", vtc_low, BAND_LOW, T_MEAS, t_switch),
                                      ("high", vtc_high, BAND_HIGH, t_second, data["time"][-1])):
        f_lo, sense, _, _ = lo_checks(data, t0, t1, target)
        result = baseband(data, t0, target + F_IF - f_lo, HOLD_PERIODS, target + F_IF)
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

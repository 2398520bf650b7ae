# ------------------------------------------------------------
# startup.py : QVCO start-up bench with its own decks
# ------------------------------------------------------------
"""QVCO start-up, wrong-mode recovery, gate oxide and supply pushing.

Run by signoff as a command bench. Each case is a deck written from
benches/startup.sp with the run's models and cells, its parameters, and
seeded tank noise (meas/tank_noise.py) on only while the QVCO starts.
"python -m meas.startup start" runs the four start-up cases alone.

The start-up cases enable the bias at 1 ns and the QVCO at T_EN, as the
bench always has, so that their figures compare with earlier runs. The tail
mirror's gate is then still charging, and EN's edge lifts it through XCBI and
XCBQ. The start-up time runs from EN rising (half VDD) to the later of the I
and Q envelopes entering +-1 dB of their settled amplitude for good. A tank
still outside that band when the noise ends would go on from numerical
residue, so such a run is refused.

The oxide, hold and pushing cases start from the operating point with every
enable high. Their varactor gates then begin at their bias levels, while an
EN edge would first step the tanks' common mode onto them through the MIMs,
which takes some 100 ns to settle.

The I tail's headroom is its VDS less its Vdsat twice over: at the operating
point with every enable high (pushing case) and, oscillating, from the mean
drain voltage of the centre case's settled window.
"""

import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import oxide, tank_noise
from .iq import lo_sense
from . import rx
from .rx import RUSAGE
from .raw import RawFileError, read_raw
from .signal import cycle_amplitude, frequency, rising_crossings, settle_time
from .valid import InvalidRun, check_sense, check_tanks

__all__ = ["main", "analyse_start", "noise_covers", "cycle_lags", "recovery",
           "pushing", "lock_time"]

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "startup.sp"
SCHEMATICS = ("qvco.spice", "qvco_core.spice", "mixer.spice", "coil.spice", "bias.spice")
KIT_MODELS = "build/kit/sky130.spice"
NOISE_INCLUDE = "startup_noise.inc"
TANKS = {"qvco_core": ("LIP", "LIN", "LQP", "LQN"), "mixer": ("LOP", "LON")}

# The trapezoidal rule runs an LC oscillator low by (2 pi f h)^2 / 12, which
# is 0.17 % (4 MHz at 2.44 GHz) at this 10 ps maximum step. No row here is a
# frequency, and a pushing step sees the same error on both sides. Inside a
# noise window the noise's own breakpoints set the step.
T_MAX = 10e-12

# ---- timeline ----

T_EN = 64e-9
NOISE_LEAD = 1e-9
NOISE_AFTER_EN = 30e-9
T_START_STOP = T_EN + 54e-9

T_ENABLED_NOISE = 32e-9
T_OXIDE_STOP = 84e-9
OXIDE_WINDOW = 10e-9

# The hold drive sits 2.5 % below the centre case's LO, near where the
# Q-leading mode locks. Below about 6 mA on each tank the core pulls away to
# its intended mode at ff_hot before the release; 6 mA lifts the tank peaks
# there by about 15 mV over the free-running ones.
HOLD_DRIVE = 6e-3
HOLD_OFFSET = -0.025
HOLD_MIN_DB = -3.0
T_RELEASE = 30e-9
HOLD_NOISE = 24e-9
T_HOLD_STOP = 74e-9

DVDD = 0.05
T_STEP = 100e-9
T_PUSH_STOP = 200e-9
PUSH_WINDOW = 10e-9

SETTLED_WINDOW = 20e-9
SENSE_WINDOW = 10e-9
LOCK_TOLERANCE_DEG = 10.0

TAIL_DRAIN = "v(xvco.xcore.dti)"
TAIL_VDSAT = "@m.xmrep.msky130_fd_pr__nfet_01v8[vdsat]"
LAG = "lag_deg"


@dataclass
class Case:
    name: str
    kind: str
    vtc: float = 0.9
    vtf: float = 0.9
    params: dict = field(default_factory=dict)
    noise: tuple = ()
    stop: float = T_START_STOP


def _start(name, vtc, vtf, kick=0.0):
    return Case(name, "start", vtc, vtf, {"kick": kick},
                ((T_EN - NOISE_LEAD, T_EN + NOISE_AFTER_EN),))


def _oxide(name, vtc, vtf):
    return Case(name, "oxide", vtc, vtf, {"en_dc": 1}, ((0.0, T_ENABLED_NOISE),), T_OXIDE_STOP)


CASES = (
    _start("centre", 0.9, 0.9),
    _start("low", 0.0, 0.0),
    _start("high", 1.8, 1.8),
    _start("wrong", 0.9, 0.9, kick=200e-6),
    _oxide("vtc0_vtf0", 0.0, 0.0),
    _oxide("vtc18_vtf18", 1.8, 1.8),
    _oxide("vtc0_vtf18", 0.0, 1.8),
    _oxide("vtc18_vtf0", 1.8, 0.0),
    Case("hold", "hold", 0.9, 0.9,
         {"en_dc": 1, "drive": HOLD_DRIVE, "t_release": T_RELEASE},
         ((T_RELEASE - NOISE_LEAD, T_RELEASE + HOLD_NOISE),), T_HOLD_STOP),
    Case("push", "push", 0.9, 0.9, {"en_dc": 1, "dvdd": DVDD, "t_step": T_STEP},
         ((0.0, T_ENABLED_NOISE),), T_PUSH_STOP),
)


# ---- decks ----

class Run(rx.Run):
    """One corner or sample, with the cells that signoff supplies in its netlist."""

    def __init__(self):
        super().__init__()
        self.cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(self.netlist).read_text()))
        self.cells = {name.lower() for name in self.cells}

    def deck(self, case, index, saves):
        """benches/startup.sp as this case's deck, with its parameters last."""
        lines = TEMPLATE.read_text().splitlines()
        body = [lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
        windows = list(case.noise)
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower().startswith(".inc"):
                target = words[1].strip("'\"")
                if target.endswith(KIT_MODELS):
                    continue
                if target == NOISE_INCLUDE:
                    body += tank_noise.deck_lines("", self.seed * len(CASES) + index, windows)
                    continue
                path = (TEMPLATE.parent / target).resolve()
                if path.parent == ROOT / "spice" and path.stem.lower() in self.cells:
                    continue
                line = f'.include "{path}"'
            if words and words[0].lower() == ".end":
                continue
            if words and words[0].lower() == ".endc":
                body.append(RUSAGE)
            body.append(line)
        body += [f".save {' '.join(f'v({net})' for net in saves[k:k + 8])}"
                 for k in range(0, len(saves), 8)]
        params = {"vtc": case.vtc, "vtf": case.vtf, "t_en": T_EN, "t_stop": case.stop,
                  "t_max": T_MAX} | case.params
        body += [f".param {name}={value:.9g}" for name, value in params.items()]
        body += [f".param vdd={self.vdd:.9g}", ".end"]
        path = self.folder / f"startup_{case.name}.sp"
        path.write_text("\n".join(body) + "\n")
        return path

    def simulate(self, case, index, saves=()):
        """Run one case; its raw files become startup_<case>[_op|_lag].raw."""
        deck = self.deck(case, index, list(saves))
        log = self.folder / f"startup_{case.name}.log"
        for name in ("startup.raw", "startup_op.raw", "startup_lag.raw"):
            (self.folder / name).unlink(missing_ok=True)
        done = rx.ngspice(self.folder, deck, log)
        text = log.read_text(errors="replace") if log.exists() else ""
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line
                  or "simulation(s) aborted" in line or "Undefined parameter" in line]
        if done.returncode != 0 or errors:
            detail = "; ".join(line.strip()[:200] for line in errors[:3]) or f"exit code {done.returncode}"
            raise SystemExit(f"startup: ngspice run {case.name} failed: {detail} (see {log})")
        kept = {}
        for suffix in ("", "_op", "_lag"):
            source = self.folder / f"startup{suffix}.raw"
            target = self.folder / f"startup_{case.name}{suffix}.raw"
            source.replace(target)
            kept[suffix] = target
        return kept


def _read(path):
    try:
        return read_raw(path)
    except RawFileError as error:
        raise InvalidRun(f"{Path(path).name} unreadable ({error})") from None


def _vector(data, name, where):
    for key in (name, f"v({name})"):
        if key in data:
            return np.asarray(data[key], dtype=np.float64)
    raise InvalidRun(f"{where}: no vector {name}")


def _tanks(data, where):
    return [_vector(data, node, where) for node in ("lip", "lin", "lqp", "lqn")]


# ---- measurements ----

def noise_covers(t_settled, t_noise_off, where):
    """Refuse tanks that settle only after the start-up noise has ended."""
    if not np.isfinite(t_settled) or t_settled > t_noise_off:
        raise InvalidRun(f"{where}: tanks within 1 dB at {t_settled * 1e9:.2f} ns, after "
                         f"the start-up noise ends at {t_noise_off * 1e9:.2f} ns")


def _enable_time(t, en):
    edges = rising_crossings(t, en, level=0.5 * float(np.max(en)))
    if edges.size == 0:
        raise InvalidRun("EN never rises")
    return float(edges[0])


def cycle_lags(t, vi, vq):
    """Lag of LO_Q behind LO_I each LO_I cycle, in [0, 360) deg: (t_cycle, lag)."""
    ti = rising_crossings(t, vi)
    tq = rising_crossings(t, vq)
    if ti.size < 3 or tq.size < 3:
        raise InvalidRun("fewer than 3 LO cycles")
    period = np.diff(ti)
    k = np.searchsorted(tq, ti[:-1])
    ok = k < tq.size
    lag = np.full(period.size, np.nan)
    lag[ok] = (tq[k[ok]] - ti[:-1][ok]) / period[ok] * 360.0
    return ti[:-1], lag


def lock_time(t, vi, vq, t_from):
    """Time after which LO_Q lags LO_I by 90 +- LOCK_TOLERANCE_DEG every cycle."""
    times, lag = cycle_lags(t, vi, vq)
    keep = times > t_from
    times, lag = times[keep], lag[keep]
    if times.size < 2:
        raise InvalidRun("fewer than 3 LO cycles after EN")
    bad = ~(np.abs(lag - 90.0) <= LOCK_TOLERANCE_DEG)
    if bad[-1]:
        raise InvalidRun(f"LO_Q lags LO_I by {lag[-1]:.1f} deg at the end, "
                         f"not 90 +- {LOCK_TOLERANCE_DEG:.0f}")
    last = np.nonzero(bad)[0]
    return float(times[last[-1] + 1]) if last.size else float(times[0])


def recovery(t, vi, vq, t_release):
    """Time from t_release until LO_Q lags LO_I for good, or None if it never does.

    A cycle is in the intended sense when its lag lies in (0, 180) deg.
    """
    times, lag = cycle_lags(t, vi, vq)
    keep = times > t_release
    times, lag = times[keep], lag[keep]
    if times.size < 2:
        raise InvalidRun("fewer than 3 LO cycles after the release")
    intended = (lag > 0.0) & (lag < 180.0)
    if not intended[-1]:
        return None
    wrong = np.nonzero(~intended)[0]
    first = times[wrong[-1] + 1] if wrong.size else times[0]
    return float(first - t_release)


def pushing(f_before, f_after, v_before, v_after):
    """Supply pushing in MHz/V from the LO frequency on each side of a step."""
    values = np.array([f_before, f_after, v_before, v_after], dtype=np.float64)
    if not np.all(np.isfinite(values)) or min(f_before, f_after) <= 0:
        raise InvalidRun(f"pushing: frequencies {f_before:.6g} and {f_after:.6g} Hz")
    if abs(v_after - v_before) < 1e-3:
        raise InvalidRun(f"pushing: supply step of {(v_after - v_before) * 1e3:.3f} mV")
    return (f_after - f_before) / (v_after - v_before) * 1e-6


def _settled(t, v, t0, t1, where):
    try:
        return check_tanks(t, v, t0, t1)
    except InvalidRun as error:
        raise InvalidRun(f"{where}: {error}") from None


def _settle(t, v, settled, t_end, where):
    """Last entry of a tank's envelope, up to t_end, into +-1 dB of settled."""
    t_mid, amp = cycle_amplitude(t, v)
    keep = t_mid <= t_end
    try:
        return settle_time(t_mid[keep], amp[keep], settled)
    except ValueError as error:
        raise InvalidRun(f"{where}: {error}") from None


def _sense(data, t0, t1, where, intended=+1):
    lip, lin, lqp, lqn = _tanks(data, where)
    try:
        lo = lo_sense(data["time"], lip, lin, lqp, lqn, t0, t1)
    except ValueError as error:
        raise InvalidRun(f"{where}: {error}") from None
    if intended is not None:
        try:
            check_sense(lo["sense"], intended)
        except InvalidRun as error:
            raise InvalidRun(f"{where}: {error} (LO_Q lags LO_I by {lo['lag_deg']:.1f} deg)") from None
    return lo


def analyse_start(data, t_noise_off, where, t_end=None):
    """Start-up figures of a case that starts from noise.

    The settled window is the last SETTLED_WINDOW before t_end (the run's end
    when None). Returns dict(t_start=, t_settled=, t_lock=, f=, sense=, amp=,
    amp_q=, t0=, t1=); times from EN, or from t = 0 without an EN edge.
    """
    t = np.asarray(data["time"], dtype=np.float64)
    lip, lin, lqp, lqn = _tanks(data, where)
    vi, vq = lip - lin, lqp - lqn
    en = data.get("v(en)")
    t_en = _enable_time(t, en) if en is not None and en[0] < 0.5 * np.max(en) else 0.0
    t1 = float(t[-1]) if t_end is None else t_end
    t0 = t1 - SETTLED_WINDOW
    amp_i = _settled(t, vi, t0, t1, where)
    amp_q = _settled(t, vq, t0, t1, where)
    lo = _sense(data, t1 - SENSE_WINDOW, t1, where)
    t_settled = max(_settle(t, vi, amp_i, t1, where), _settle(t, vq, amp_q, t1, where))
    noise_covers(t_settled, t_noise_off, where)
    try:
        t_lock = lock_time(t, vi, vq, t_en)
    except InvalidRun as error:
        raise InvalidRun(f"{where}: {error}") from None
    return dict(t_start=t_settled - t_en, t_settled=t_settled, t_lock=t_lock - t_en,
                f=lo["f"], sense=lo["sense"], amp=amp_i, amp_q=amp_q, t0=t0, t1=t1)


def coupling_lag(path):
    """Lag of a coupling gate behind its driving tank node, in degrees."""
    data = _read(path)
    if LAG not in data:
        raise InvalidRun(f"{path.name}: no vector {LAG}")
    lag = float(np.real(data[LAG][0]))

    # the two phases are wrapped apart, so fold the difference back
    return (lag + 180.0) % 360.0 - 180.0


# ---- cases ----

def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def start_cases(results):
    worst = max(r["t_start"] for r in results.values())
    show("t_start_ns", worst * 1e9)
    for case, r in results.items():
        show(f"t_start_{case}_ns", r["t_start"] * 1e9)
        show(f"t_lock_{case}_ns", r["t_lock"] * 1e9)
        show(f"f_{case}_mhz", r["f"] * 1e-6, 2)
        print(f"sense_{case} = {r['sense']:d}")
        show(f"amp_{case}_v", r["amp"])


def centre_figures(data, result, op_path, lag_path):
    t = np.asarray(data["time"], dtype=np.float64)
    window = (t >= result["t0"]) & (t <= result["t1"])
    idd = -float(np.mean(_vector(data, "i(vddv)", "centre")[window]))
    vds = float(np.mean(_vector(data, TAIL_DRAIN, "centre")[window]))
    op = _read(op_path)
    vds_op = float(_vector(op, TAIL_DRAIN, op_path.name)[0])
    vdsat = float(_vector(op, TAIL_VDSAT, op_path.name)[0])
    show("idd_qvco_ma", idd * 1e3)
    show("tail_vdsat_mv", vdsat * 1e3, 1)
    show("tail_vds_op_mv", vds_op * 1e3, 1)
    show("tail_headroom_op_mv", (vds_op - vdsat) * 1e3, 1)
    show("tail_vds_mv", vds * 1e3, 1)
    show("tail_headroom_mv", (vds - vdsat) * 1e3, 1)
    show("coupling_lag_deg", coupling_lag(lag_path), 1)


def oxide_case(data, case, found):
    result = analyse_start(data, case.noise[-1][1], case.name)
    t1 = result["t1"]
    stress = oxide.peaks(data, found, t1 - OXIDE_WINDOW, t1)
    volts, path, pair = max(stress)

    # the first and second half of the window: a drift shows an unsettled gate bias
    first = max(oxide.peaks(data, found, t1 - OXIDE_WINDOW, t1 - OXIDE_WINDOW / 2))
    second = max(oxide.peaks(data, found, t1 - OXIDE_WINDOW / 2, t1))
    print(f"oxide at VTC {case.vtc:g} V, VTF {case.vtf:g} V: {volts:.3f} V, {path} {pair}, "
          f"halves {first[0]:.4f} and {second[0]:.4f} V")
    show(f"oxide_{case.name}_v", volts)
    return stress


def hold_case(data, case, intended):
    t = np.asarray(data["time"], dtype=np.float64)
    lip, lin, lqp, lqn = _tanks(data, case.name)
    vi, vq = lip - lin, lqp - lqn
    noise_off = case.noise[-1][1]

    # the drive must have set up the Q-leading mode at full amplitude
    where = "hold, before the release"
    held = [_settled(t, v, T_RELEASE - SENSE_WINDOW, T_RELEASE, where) for v in (vi, vq)]
    lo = _sense(data, T_RELEASE - SENSE_WINDOW, T_RELEASE, where, intended=-1)
    low = 20 * np.log10(min(held) / intended)
    if low < HOLD_MIN_DB:
        raise InvalidRun(f"{where}: a tank held {low:.2f} dB below the intended mode's "
                         f"amplitude, not full amplitude (limit {HOLD_MIN_DB:.0f} dB)")
    show("f_hold_mhz", lo["f"] * 1e-6, 2)
    show("hold_lag_deg", lo["lag_deg"], 1)
    show("hold_amp_i_v", held[0])
    show("hold_amp_q_v", held[1])
    t_end = float(t[-1])
    amp_i = _settled(t, vi, t_end - SETTLED_WINDOW, t_end, "hold, at the end")
    _settled(t, vq, t_end - SETTLED_WINDOW, t_end, "hold, at the end")
    lo = _sense(data, t_end - SENSE_WINDOW, t_end, "hold, at the end", intended=None)
    recovered = recovery(t, vi, vq, T_RELEASE)
    print(f"sense_hold = {lo['sense']:d}")
    show("hold_end_amp_v", amp_i)
    if recovered is None:
        print("wrong_mode_recovered = 0")
        print(f"the Q-leading mode stayed to the end ({t_end * 1e9:.0f} ns), "
              f"LO_Q lagging LO_I by {lo['lag_deg']:.1f} deg")
        return
    result = analyse_start(data, noise_off, "hold")
    noise_covers(T_RELEASE + recovered, noise_off, "hold, intended sense")
    print("wrong_mode_recovered = 1")
    show("t_recover_ns", recovered * 1e9)
    show("t_recover_settled_ns", (result["t_settled"] - T_RELEASE) * 1e9)


def push_case(data, case):
    t = np.asarray(data["time"], dtype=np.float64)
    vddv = _vector(data, "vddv", case.name)
    before = analyse_start(data, case.noise[-1][1], "push, before the step", t_end=T_STEP)
    t_end = float(t[-1])
    lip, lin, _, _ = _tanks(data, case.name)
    _settled(t, lip - lin, t_end - SETTLED_WINDOW, t_end, "push, after the step")
    _sense(data, t_end - SENSE_WINDOW, t_end, "push, after the step")
    windows = ((T_STEP - PUSH_WINDOW, T_STEP), (t_end - PUSH_WINDOW, t_end))
    freqs, supplies = [], []
    for t0, t1 in windows:
        try:
            freqs.append(frequency(t, lip - lin, t0, t1))
        except ValueError as error:
            raise InvalidRun(f"push: {error}") from None
        supplies.append(float(np.mean(vddv[(t >= t0) & (t <= t1)])))
    show("f_push_before_mhz", freqs[0] * 1e-6)
    show("f_push_after_mhz", freqs[1] * 1e-6)
    show("vdd_push_step_mv", (supplies[1] - supplies[0]) * 1e3, 1)
    show("pushing_mhz_per_v", pushing(freqs[0], freqs[1], supplies[0], supplies[1]), 2)
    return before


# the drawn core's own configuration judges start-up alone
GROUPS = {"all": tuple(case.name for case in CASES),
          "start": tuple(case.name for case in CASES if case.kind == "start")}


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in GROUPS):
        raise SystemExit(f"usage: python -m meas.startup [{'|'.join(GROUPS)}]")
    group = GROUPS[argv[0] if argv else "all"]
    run = Run()
    schematics = [TEMPLATE] + [ROOT / "spice" / name for name in SCHEMATICS]
    cards = oxide.read_cards("\n".join(path.read_text() for path in schematics))
    found = oxide.devices(cards, TANKS)
    saves = oxide.nets(found)

    starts, stress, files = {}, {}, {}
    for index, case in enumerate(CASES):
        if case.name not in group:
            continue
        if case.kind == "hold":
            case.params["f_drive"] = starts["centre"]["f"] * (1 + HOLD_OFFSET)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        files[case.name] = run.simulate(case, index, saves if case.kind == "oxide" else ())
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"case {case.name}: {spent.ru_utime - used.ru_utime:.1f} CPU-s, "
              f"{case.stop * 1e9:.0f} ns")
        data = _read(files[case.name][""])
        if case.kind == "start":
            starts[case.name] = analyse_start(data, case.noise[-1][1], case.name)
            if case.name == "centre":
                centre = data
        elif case.kind == "oxide":
            stress[case.name] = oxide_case(data, case, found)
        elif case.kind == "hold":
            hold_case(data, case, starts["centre"]["amp"])
        else:
            push_case(data, case)

    start_cases(starts)
    if "push" in files:
        centre_figures(centre, starts["centre"], files["push"]["_op"], files["push"]["_lag"])
    if stress:
        volts, setting, path, pair = oxide.worst(stress)
        print(f"worst oxide stress: {volts:.3f} V at {setting}, {path} {pair}")
        show("oxide_peak_v", volts)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InvalidRun as error:
        sys.exit(f"startup: invalid run: {error}")

# ------------------------------------------------------------
# model.py : receiver model fitted from block sweeps
# ------------------------------------------------------------
"""Model bench: block sweeps, fit, OpenVAF build and gain against the transistors.

At its corner the bench tunes the transistor receiver's LO to 2.44 GHz and
takes its conversion gain at -50 dBm (benches/hold.sp), sweeps the LNA,
the pre-amp and both mixers on their own, each loaded by its next stage and
the mixers driven by the measured tank swing (benches/model_*.sp), fits
each block's linear and cubic terms, builds model/rx_model.va with OpenVAF
and simulates the model's gain and a short two-tone test (model_rx.sp).
"""

import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import rx
from meas.iq import wrap_deg
from meas.signal import fit_sine
from meas.valid import InvalidRun

ROOT = rx.ROOT
VA_SOURCE = ROOT / "model" / "rx_model.va"
R_PORT = 50.0

F_LO = rx.F_LO
F_IF = rx.F_IF
F_RF = F_LO + F_IF

# the tone at each band edge, for the RF stages' band-pass
F_RF_LOW = rx.BAND_LOW + F_IF
F_RF_HIGH = rx.BAND_HIGH + F_IF

# block sweeps: eight steps of EMF peak amplitude, 3 dB apart, chosen so that
# the top step compresses each block by about 1 dB at tt
STEP_DB = 3.0
LNA_TOP = 0.28
PREAMP_TOP = 0.30
MIXER_TOP = 0.60
MIXER_IF = 20e6
POLE_IF = 200e6

# RF steps settle behind the LNA's DC block (tau under 40 ns at its gate)
T_START = 40e-9
T_STEP_LNA = 60e-9
T_STEP_PREAMP = 30e-9
T_STEP_MIXER = 2 / MIXER_IF + 20e-9
T_POLE = 10 / POLE_IF + 60e-9
T_WINDOW_RF = 8e-9

# the cubic describes a block only up to moderate compression
FIT_SPAN_DB = 1.5
FIT_POINTS = 4
SETTLED_DB = 0.05

# model runs
T_MODEL_SETTLE = 300e-9
P_GAIN_DBM = -50.0
P_TWO_TONE_DBM = -40.0
F_TONE2 = F_LO + 11e6


# ---- fitting ----

def fit_cubic(amp_in, amp_out, name, compressive=True):
    """Linear and cubic terms from a single-tone amplitude sweep.

    For y = a1 x + a3 x^3 and x = A cos(wt), the tone at the output is
    a1 A + 3/4 a3 A^3, so the gain y/A is a line in A^2. Only the steps
    within FIT_SPAN_DB of the smallest one are fitted. Refuses too few
    points, an amplitude that does not rise at input and output, and a cubic
    term of the wrong sign for a compressive stage.
    """
    amp_in = np.asarray(amp_in, dtype=float)
    amp_out = np.asarray(amp_out, dtype=float)
    if amp_in.shape != amp_out.shape or amp_in.size < FIT_POINTS:
        raise InvalidRun(f"{name}: {amp_in.size} sweep points, at least {FIT_POINTS} needed")
    if not np.all(np.isfinite(amp_in)) or not np.all(np.isfinite(amp_out)):
        raise InvalidRun(f"{name}: a sweep amplitude is not a number")
    if np.any(amp_in <= 0) or np.any(np.diff(amp_in) <= 0):
        raise InvalidRun(f"{name}: input amplitude does not rise step by step")
    if np.any(amp_out <= 0) or np.any(np.diff(amp_out) <= 0):
        raise InvalidRun(f"{name}: output amplitude does not rise step by step: "
                         + ", ".join(f"{a:.4g}" for a in amp_out))
    gain = amp_out / amp_in
    drop_db = 20 * np.log10(gain[0] / gain)
    used = np.abs(drop_db) <= FIT_SPAN_DB
    if not np.all(used[:FIT_POINTS]) or used.sum() < FIT_POINTS:
        raise InvalidRun(f"{name}: fewer than {FIT_POINTS} steps within {FIT_SPAN_DB} dB "
                         "of the small-signal gain")
    slope, a1 = np.polyfit(amp_in[used] ** 2, gain[used], 1)
    a3 = slope * 4 / 3
    if compressive and a3 >= 0:
        raise InvalidRun(f"{name}: cubic term {a3:.4g} is not negative for a compressive stage")
    return {"a1": float(a1), "a3": float(a3), "points": int(used.sum()),
            "drop_db": float(drop_db[used][-1])}


def fit_band(freqs, gains, name):
    """Centre frequency and Q of a second-order band-pass through three gains.

    For H = A / (1 + j Q (f/f0 - f0/f)), |H|^-2 = a + b f^2 + c / f^2, so
    three gains give a, b and c, and then f0^4 = c / b, Q^2 / A^2 = sqrt(b c)
    and 1 / A^2 = a + 2 sqrt(b c). Frequencies are scaled by the middle one.
    Refuses a response with no peak.
    """
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if freqs.shape != (3,) or gains.shape != (3,):
        raise InvalidRun(f"{name}: a band-pass needs three gains, got {gains.size}")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0) or np.any(np.diff(freqs) <= 0):
        raise InvalidRun(f"{name}: band gains or frequencies unusable: "
                         + ", ".join(f"{g:.4g}" for g in gains))
    scale = freqs[1]
    x = freqs / scale
    a, b, c = np.linalg.solve(np.column_stack([np.ones(3), x ** 2, x ** -2]), gains ** -2.0)
    if not (b > 0 and c > 0) or a + 2 * math.sqrt(b * c) <= 0:
        raise InvalidRun(f"{name}: gains " + ", ".join(f"{g:.4g}" for g in gains)
                         + " have no band-pass peak")
    peak = 1 / math.sqrt(a + 2 * math.sqrt(b * c))
    return {"f0": float(scale * (c / b) ** 0.25), "q": float((b * c) ** 0.25 * peak),
            "peak": float(peak)}


def band_phase_deg(band, f):
    """Phase of the band-pass at f."""
    return -math.degrees(math.atan(band["q"] * (f / band["f0"] - band["f0"] / f)))


def model_terms(fit, phase_deg):
    """Signed a1 and a3 with the phase folded into (-180, 0] deg."""
    phase = wrap_deg(phase_deg)
    sign = 1.0
    if phase > 0:
        phase -= 180.0
        sign = -1.0
    return sign * fit["a1"], sign * fit["a3"], phase


def pole_from_ratio(ratio, f_low, f_high):
    """Single-pole frequency from |H(f_high)| / |H(f_low)|."""
    if not 0 < ratio < 1 or f_high * ratio <= f_low:
        raise InvalidRun(f"baseband pole: gain ratio {ratio:.4g} between {f_high / 1e6:g} and "
                         f"{f_low / 1e6:g} MHz is not that of one pole")
    return math.sqrt(((f_high * ratio) ** 2 - f_low ** 2) / (1 - ratio ** 2))


def dbm(amp):
    """Power of a tone of peak amplitude amp into the 50 ohm port."""
    return 10 * math.log10(amp ** 2 / (2 * R_PORT) / 1e-3)


def emf_for(p_dbm):
    """EMF peak of the 50 ohm source that delivers p_dbm into a matched port."""
    return 2 * math.sqrt(2 * R_PORT * 1e-3 * 10 ** (p_dbm / 10))


def two_tone(t, v, f1, f2, t0, t1):
    """Fundamental and the larger third-order product of two baseband tones."""
    fund = min(fit_sine(t, v, f, t0, t1)[0] for f in (f1, f2))
    im3 = max(fit_sine(t, v, f, t0, t1)[0] for f in (2 * f1 - f2, 2 * f2 - f1))
    return fund, im3


def iip3_dbm(p_in_dbm, fund, im3):
    """Input intercept from one two-tone level: Pin + (Pfund - Pim3) / 2."""
    if not fund > 0 or not im3 > 0:
        raise InvalidRun("two-tone: a tone or product has no amplitude")
    return p_in_dbm + 10 * math.log10(fund / im3)


# ---- sweeps ----

def levels(top):
    return [top * 10 ** (-STEP_DB * (7 - k) / 20) for k in range(8)]


def step_windows(t_start, t_step, length):
    return [(t_start + (k + 1) * t_step - length, t_start + (k + 1) * t_step - 0.5e-9)
            for k in range(8)]


def settled(t, v, f, t0, t1, name):
    """Tone amplitude and phase over [t0, t1], refused if the halves differ."""
    middle = (t0 + t1) / 2
    amp, phase, _ = fit_sine(t, v, f, t0, t1)
    first = fit_sine(t, v, f, t0, middle)[0]
    second = fit_sine(t, v, f, middle, t1)[0]
    drift = 20 * np.log10(second / first)
    if abs(drift) > SETTLED_DB:
        raise InvalidRun(f"{name}: tone not settled in [{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns "
                         f"({drift:+.3f} dB between halves)")
    return amp, phase


def rf_sweep(run, lo, bench, top, t_step, node_in, node_out):
    """Cubic fit at F_RF, and the band-pass through the small-signal gains at the band edges."""
    steps = levels(top)
    params = {f"a{k}": a for k, a in enumerate(steps)}
    params |= {"t_start": T_START, "t_step": t_step, "frf": F_RF, "frf_low": F_RF_LOW,
               "frf_high": F_RF_HIGH, "a_band": steps[0]} | lo
    data = run.simulate(bench, bench, params, f"{bench}.raw")
    t = data["time"]
    vin, vout = node_in(data), node_out(data)
    amp_in, amp_out, phases = [], [], []
    for k, (t0, t1) in enumerate(step_windows(T_START, t_step, T_WINDOW_RF)):
        a_in, p_in = settled(t, vin, F_RF, t0, t1, f"{bench} step {k} input")
        a_out, p_out = settled(t, vout, F_RF, t0, t1, f"{bench} step {k} output")
        amp_in.append(a_in)
        amp_out.append(a_out)
        phases.append(p_out - p_in)
    fit = fit_cubic(amp_in, amp_out, bench)

    # band edges, one step each after the sweep
    gains = {F_RF: amp_out[0] / amp_in[0]}
    for k, f in ((8, F_RF_LOW), (9, F_RF_HIGH)):
        t1 = T_START + (k + 1) * t_step - 0.5e-9
        t0 = t1 - T_WINDOW_RF + 0.5e-9
        a_in, _ = settled(t, vin, f, t0, t1, f"{bench} {f / 1e9:.4f} GHz input")
        a_out, _ = settled(t, vout, f, t0, t1, f"{bench} {f / 1e9:.4f} GHz output")
        gains[f] = a_out / a_in
    band = fit_band(sorted(gains), [gains[f] for f in sorted(gains)], bench)
    band |= {"gain_low": gains[F_RF_LOW] / gains[F_RF], "gain_high": gains[F_RF_HIGH] / gains[F_RF]}
    return fit, float(wrap_deg(phases[0])), band


def mixer_sweep(run, lo):
    f_rf = F_LO + MIXER_IF
    tops = levels(MIXER_TOP)
    params = {f"a{k}": a for k, a in enumerate(tops)}
    params |= {"t_start": T_START, "t_step": T_STEP_MIXER, "frf": f_rf,
               "frf_pole": F_LO + POLE_IF, "a_pole": tops[0], "t_pole": T_POLE} | lo
    data = run.simulate("model_mixer", "model_mixer", params, "model_mixer.raw")
    t = data["time"]
    vrf = data["v(rfp)"] - data["v(rfn)"]
    outputs = {"mxi": (data["v(ip)"] - data["v(in)"], 0.0),
               "mxq": (data["v(qp)"] - data["v(qn)"], -90.0)}
    end = T_START + 8 * T_STEP_MIXER
    fits = {}
    for name, (vbb, lo_phase) in outputs.items():
        amp_in, amp_out, phases = [], [], []
        for k in range(8):
            t1 = T_START + (k + 1) * T_STEP_MIXER - 0.5e-9
            t0 = t1 - 2 / MIXER_IF
            a_in, p_in = settled(t, vrf, f_rf, t0, t1, f"{name} step {k} input")
            a_out, p_out = settled(t, vbb, MIXER_IF, t0, t1, f"{name} step {k} output")
            amp_in.append(a_in)
            amp_out.append(a_out)
            phases.append(p_in - p_out - lo_phase)
        fit = fit_cubic(amp_in, amp_out, name)

        # one pole between the sweep's IF and POLE_IF, at the smallest level
        t1 = end + T_POLE - 0.5e-9
        t0 = t1 - 10 / POLE_IF
        a_in, _ = settled(t, vrf, F_LO + POLE_IF, t0, t1, f"{name} pole input")
        a_out, _ = settled(t, vbb, POLE_IF, t0, t1, f"{name} pole output")
        f_pole = pole_from_ratio((a_out / a_in) / (amp_out[0] / amp_in[0]), MIXER_IF, POLE_IF)
        scale = math.sqrt(1 + (MIXER_IF / f_pole) ** 2)
        fit |= {"a1": fit["a1"] * scale, "a3": fit["a3"] * scale, "f_pole": f_pole}
        fits[name] = (fit, float(wrap_deg(phases[0])))
    return fits


# ---- transistor reference ----

def transistor_gain(run):
    """Receiver gain at -50 dBm with the LO tuned to 2.44 GHz, and its LO swing."""
    vtc = rx.tune_for(run, [F_LO])[0]
    data = rx.hold(run, "reference", vtc, F_RF, emf_for(P_GAIN_DBM))
    t = data["time"]
    f_lo, sense, amp_i, amp_q = rx.lo_checks(data, rx.T_MEAS, t[-1], F_LO)
    result = rx.baseband(data, rx.T_MEAS, F_RF - f_lo, rx.HOLD_PERIODS, F_RF)
    window = t >= rx.T_MEAS
    lo_cm = float(np.mean(np.concatenate([data[f"v(xrx.{n})"][window]
                                          for n in ("lip", "lin", "lqp", "lqn")])))
    lo = {"lo_amp": (amp_i + amp_q) / 4, "lo_cm": lo_cm, "f_lo": F_LO}
    return result, lo, f_lo, sense["lag_deg"], vtc


# ---- model ----

def build_model(run):
    """OpenVAF build of the model in the run folder."""
    if shutil.which("openvaf") is None:
        raise SystemExit("model: openvaf not found")
    target = Path(run.folder).resolve() / "rx_model.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(target), str(VA_SOURCE)],
                          cwd=run.folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run.folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise SystemExit(f"model: OpenVAF failed on {VA_SOURCE.name} (see openvaf.log)")


def model_params(terms):
    return {name: value for name, value in terms.items()}


def model_gain(run, terms):
    params = terms | {"arf": emf_for(P_GAIN_DBM), "frf": F_RF, "arf2": 0.0,
                      "t_stop": T_MODEL_SETTLE + 2 / F_IF}
    data = run.simulate("model_rx", "model_gain", params, "model_rx.raw")
    return rx.baseband(data, T_MODEL_SETTLE, F_IF, 2, F_RF)


def model_two_tone(run, terms, p_dbm, tag):
    """IIP3 from tones at LO + 10 and LO + 11 MHz, each at p_dbm."""
    emf = emf_for(p_dbm)
    window = 1e-6
    params = terms | {"arf": emf, "frf": F_RF, "arf2": emf, "frf2": F_TONE2,
                      "t_stop": T_MODEL_SETTLE + window}
    data = run.simulate("model_rx", tag, params, "model_rx.raw")
    t = data["time"]
    t0, t1 = T_MODEL_SETTLE, T_MODEL_SETTLE + window
    amp_rf = fit_sine(t, data["v(rfin)"], F_RF, t0, t1)[0]
    p_in = dbm(amp_rf)
    results = []
    for p, n in (("ip", "in"), ("qp", "qn")):
        fund, im3 = two_tone(t, data[f"v({p})"] - data[f"v({n})"], F_IF, F_TONE2 - F_LO, t0, t1)
        results.append((iip3_dbm(p_in, fund, im3), fund, im3))
    worst = min(results)
    return {"p_in_dbm": p_in, "iip3_dbm": worst[0], "fund": worst[1], "im3": worst[2]}


def fitted_terms(run, lo, lo_lag):
    """Every block's fit; returns the model's parameters and the figures to print."""
    figures = {}
    terms = {"f_lo": F_LO, "lo_lag": lo_lag, "f_ref": F_RF, "r_in": R_PORT}

    # independent runs, side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        sweeps = [pool.submit(rf_sweep, run, lo, "model_lna", LNA_TOP, T_STEP_LNA,
                              lambda d: d["v(rfin)"], lambda d: d["v(lnaout)"]),
                  pool.submit(rf_sweep, run, lo, "model_preamp", PREAMP_TOP, T_STEP_PREAMP,
                              lambda d: d["v(lnaout)"], lambda d: d["v(rfp)"] - d["v(rfn)"]),
                  pool.submit(mixer_sweep, run, lo)]
        (lna, lna_phase, lna_band), (pre, pre_phase, pre_band), mixers = \
            [sweep.result() for sweep in sweeps]

    # each RF stage's band-pass, and the rest of its phase at F_RF in the all-pass
    for name, band, phase in (("lna", lna_band, lna_phase), ("pre", pre_band, pre_phase)):
        terms |= {f"{name}_f0": band["f0"], f"{name}_q": band["q"]}
        figures |= {f"{name}_f0_mhz": band["f0"] / 1e6, f"{name}_q": band["q"],
                    f"{name}_band_low_db": 20 * math.log10(band["gain_low"]),
                    f"{name}_band_high_db": 20 * math.log10(band["gain_high"])}
    stage_phases = {"lna": lna_phase - band_phase_deg(lna_band, F_RF),
                    "pre": pre_phase - band_phase_deg(pre_band, F_RF)}

    for name, (fit, phase) in (("lna", (lna, lna_phase)), ("pre", (pre, pre_phase)),
                               ("mxi", mixers["mxi"]), ("mxq", mixers["mxq"])):
        a1, a3, folded = model_terms(fit, stage_phases.get(name, phase))
        terms |= {f"{name}_a1": a1, f"{name}_a3": a3, f"{name}_phase": folded}
        figures |= {f"{name}_a1": fit["a1"], f"{name}_a3": fit["a3"], f"{name}_phase_deg": phase,
                    f"{name}_fit_points": fit["points"], f"{name}_fit_drop_db": fit["drop_db"]}
    f_pole = (mixers["mxi"][0]["f_pole"] + mixers["mxq"][0]["f_pole"]) / 2
    terms |= {"f_pole": f_pole, "v_cm": 0.0}
    figures |= {"f_pole_mhz": f_pole / 1e6,
                "f_pole_i_mhz": mixers["mxi"][0]["f_pole"] / 1e6,
                "f_pole_q_mhz": mixers["mxq"][0]["f_pole"] / 1e6}
    return terms, figures


def bench(run):
    reference, lo, f_lo, lo_lag, vtc = transistor_gain(run)
    rx.show({"transistor_gain_db": reference["gain_db"], "transistor_f_lo_mhz": f_lo / 1e6,
             "transistor_phase_deg": reference["phase_err_deg"], "vtc_v": vtc,
             "lo_amp_v": lo["lo_amp"], "lo_cm_v": lo["lo_cm"], "lo_lag_deg": lo_lag})

    terms, figures = fitted_terms(run, lo, lo_lag)
    rx.show(figures)
    (run.folder / "model_terms.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in terms.items()))

    build_model(run)
    gain = model_gain(run, terms)
    tones = model_two_tone(run, terms, P_TWO_TONE_DBM, "model_two_tone")
    rx.show({"model_gain_db": gain["gain_db"], "model_phase_deg": gain["phase_err_deg"],
             "gain_error_db": abs(gain["gain_db"] - reference["gain_db"]),
             "iip3_dbm": tones["iip3_dbm"], "two_tone_p_in_dbm": tones["p_in_dbm"]})


# ---- across the band, outside CI ----

BAND_TARGETS = (("low", rx.BAND_LOW), ("mid", F_LO), ("high", rx.BAND_HIGH))


def band(run):
    """Transistor and model gain with the LO at both band edges and at 2.44 GHz."""
    vtcs = rx.tune_for(run, [target for _, target in BAND_TARGETS])
    figures, reference = {}, None
    for (name, target), vtc in zip(BAND_TARGETS, vtcs):
        data = rx.hold(run, f"reference_{name}", vtc, target + F_IF, emf_for(P_GAIN_DBM))
        t = data["time"]
        f_lo, sense, amp_i, amp_q = rx.lo_checks(data, rx.T_MEAS, t[-1], target)
        result = rx.baseband(data, rx.T_MEAS, target + F_IF - f_lo, rx.HOLD_PERIODS, target + F_IF)
        figures |= {f"transistor_{name}_db": result["gain_db"], f"lo_{name}_mhz": f_lo / 1e6,
                    f"vtc_{name}_v": vtc}
        if name == "mid":
            window = t >= rx.T_MEAS
            lo_cm = float(np.mean(np.concatenate([data[f"v(xrx.{n})"][window]
                                                  for n in ("lip", "lin", "lqp", "lqn")])))
            reference = ({"lo_amp": (amp_i + amp_q) / 4, "lo_cm": lo_cm, "f_lo": F_LO},
                         sense["lag_deg"])

    terms, fits = fitted_terms(run, *reference)
    figures |= {key: fits[key] for key in fits if key.startswith(("lna_", "pre_"))}
    build_model(run)
    for name, target in BAND_TARGETS:
        params = terms | {"f_lo": target, "arf": emf_for(P_GAIN_DBM), "frf": target + F_IF,
                          "arf2": 0.0, "t_stop": T_MODEL_SETTLE + 2 / F_IF}
        data = run.simulate("model_rx", f"model_{name}", params, "model_rx.raw")
        gain = rx.baseband(data, T_MODEL_SETTLE, F_IF, 2, target + F_IF)["gain_db"]
        figures |= {f"model_{name}_db": gain,
                    f"error_{name}_db": gain - figures[f"transistor_{name}_db"]}
    figures["band_error_db"] = max(abs(figures[f"error_{name}_db"]) for name, _ in BAND_TARGETS)
    rx.show(figures)


BAND_KEYS = ("transistor_low_db", "transistor_mid_db", "transistor_high_db", "model_low_db",
             "model_mid_db", "model_high_db", "lna_f0_mhz", "lna_q", "pre_f0_mhz", "pre_q")


def record_band(folder, record):
    """doc/model-band.md from the band runs under folder, a missed aim included."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/band/*/command.log"))
    if not logs:
        raise SystemExit(f"model: no band runs under {folder}/spec/band")
    rows = {}
    for log in logs:
        figures = read_band(log)
        missing = [key for key in BAND_KEYS if key not in figures]
        if missing:
            raise SystemExit(f"model: {log} lacks {', '.join(missing)}")
        rows[log.parent.name] = figures
    stamp = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True,
                           text=True).stdout.strip()
    worst = max(abs(row[f"model_{name}_db"] - row[f"transistor_{name}_db"])
                for row in rows.values() for name, _ in BAND_TARGETS)
    flat = max(abs(row["model_mid_db"] - row[f"transistor_{name}_db"])
               for row in rows.values() for name in ("low", "high"))
    lines = [
        "# Model gain across the band",
        "",
        "Generated by `make model-band` (meas/model.py); do not edit.",
        "",
        f"Run: `make model-band` on {source_state()}, {stamp}, at "
        f"{', '.join(rows)} (`signoff sim benches/model_band.toml band`).",
        "",
        "## 1. Test",
        "",
        "At each corner the transistor receiver, with the QVCO core extracted, is tuned to an LO "
        "of 2.400, 2.44 and 2.4835 GHz in turn and its conversion gain is taken for a -50 dBm "
        "tone at LO + 10 MHz, as in the model bench's reference run. The model is fitted from "
        "the same corner's block sweeps, each RF stage a cubic into a band-pass whose centre and "
        "Q come from small-signal steps at 2.410, 2.450 and 2.4935 GHz, and it is driven at "
        "the same three LO frequencies. The aim is 1 dB at every point.",
        "",
        "## 2. Results",
        "",
        "The table gives the gain in dB, transistors against model, and the fitted tanks.",
        "",
        "| Corner | 2.400 GHz | 2.44 GHz | 2.4835 GHz | LNA f0 (MHz), Q | Pre-amp f0 (MHz), Q |",
        "|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        cells = [f"{row[f'transistor_{name}_db']:.2f} / {row[f'model_{name}_db']:.2f}"
                 for name, _ in BAND_TARGETS]
        lines.append(f"| {corner} | " + " | ".join(cells)
                     + f" | {row['lna_f0_mhz']:.0f}, {row['lna_q']:.2f}"
                     + f" | {row['pre_f0_mhz']:.0f}, {row['pre_q']:.2f} |")
    lines += [
        "",
        f"The largest difference between model and transistors is {worst:.2f} dB, "
        + ("within" if worst <= 1.0 else "outside") + " the 1 dB aim. A model flat across the "
        f"band, at its 2.44 GHz gain, would be up to {flat:.2f} dB off at a band edge.",
        "",
    ]
    Path(record).write_text("\n".join(lines))
    print("\n".join(lines))


def read_band(path):
    """The figures that a band run printed; other lines of its log are skipped."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"model: cannot read {line!r} in {path}") from None
    return figures


# ---- records outside CI ----

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """The "name = value" lines of a bench log; refuses a line it cannot read."""
    if not path.exists():
        raise SystemExit(f"model: no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise SystemExit(f"model: cannot read line {line!r} of {path}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def table(folder):
    """Model against transistor gain at every corner run under folder."""
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise SystemExit(f"model: no corner runs under {folder}")
    print(f"{'corner':<14}{'transistor dB':>15}{'model dB':>10}{'error dB':>10}{'IIP3 dBm':>10}")
    for log in logs:
        fig = read_figures(log)
        missing = {"transistor_gain_db", "model_gain_db", "gain_error_db", "iip3_dbm"} - fig.keys()
        if missing:
            raise SystemExit(f"model: {log} lacks {', '.join(sorted(missing))}")
        print(f"{log.parent.name:<14}{fig['transistor_gain_db']:>15.2f}{fig['model_gain_db']:>10.2f}"
              f"{fig['gain_error_db']:>10.3f}{fig['iip3_dbm']:>10.2f}")


class Folder:
    """A run folder outside signoff, for the model decks alone."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd

    deck = rx.Run.deck
    simulate = rx.Run.simulate


IIP3_LEVELS = [-65.0 + 2.5 * k for k in range(10)]
SLOPE_TOLERANCE = 0.1


def iip3_sweep(fitted, out):
    """Two-tone sweep of the model fitted in a model bench's run folder."""
    fitted, out = Path(fitted).resolve(), Path(out).resolve()
    terms = read_figures(fitted / "model_terms.txt")
    out.mkdir(parents=True, exist_ok=True)
    # the start-up file of the signoff run that fitted the model
    for init in (fitted / ".spiceinit", fitted.parents[2] / "spice" / ".spiceinit"):
        if init.exists():
            shutil.copy(init, out / ".spiceinit")
            break
    run = Folder(out, str(fitted / "header.spice"), str(fitted / "cells.spice"), 1.8)
    build_model(run)
    rows = [model_two_tone(run, terms, level, f"two_tone_{k}") for k, level in enumerate(IIP3_LEVELS)]
    p_in = np.array([row["p_in_dbm"] for row in rows])
    fund = 20 * np.log10([row["fund"] for row in rows])
    im3 = 20 * np.log10([row["im3"] for row in rows])
    slope_fund = float(np.polyfit(p_in, fund, 1)[0])
    slope_im3 = float(np.polyfit(p_in, im3, 1)[0])
    return rows, slope_fund, slope_im3


def source_state():
    """Commit of the working tree, marked when it has uncommitted changes."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--", "spice",
                                                       "benches", "meas", "model") else "")


def record_iip3(fitted, out, record):
    """Run the sweep and write its record, a failed slope check included."""
    rows, slope_fund, slope_im3 = iip3_sweep(fitted, out)
    fits = read_figures(Path(fitted) / "command.log")
    passed = abs(slope_im3 - 3) <= SLOPE_TOLERANCE and abs(slope_fund - 1) <= SLOPE_TOLERANCE / 3
    stamp = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True,
                           text=True).stdout.strip()
    lines = [
        "# Two-tone intercept of the receiver model",
        "",
        "Generated by `make iip3` (meas/model.py); do not edit.",
        "",
        f"Run: `make iip3` on {source_state()}, {stamp}. The model was fitted by the model bench "
        f"at tt (`signoff sim signoff/rx.toml model --corner tt`), whose transistor gain was "
        f"{fits['transistor_gain_db']:.2f} dB against the model's {fits['model_gain_db']:.2f} dB.",
        "",
        "## 1. Test",
        "",
        "Two tones of equal power, at LO + 10 MHz and LO + 11 MHz with the LO at 2.44 GHz, drive "
        "the model's 50 ohm port. The fundamental and the larger third-order product (9 or 12 MHz) "
        "are read on the I and Q outputs over 1 us, and the worse output is kept. Every figure here "
        "is the model's.",
        "",
        "## 2. Results",
        "",
        "The table lists each input level, power per tone at the port.",
        "",
        "| Pin (dBm) | Fundamental (dBV) | IM3 (dBV) | IIP3 (dBm) |",
        "|---:|---:|---:|---:|",
    ]
    for row in rows:
        lines.append(f"| {row['p_in_dbm']:.2f} | {20 * math.log10(row['fund']):.2f} | "
                     f"{20 * math.log10(row['im3']):.2f} | {row['iip3_dbm']:.2f} |")
    lines += [
        "",
        f"The fundamental rises {slope_fund:.3f} dB and the product {slope_im3:.3f} dB for each dB "
        f"of input over {rows[-1]['p_in_dbm'] - rows[0]['p_in_dbm']:.1f} dB. The check asks for "
        f"3 +- {SLOPE_TOLERANCE} and 1 +- {SLOPE_TOLERANCE / 3:.3f}; it "
        + ("passed." if passed else "failed, so the intercept below is not a cubic's."),
        "",
        f"IIP3 at the lowest level: {rows[0]['iip3_dbm']:.2f} dBm; at the highest: "
        f"{rows[-1]['iip3_dbm']:.2f} dBm.",
        "",
    ]
    Path(record).write_text("\n".join(lines))
    print("\n".join(lines))
    if not passed:
        raise SystemExit(f"model: IM3 slope {slope_im3:.3f} or fundamental slope "
                         f"{slope_fund:.3f} is not that of a cubic")


def main():
    if len(sys.argv) == 1:
        try:
            bench(rx.Run())
        except (InvalidRun, ValueError) as error:
            raise SystemExit(f"model: run not valid: {error}") from None
    elif sys.argv[1:2] == ["table"] and len(sys.argv) == 3:
        table(sys.argv[2])
    elif sys.argv[1:2] == ["iip3"] and len(sys.argv) == 5:
        record_iip3(*sys.argv[2:5])
    elif sys.argv[1:] == ["band"]:
        try:
            band(rx.Run())
        except (InvalidRun, ValueError) as error:
            raise SystemExit(f"model band: run not valid: {error}") from None
    elif sys.argv[1:2] == ["band-record"] and len(sys.argv) == 4:
        record_band(*sys.argv[2:4])
    else:
        raise SystemExit("usage: python -m meas.model [table FOLDER | iip3 FITTED_RUN OUT RECORD"
                         " | band | band-record RUN RECORD]")


if __name__ == "__main__":
    main()

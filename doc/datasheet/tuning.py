# ------------------------------------------------------------
# tuning.py : tuning curves, supply pushing and mode recovery
# ------------------------------------------------------------
import re
from pathlib import Path

from doc.datasheet import DatasheetError
from doc.datasheet.crossings import record_date, record_folders, same_core
from doc.datasheet.markdown import SECTIONS, table
from doc.datasheet.plots import plot_tuning
from doc.datasheet.run import bench_figures
from meas.raw import read_raw
from meas.rx import T_MAX
from meas.signal import frequency, step_referred

# tune steps are counted over their last 6 ns and referred to the receiver
# runs' step, as in meas.rx
T_COUNT  = 6e-9
T_EDGE   = 0.2e-9
RUN_STEP = T_MAX[0]

# the edges bench's figures agree with a recount to this
TUNE_AGREE_MHZ = 0.1


def deck_params(path):
    """Numeric .param values of a deck, the last assignment of each winning."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line[6:]):
            try:
                params[name.lower()] = float(value)
            except ValueError:
                continue
    return params


def edges_tuning(folder):
    """(VTC, VTF, MHz) of each step of the edges bench's tune search."""
    folder = Path(folder)
    params = deck_params(folder / "edges_search.sp")
    data = read_raw(folder / "edges_search.raw")
    t = data["time"]
    vi = data["v(xrx.lip)"] - data["v(xrx.lin)"]
    steps = []
    # steps past the last one are padded beyond the run's end
    ends = [params[f"e{k}"] for k in range(8) if params[f"e{k}"] <= params["t_stop"] * (1 + 1e-9)]
    for k, end in enumerate(ends):
        t0, t1 = end - T_COUNT, end - T_EDGE
        f = step_referred(frequency(t, vi, t0, t1), t, t0, t1, RUN_STEP)
        steps.append((params[f"c{k}"], params[f"f{k}"], f / 1e6))

    # the first and last steps are the bench's own f_min and f_max
    printed = bench_figures(folder)
    for (_, _, f), key in ((steps[0], "f_min_mhz"), (steps[-1], "f_max_mhz")):
        if abs(f - printed[key]) > TUNE_AGREE_MHZ:
            raise DatasheetError(f"{folder}: recount gives {f:.2f} MHz, the bench printed "
                                 f"{key} = {printed[key]:.2f}")
    return steps


def qvco_tune_curves(records, reference, corners=()):
    """{corner: [(VTC, VTF, MHz)]} of benches/crossings.toml's qvco_tune on the run's core."""
    curves, other = {}, []
    for corner, folder in record_folders(records, "qvco_tune", corners).items():
        if not same_core(folder, reference):
            other.append(corner)
            continue
        steps = []
        for key, value in bench_figures(folder).items():
            match = re.fullmatch(r"f_vtc(\d\d)_vtf(\d\d)_mhz", key)
            if match:
                steps.append((int(match.group(1)) / 10, int(match.group(2)) / 10, value))
        curves[corner] = steps
    return curves, other


def pushing(sheet):
    """Supply pushing and wrong-mode recovery from the start-up bench at each corner."""
    lines = []
    for corner in sheet.corners:
        found = sheet.figures("startup", corner)
        for key in ("pushing_mhz_per_v", "wrong_mode_recovered"):
            if key not in found:
                raise DatasheetError(f"the startup bench printed no {key} at {corner}")
        if found["wrong_mode_recovered"] == 1:
            if "t_recover_ns" not in found:
                raise DatasheetError(f"the startup bench printed no t_recover_ns at {corner}")
            recovered, time = "yes", f"{found['t_recover_ns']:.1f}"
        else:
            recovered, time = "no", "-"
        lines.append((corner, f"{found['pushing_mhz_per_v']:.0f}", recovered, time))
    return ["The start-up bench (QVCO core extracted, both mixers as its load, VTC = VTF = "
            "0.9 V) steps both supplies down by 50 mV and counts the LO on either side of the "
            "step, which gives the supply pushing below. The same bench holds the QVCO in the "
            "wrong quadrature mode (Q leading I) at full amplitude with a drive at the tanks, "
            "releases it with the start-up noise on, and times its return to the intended "
            "mode.", ""] + table(
                ("Corner", "Supply pushing (MHz/V)", "Wrong mode recovers", "Recovery (ns)"),
                lines) + [""]


def section(sheet):
    steps = {corner: edges_tuning(sheet.spec_folder / "edges" / corner) for corner in sheet.corners}
    crossings, other = qvco_tune_curves(sheet.records, sheet.reference, sheet.corners)
    plot_tuning(sheet.plt, steps, crossings, sheet.plots / "tuning.png")
    out = [SECTIONS[6], "",
           "The LO frequency is counted on each held step of the edges bench's tune search "
           "(extracted core in the whole receiver): VTC from 0 to 1.8 V at VTF = 0.9 V, and "
           "both pins together at 0 V and at 1.8 V for the extremes. The table below gives the "
           "extremes and the coarse curve's end points.", ""]
    lines = [(corner, f"{found[0][2]:.1f}", f"{found[1][2]:.1f}", f"{found[-2][2]:.1f}",
              f"{found[-1][2]:.1f}") for corner, found in steps.items()]
    out += table(("Corner", "VTC = VTF = 0 (MHz)", "VTC = 0, VTF = 0.9 (MHz)",
                  "VTC = 1.8, VTF = 0.9 (MHz)", "VTC = VTF = 1.8 (MHz)"), lines) + [""]
    if crossings:
        folders = record_folders(sheet.records, "qvco_tune", sheet.corners)
        out += [f"The dotted grey curves are the QVCO core alone with its coils and mixer load "
                f"(`make crossings`, qvco_tune bench, run on "
                f"{record_date(folders[corner] for corner in crossings)}) at "
                f"{', '.join(crossings)}, on the same extracted core as this run."]
    if other:
        out += [f"The qvco_tune records at {', '.join(other)} simulated another core netlist "
                "than this run and are left out."]
    if not crossings and not other:
        out += ["No qvco_tune record of `make crossings` was found."]
    out += ["", sheet.picture("Tuning curves", "tuning.png"), ""]
    return out + pushing(sheet)

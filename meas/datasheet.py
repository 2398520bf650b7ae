# ------------------------------------------------------------
# datasheet.py : datasheet and plots from the last sign-off run
# ------------------------------------------------------------
"""Datasheet and its plots from the rx and qvco reports of one signoff run."""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from meas.noise import noise_figure_db
from meas.raw import read_raw
from meas.rx import T_MAX
from meas.signal import frequency, step_referred

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make datasheet"
STAMP_SUFFIX = ".start.json"

BAND_LOW_GHZ = 2.400
BAND_CENTRE_GHZ = 2.44
BAND_HIGH_GHZ = 2.4835

# tune steps are counted over their last 6 ns and referred to the receiver
# runs' step, as in meas.rx
T_COUNT = 6e-9
T_EDGE = 0.2e-9
RUN_STEP = T_MAX[0]

# the edges bench's figures agree with a recount to this
TUNE_AGREE_MHZ = 0.1

PLOT_DPI = 100
PLOT_BYTES_MAX = 100_000

SECTIONS = (
    "## 1. Description",
    "## 2. Pins",
    "## 3. Operating conditions",
    "## 4. Electrical characteristics",
    "## 5. Mismatch",
    "## 6. Conversion gain across the band",
    "## 7. Tuning",
    "## 8. Wake-up",
    "## 9. Noise figure and input match",
    "## 10. Gain against input level",
    "## 11. Layout",
    "## 12. Run",
)

PINS = (
    ("RFIN", "input", "RF from a 50 ohm port, DC-blocked inside"),
    ("IP, IN", "output", "differential I baseband, 0 V asleep"),
    ("QP, QN", "output", "differential Q baseband, 0 V asleep"),
    ("VTC", "input", "coarse tune, 0 to 1.8 V"),
    ("VTF", "input", "fine tune, 0 to 1.8 V"),
    ("IREF", "input", "20 uA reference current, sunk by the macro"),
    ("CLK", "input", "32 MHz sequencer clock"),
    ("PD", "input", "power-down, high asleep"),
    ("READY", "output", "high once the receiver is settled"),
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "supply", "ground"),
)


class DatasheetError(RuntimeError):
    """A run or record that the datasheet cannot be made from."""


# ---- configuration and report ----

def load_config(path):
    """A signoff configuration with its included limits merged in."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.pop("include", None)
    if included is None:
        return config
    base = load_config(ROOT / included)
    for key in ("corner", "spec", "bench", "cell", "fault"):
        base[key] = base.get(key, []) + config.pop(key, [])
    base.update(config)
    return base


def load_report(run, name):
    path = Path(run) / name / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report at {path}: run `make signoff` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    return report


def read_values(run, name):
    """Every value of every row: {row: [(where, value), ...]}."""
    path = Path(run) / name / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no values at {path}")
    values = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return values


def parse_figures(text):
    """'name = number' lines as printed by a bench."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def bench_figures(folder):
    """Figures printed in one run folder, by a command or a deck and its post."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            figures |= parse_figures(path.read_text(errors="replace"))
    if not figures:
        raise DatasheetError(f"no figures printed in {folder}")
    return figures


def worst(values, bound):
    """(where, value) farthest toward the limit: greatest for a max row, least for a min row."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    if bound == "max":
        return max(values, key=lambda item: item[1])
    if bound == "min":
        return min(values, key=lambda item: item[1])
    raise ValueError(f"bound must be 'max' or 'min', not {bound!r}")


def bound_of(spec):
    if "max" in spec:
        return "max"
    if "min" in spec:
        return "min"
    raise DatasheetError(f"row {spec['name']} has no limit")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def netlist_source(run, config, bench):
    """extracted, schematic or RTL, from the cell lists that signoff wrote."""
    folder = Path(run) / config / "spec" / bench
    lists = sorted(folder.glob("*/cells.spice"))
    if not lists:
        return None
    blocks = set()
    extracted = False
    for path in lists:
        for line in path.read_text(errors="replace").splitlines():
            if re.match(r"\*\s+\S+, extracted\b", line):
                extracted = True
            elif re.match(r"\*\s+\w+\s*$", line):
                blocks.add(line.split()[1])
    if extracted:
        return "extracted"
    return "schematic" if blocks else "RTL"


def row_status(report):
    """{row: (status, reason)} from the report's items and its stretch notes."""
    spec = report["checks"].get("spec", {})
    status = {}
    for item in spec.get("items", []):
        if "name" in item:
            status[item["name"]] = (item["status"], item.get("pending") or item.get("text", ""))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+): (.*)$", note)
        if match:
            word = "pass" if match.group(2).startswith("met") else "fail"
            if match.group(2).startswith("not measured"):
                word = "not run"
            status[match.group(1)] = (word, match.group(3))
    return status


# ---- rows ----

def spec_rows(run, config_name, config, report):
    """One line of the results table for every row of a configuration."""
    values = read_values(run, config_name)
    statuses = row_status(report)
    rows = []
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = values.get(name, [])
        if spec.get("samples"):
            found = [item for item in found if "sample" in item[0]]
        else:
            found = [item for item in found if "sample" not in item[0]]
        status, reason = statuses.get(name, ("not run", "no result in the report"))
        line = {"config": config_name, "name": name, "about": spec.get("about", ""),
                "limit": limit_text(spec), "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch")), "bench": bench, "reason": reason}
        if not found:
            line |= {"typical": None, "worst": None, "where": None, "status": "not run",
                     "source": "model" if bench == "model" else None}
            rows.append(line)
            continue

        where, value = worst(found, bound_of(spec))
        recorded = report["figures"].get(f"spec.{name}")
        if recorded is not None and not np.isclose(recorded, value, rtol=1e-4, atol=1e-9):
            raise DatasheetError(f"row {name}: worst of values.csv is {value:g} at {where}, "
                                 f"the report says {recorded:g}")
        if spec.get("samples"):
            typical = float(np.mean([item[1] for item in found]))
        else:
            typical = dict(found).get("tt")
        line |= {"typical": typical, "worst": value, "where": where,
                 "status": {"pass": "met", "fail": "not met"}.get(status, status),
                 "source": netlist_source(run, config_name, bench)}
        if bench == "flow":
            line["source"] = "routed layout"
        if bench == "model":
            # the model bench compares the model with the extracted receiver
            line["source"] = "model" if name == "iip3" else f"model and {line['source']}"
        rows.append(line)
    return rows


def check_rows(report, config_name):
    """Lines for signoff's own layout checks (DRC, LVS, extraction)."""
    names = {"drc": "DRC, KLayout and Magic decks", "lvs": "LVS against the schematic",
             "pex": "capacitance extraction"}
    rows = []
    for key, about in names.items():
        check = report["checks"].get(key)
        if not check or check.get("status") == "n/a":
            continue
        text = "; ".join(item.get("text", "") for item in check.get("items", []))
        rows.append({"config": config_name, "name": key, "about": about, "text": text,
                     "status": "met" if check["status"] == "pass" else check["status"]})
    return rows


# ---- run identity ----

def git(folder, *args):
    done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True)
    if done.returncode != 0:
        return None
    return done.stdout


def stamp_path(run):
    run = Path(run)
    return run.parent / (run.name + STAMP_SUFFIX)


def write_stamp(run):
    """Commit and time, kept beside the run folder as `make datasheet` starts a run."""
    head = git(ROOT, "rev-parse", "HEAD")
    dirty = git(ROOT, "status", "--porcelain", "--untracked-files=no")
    record = {"commit": head.decode().strip() if head else None,
              "modified": bool(dirty and dirty.strip()),
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    path = stamp_path(run)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def tracked_inputs(reports):
    inputs = {}
    for report in reports:
        for name, digest in report["inputs"].items():
            path = os.path.normpath(name)
            if not path.startswith("build" + os.sep):
                inputs[path] = digest
    return inputs


def run_identity(run, reports):
    """Commit and date of a run, and how they were told."""
    run = Path(run)
    finished = max((run / name / "report.json").stat().st_mtime for name in ("rx", "qvco"))
    date = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc)
    identity = {"date": date.strftime("%Y-%m-%d %H:%M UTC"), "commit": None, "how": None}

    stamp = stamp_path(run)
    commit, repository, how = None, None, None
    if stamp.is_file():
        record = json.loads(stamp.read_text())
        started = datetime.datetime.fromisoformat(record["started"]).timestamp()
        if record.get("commit") and started <= finished:
            commit, repository = record["commit"], ROOT
            how = "recorded when `make datasheet` started the run"
            if record.get("modified"):
                how += ", with files modified from that commit"
    if commit is None:
        top = git(run, "rev-parse", "--show-toplevel")
        head = git(run, "rev-parse", "HEAD")
        if top and head:
            commit, repository = head.decode().strip(), Path(top.decode().strip())
            how = "checked out in the run's own clone"
    if commit is None:
        identity["how"] = "The run records no commit and lies in no git clone, so its commit cannot be told."
        return identity

    # every tracked input must be that commit's file
    inputs = tracked_inputs(reports)
    differ = []
    for path, digest in sorted(inputs.items()):
        content = git(repository, "show", f"{commit}:{path}")
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            differ.append(path)
    short = commit[:7]
    if differ:
        identity["how"] = (f"The run records no commit of its own. Its inputs differ from commit "
                           f"{short} ({how}) in {', '.join(differ)}, so its commit cannot be told.")
        return identity
    identity["commit"] = short
    identity["how"] = (f"The run records no commit of its own. Commit {short} was {how}, and the "
                       f"{len(inputs)} tracked input{'s' if len(inputs) != 1 else ''} whose hashes the run records "
                       f"match that commit.")
    return identity


# ---- waveforms and records ----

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


def core_netlist(path):
    """The qvco_core subcircuit with capacitors named by their nodes, for comparison."""
    text = Path(path).read_text(errors="replace")
    match = re.search(r"^\.subckt qvco_core\b.*?^\.ends", text, re.S | re.I | re.M)
    if not match:
        return None
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            lines.append(("C", tuple(sorted(words[1:3])), words[3]))
        elif words:
            lines.append(tuple(words))
    return sorted(lines)


def record_folders(records, bench, corners=()):
    """Corner folders of a crossings record, in the run's corner order, or nothing."""
    base = Path(records) / f"crossings.sim.{bench}" / "spec" / bench
    if not base.is_dir():
        return {}
    order = {name: index for index, name in enumerate(corners)}
    folders = sorted((folder for folder in base.iterdir() if folder.is_dir()),
                     key=lambda folder: (order.get(folder.name, len(order)), folder.name))
    return {folder.name: folder for folder in folders}


def record_date(folders):
    """Day on which a record's corner runs finished, from their folders."""
    stamps = [Path(folder).stat().st_mtime for folder in folders]
    day = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    return day.strftime("%Y-%m-%d")


def same_core(folder, reference):
    cells = Path(folder) / "cells.spice"
    return cells.is_file() and core_netlist(cells) == reference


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


def compression_curves(records, reference, corners=()):
    """{corner: (levels dBm, gains dB, P1dB)} from `make compression`'s run folders."""
    curves, other = {}, []
    for corner, folder in record_folders(records, "compression", corners).items():
        log = folder / "command.log"
        if not log.is_file():
            continue
        if not same_core(folder, reference):
            other.append(corner)
            continue
        text = log.read_text()
        levels = [(float(a), float(b)) for a, b in
                  re.findall(r"level\s+(-?[0-9.]+) dBm: gain (-?[0-9.]+) dB", text)]
        figures = parse_figures(text)
        if levels and "p1db_dbm" in figures:
            curves[corner] = (np.array([a for a, _ in levels]), np.array([b for _, b in levels]),
                              figures["p1db_dbm"])
    return curves, other


def compression_from_record(path):
    """The first gain table of doc/compression.md, when no run folder is kept."""
    if not Path(path).is_file():
        return {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("| level (dBm)"):
            corners = re.findall(r"gain, (\w+)", line)
            rows = []
            for row in lines[index + 2:]:
                cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
                if not row.startswith("|"):
                    break
                rows.append([float(cell) for cell in cells])
            table = np.array(rows)
            return {corner: (table[:, 0], table[:, k + 1], None) for k, corner in enumerate(corners)}
    return {}


def noise_sweep(folder):
    """(GHz, NF dB) of one noise run from its noise.raw and gain.raw."""
    noise = read_raw(Path(folder) / "noise.raw")
    gain = read_raw(Path(folder) / "gain.raw")
    hertz = np.real(noise["frequency"])
    nf = noise_figure_db(np.real(noise["onoise_spectrum"]), gain["gain"])
    return hertz / 1e9, np.atleast_1d(nf)


# ---- plots ----

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": PLOT_DPI, "figure.dpi": PLOT_DPI})
    return plt


def save(plt, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > PLOT_BYTES_MAX:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PLOT_BYTES_MAX}")


def plot_gain(plt, gains, path, limit):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, points in gains.items():
        x = [ghz for ghz, _ in points]
        axes.plot(x, [db for _, db in points], marker="o", label=corner)
    axes.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_xlabel("LO frequency (GHz), tone at LO + 10 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(ncol=4, fontsize=7)
    save(plt, figure, path)


def plot_tuning(plt, edges, crossings, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner, steps in edges.items():
        curve = [(vtc, f) for vtc, vtf, f in steps[1:-1]]
        line, = axes.plot(*zip(*curve), marker="o", label=corner)
        axes.plot([0.0, 1.8], [steps[0][2], steps[-1][2]], linestyle="none", marker="v",
                  color=line.get_color())
    for corner, steps in crossings.items():
        curve = sorted((vtc, f) for vtc, vtf, f in steps if vtf == 0.9)
        axes.plot(*zip(*curve), linestyle=":", color="grey", linewidth=0.8)
    for ghz in (BAND_LOW_GHZ, BAND_HIGH_GHZ):
        axes.axhline(ghz * 1e3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VTC (V), VTF 0.9 V; triangles at VTC = VTF = 0 and 1.8 V")
    axes.set_ylabel("LO frequency (MHz)")
    axes.legend(ncol=3, fontsize=7)
    save(plt, figure, path)


def plot_wake(plt, data, path):
    t = data["time"]
    pd = data["v(pd)"]
    fall = t[np.nonzero(pd < 0.5 * pd.max())[0][0]]
    grid = np.arange(max(t[0], fall - 50e-9), t[-1], 0.25e-9)
    figure, (logic, base) = plt.subplots(2, 1, figsize=(5.5, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    x = (grid - fall) * 1e9
    logic.plot(x, np.interp(grid, t, pd), label="PD")
    logic.plot(x, np.interp(grid, t, data["v(ready)"]), label="READY")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    for name, pos, neg in (("I", "v(ip)", "v(in)"), ("Q", "v(qp)", "v(qn)")):
        base.plot(x, 1e3 * np.interp(grid, t, data[pos] - data[neg]), linewidth=0.8, label=name)
    base.set_xlabel("time from PD falling (ns)")
    base.set_ylabel("baseband, differential (mV)")
    base.legend(fontsize=7, loc="upper left")
    save(plt, figure, path)


def plot_noise(plt, sweeps, path, limit):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (ghz, nf) in sweeps.items():
        axes.plot(ghz, nf, marker="o", label=corner)
    axes.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_ylim(1.0, limit + 0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB), schematic")
    axes.legend(ncol=4, fontsize=7, loc="lower right")
    save(plt, figure, path)


def plot_compression(plt, curves, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (levels, gains, p1db) in curves.items():
        line, = axes.plot(levels, gains, marker="o", label=corner)
        if p1db is not None:
            axes.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7)
    save(plt, figure, path)


# ---- markdown ----

def number(value, digits=4):
    if value is None:
        return "-"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def short_about(text):
    """The row's description without its trailing note on the netlist."""
    return re.sub(r"\s*\((transistors|extracted QVCO|schematic[^)]*|transistors, extracted QVCO)\)$",
                  "", text)


def check_sections(text):
    """Every numbered section present, in order."""
    position = 0
    for heading in SECTIONS:
        found = text.find("\n" + heading + "\n", position)
        if found < 0:
            raise DatasheetError(f"the datasheet has no section '{heading}' in its place")
        position = found
    return True


def bench_pin_conditions():
    """Source and load values of the receiver benches, read from the shared include."""
    text = (ROOT / "benches" / "rx_bench.inc").read_text()
    wanted = {"baseband load": r"^RLIP\s+\S+\s+\S+\s+(\S+)", "baseband capacitance": r"^CLIP\s+\S+\s+\S+\s+(\S+)",
              "RF source": r"^RRF\s+\S+\s+\S+\s+(\S+)", "reference": r"^IREF\s+.*\{t_iref\+1n\}\s+(\w+)\)",
              "tune source": r"^RVTC\s+\S+\s+\S+\s+(\S+)"}
    found = {}
    for key, pattern in wanted.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise DatasheetError(f"benches/rx_bench.inc: no {key} found")
        found[key] = match.group(1)
    wake = (ROOT / "benches" / "wake.sp").read_text()
    match = re.search(r"^VCLK\s.*PULSE\(0 \{vdd\} \S+ (\S+) (\S+) \S+ (\S+)\)", wake, re.M)
    if not match:
        raise DatasheetError("benches/wake.sp: no clock source found")
    found["clock period"], found["clock edge"] = match.group(3), match.group(1)
    return found


def macro_ports():
    """Ports of the macro's subcircuit, upper case, without its parameters."""
    macro = (ROOT / "spice" / "pudu_rx.spice").read_text()
    line = re.search(r"^\.subckt pudu_rx (.*)$", macro, re.M | re.I).group(1)
    return [word.upper() for word in line.split() if "=" not in word]


def check_pins():
    """The pins of the table are exactly the macro's ports."""
    ports = set(macro_ports())
    pins = {pin for names, _, _ in PINS for pin in names.split(", ")}
    if pins != ports:
        raise DatasheetError(f"pin table and pudu_rx.spice differ: {sorted(pins ^ ports)}")


class Sheet:
    """One datasheet: the run, its configurations and reports, and where plots go."""

    def __init__(self, run, records, output, plots):
        self.run, self.records = Path(run), Path(records)
        self.output, self.plots = Path(output), Path(plots)
        self.rx_config = load_config(ROOT / "signoff" / "rx.toml")
        self.qvco_config = load_config(ROOT / "signoff" / "qvco.toml")
        self.rx_report = load_report(self.run, "rx")
        self.qvco_report = load_report(self.run, "qvco")
        self.specs = {spec["name"]: spec for spec in self.rx_config["spec"]}
        self.corners = [corner["name"] for corner in self.rx_config["corner"]]
        self.spec_folder = self.run / "rx" / "spec"
        edges = self.spec_folder / "edges"
        missing = [corner for corner in self.corners if not (edges / corner).is_dir()]
        if missing:
            raise DatasheetError(f"the edges bench has no run at {', '.join(missing)}")
        self.reference = core_netlist(edges / "tt" / "cells.spice")
        self.relative = os.path.relpath(self.plots, self.output.parent)
        self.plt = plot_setup()

    def figures(self, bench, corner):
        return bench_figures(self.spec_folder / bench / corner)

    def picture(self, title, name):
        return f"![{title}]({self.relative}/{name})"

    def title(self):
        return ["# pudu-rx datasheet", "",
                f"*Generated by `{COMMAND}` (`.venv/bin/python -m meas.datasheet`) from the last "
                f"`signoff run`. Edits here are lost when it is made again.*", ""]

    def description(self):
        return [SECTIONS[0], "",
                "pudu-rx is a 2.4 GHz direct-conversion receive front-end, placed as a hard macro "
                "on SKY130 at 1.8 V. RF from a 50 ohm port passes an inductively degenerated "
                "cascode LNA and a differential pre-amplifier, then two double-balanced Gilbert "
                "mixers driven in quadrature by a MOS-coupled QVCO, which deliver differential I "
                "and Q baseband. Bias mirrors take the 20 uA reference, and a synthesised wake-up "
                "sequencer enables bias, QVCO and mixers in turn after PD falls and then asserts "
                "READY.", "",
                "Every figure below names its source. Extracted means the whole receiver with the "
                "QVCO core simulated from its drawn and extracted layout and every other block "
                "from its schematic with estimated wire loads. Schematic means blocks from their "
                "schematics alone, RTL means the sequencer in Verilator and Icarus, routed layout means the sequencer after the stock flow timed with the slow and fast Liberty, and model "
                "means the Verilog-A model fitted from block sweeps at the same corner.", ""]

    def pins(self):
        check_pins()
        return ([SECTIONS[1], "", "The pins of the macro are listed in the table below.", ""]
                + table(("Pin", "Direction", "Function"), PINS) + [""])

    def conditions(self):
        pins = bench_pin_conditions()
        out = [SECTIONS[2], "",
               "Every figure holds under the conditions below, which the testbenches apply "
               "through the source impedances and loads given.", ""]
        out += table(("Condition", "Value"), (
            ("Supply VDD", "1.62 to 1.98 V"),
            ("Temperature", "-20 to 85 C"),
            ("Reference current IREF", pins["reference"].replace("u", " uA")),
            ("Clock CLK", f"32 MHz ({pins['clock period'].replace('n', ' ns')} period, "
                          f"{pins['clock edge'].replace('n', ' ns')} edges, 50 ohm source)"),
            ("RF source", f"{pins['RF source']} ohm, test tone -50 dBm at LO + 10 MHz"),
            ("Baseband load, each pin", f"{pins['baseband load'].replace('k', ' kohm')} in "
                                        f"parallel with {pins['baseband capacitance'].replace('p', ' pF')}"),
            ("Tune pins VTC, VTF", f"0 to 1.8 V through {pins['tune source'].replace('k', ' kohm')}"),
        )) + [""]
        out += ["The corners of the sign-off run are listed below. Resistors and capacitors follow "
                "each corner's res and cap setting, and ss_cold_lo is the project's own corner.", ""]
        out += table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"),
                     [(c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                       c.get("res", "typical"), c.get("cap", "typical"))
                      for c in self.rx_config["corner"]]) + [""]
        return out

    def characteristics(self):
        rows = (spec_rows(self.run, "rx", self.rx_config, self.rx_report)
                + spec_rows(self.run, "qvco", self.qvco_config, self.qvco_report))
        samples = max(spec.get("samples", 0) for spec in self.rx_config["spec"])
        out = [SECTIONS[3], "",
               "The table below gives every row of `signoff/rx.toml` (with its locked limits) and "
               f"of `signoff/qvco.toml`. The typical column is the value at tt, or the mean of the "
               f"{samples} mismatch samples for a mismatch row, and the worst column is the value "
               "nearest the limit over every corner or sample that the row is judged at.", ""]
        lines = []
        for row in rows:
            status = row["status"] + (" (stretch)" if row["stretch"] else "")
            where = (row["where"] or "-").replace("tt sample", "tt, sample")
            lines.append((f"{row['config']}:{row['name']}", short_about(row["about"]), row["limit"],
                          number(row["typical"]), number(row["worst"]), where,
                          row["source"] or "-", status))
        out += table(("Row", "Description", "Limit", "Typical", "Worst", "Worst at", "Source",
                      "Status"), lines) + [""]

        not_run = [row for row in rows if row["status"] == "not run"]
        if not_run:
            out += ["The rows below have no figure yet. The reason for each is the one that the "
                    "sign-off report gives.", ""]
            out += table(("Row", "Reason"), [(f"{row['config']}:{row['name']}", row["reason"])
                                             for row in not_run]) + [""]
        layout_rows = check_rows(self.qvco_report, "qvco")
        if layout_rows:
            out += ["The layout checks of the drawn QVCO core in `signoff/qvco.toml` are given "
                    "below.", ""]
            out += table(("Check", "Result", "Status"),
                         [(row["about"], row["text"], row["status"]) for row in layout_rows]) + [""]
        verdicts = (self.rx_report["verdict"], self.qvco_report["verdict"])
        out += [f"The receiver's verdict is {verdicts[0]} and the drawn core's is {verdicts[1]}."]
        if "OPEN" in verdicts:
            out[-1] += " OPEN means that every row not met or not run is on `signoff/pending`."
        return out + [""]

    def mismatch(self):
        edges = self.spec_folder / "edges"
        samples = sorted(edges.glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
        if not samples:
            raise DatasheetError(f"no mismatch samples in {edges}")
        sampled = [bench_figures(folder) for folder in samples]
        nominal = self.figures("edges", "tt")
        wanted = (("phase_low_deg", "I/Q phase error at 2.400 GHz (deg)", "max"),
                  ("phase_high_deg", "I/Q phase error at 2.4835 GHz (deg)", "max"),
                  ("gain_low_db", "conversion gain at 2.400 GHz (dB)", "min"),
                  ("gain_high_db", "conversion gain at 2.4835 GHz (dB)", "min"),
                  ("f_min_mhz", "lowest LO frequency (MHz)", "max"),
                  ("f_max_mhz", "highest LO frequency (MHz)", "min"))
        lines = []
        for key, about, bound in wanted:
            values = [(folder.name.split("_")[-1], figures[key])
                      for folder, figures in zip(samples, sampled)]
            spread = np.array([value for _, value in values])
            index, value = worst(values, bound)
            lines.append((about, number(nominal[key]), number(spread.mean()),
                          number(spread.std(ddof=1), 3), number(value), index))
        out = [SECTIONS[4], "",
               f"The edges bench ran {len(samples)} fixed-seed mismatch samples at tt on the "
               "extracted core. The table gives their mean, their sample standard deviation and "
               "the worst sample, beside the tt run without mismatch. A merged device of the "
               "extracted core draws one mismatch sample for all its fingers.", ""]
        return out + table(("Figure", "tt, no mismatch", "Mean", "Standard deviation", "Worst",
                            "Worst sample"), lines) + [""]

    def band_gain(self):
        gains = {}
        for corner in self.corners:
            edge = self.figures("edges", corner)
            wake = self.figures("wake", corner)
            gains[corner] = [(BAND_LOW_GHZ, edge["gain_low_db"]), (BAND_CENTRE_GHZ, wake["gain_db"]),
                             (BAND_HIGH_GHZ, edge["gain_high_db"])]
        typical = self.figures("typical", "tt")["gain_db"]
        plot_gain(self.plt, gains, self.plots / "gain_band.png", self.specs["gain"]["min"])
        out = [SECTIONS[5], "",
               "Conversion gain is the lesser of I and Q, differential baseband amplitude over the "
               "tone's amplitude at RFIN, with the LO at the band edges (edges bench) and at "
               "2.44 GHz after a wake-up (wake bench). All are extracted figures. The table below "
               "holds the values plotted.", ""]
        out += table(("Corner", "2.400 GHz (dB)", "2.44 GHz (dB)", "2.4835 GHz (dB)"),
                     [(corner, *(number(db) for _, db in points)) for corner, points in gains.items()])
        return out + ["", f"The typical bench, which starts the receiver enabled rather than from "
                      f"sleep, gives {typical:.2f} dB at tt and 2.44 GHz.", "",
                      self.picture("Conversion gain across the band", "gain_band.png"), ""]

    def tuning(self):
        steps = {corner: edges_tuning(self.spec_folder / "edges" / corner) for corner in self.corners}
        crossings, other = qvco_tune_curves(self.records, self.reference, self.corners)
        plot_tuning(self.plt, steps, crossings, self.plots / "tuning.png")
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
            folders = record_folders(self.records, "qvco_tune", self.corners)
            out += [f"The dotted grey curves are the QVCO core alone with its coils and mixer load "
                    f"(`make crossings`, qvco_tune bench, run on "
                    f"{record_date(folders[corner] for corner in crossings)}) at "
                    f"{', '.join(crossings)}, on the same extracted core as this run."]
        if other:
            out += [f"The qvco_tune records at {', '.join(other)} simulated another core netlist "
                    "than this run and are left out."]
        if not crossings and not other:
            out += ["No qvco_tune record of `make crossings` was found."]
        out += ["", self.picture("Tuning curves", "tuning.png"), ""]
        return out + self.pushing()

    def pushing(self):
        """Supply pushing and wrong-mode recovery from the start-up bench at each corner."""
        lines = []
        for corner in self.corners:
            found = self.figures("startup", corner)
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

    def wake(self):
        values = [item for item in read_values(self.run, "rx").get("wake", [])
                  if "sample" not in item[0]]
        slowest, wake_ns = worst(values, "max")
        folder = self.spec_folder / "wake" / slowest
        plot_wake(self.plt, read_raw(folder / "wake.raw"), self.plots / "wake.png")
        timing = bench_figures(folder)
        return [SECTIONS[7], "",
                f"The wake-up below is the one at {slowest}, the corner with the longest wake "
                f"({wake_ns:.1f} ns, extracted). The receiver sleeps with the clock stopped, the "
                f"clock starts two cycles before PD falls, the sequencer enables bias, QVCO and "
                f"mixers in turn, and READY rises {timing['ready_ns']:.1f} ns after PD falls. "
                f"I and Q are within 1 dB of their settled amplitude {timing['settle_ns']:.1f} ns "
                f"after PD falls, {timing['ready_margin_ns']:.1f} ns before READY. The wake time "
                "is the later of the two.", "",
                self.picture(f"Wake-up at {slowest}", "wake.png"), ""]

    def noise(self):
        sweeps = {corner: noise_sweep(self.spec_folder / "noise" / corner) for corner in self.corners}
        plot_noise(self.plt, sweeps, self.plots / "noise_figure.png",
                   self.specs["noise_figure"]["max"])
        s11 = {corner: self.figures("s11", corner) for corner in self.corners}
        swept = next(iter(sweeps.values()))[0]
        out = [SECTIONS[8], "",
               f"The noise bench runs `.noise` on the LNA and pre-amplifier schematics, loaded by "
               f"both mixers, at {len(swept)} frequencies across the band, with the source "
               f"resistor noiseless and its noise added back at 290 K. The S11 bench sweeps the "
               f"schematic LNA across the band but writes no sweep, and prints only the worst S11 "
               f"in the band and the value at 2.44 GHz, so S11 is given as a table and not "
               f"plotted.", ""]
        lines = [(corner, *(f"{value:.2f}" for value in sweeps[corner][1]),
                  f"{s11[corner]['s11_db']:.1f}", f"{s11[corner]['s11_center']:.1f}")
                 for corner in self.corners]
        header = tuple(f"NF {value:.2f} GHz (dB)" for value in swept)
        out += table(("Corner", *header, "worst S11 in band (dB)", "S11 at 2.44 GHz (dB)"), lines)
        return out + ["", self.picture("Noise figure", "noise_figure.png"), ""]

    def compression(self):
        curves, other = compression_curves(self.records, self.reference, self.corners)
        folders = record_folders(self.records, "compression", self.corners)
        origin = ("the run folders of `make compression`"
                  + (f" (run on {record_date(folders[corner] for corner in curves)})" if curves else "")
                  + ", on the same extracted core as this run")
        if not curves:
            curves = compression_from_record(ROOT / "doc" / "compression.md")
            origin = "the table of `doc/compression.md`, since its run folders were not found"
        out = [SECTIONS[9], ""]
        if not curves:
            return out + ["No record of gain against input level was found.", ""]

        plot_compression(self.plt, curves, self.plots / "compression.png")
        step = float(np.median(np.diff(next(iter(curves.values()))[0])))
        out += [f"Gain against available input power comes from {origin}. The record is made "
                f"outside CI, with the tone at LO + 10 MHz stepped in {step:g} dB steps, and the "
                "dotted lines mark the input P1dB (extracted)."]
        p1db = [(corner, f"{value:.2f}") for corner, (_, _, value) in curves.items()
                if value is not None]
        if p1db:
            out += ["", "The input P1dB at each corner that was run is given below.", ""]
            out += table(("Corner", "Input P1dB (dBm)"), p1db)
        if other:
            out += ["", f"The compression runs at {', '.join(other)} simulated another core "
                    "netlist and are left out."]
        return out + ["", self.picture("Gain against input level", "compression.png"), ""]

    def layout(self):
        return [SECTIONS[10], "",
                "The QVCO core is drawn by `layout/qvco_core.py` and extracted with Magic "
                "(capacitance only). Its coils are outside the core. The picture is made by "
                "`make layout-plot`.", "",
                self.picture("QVCO core layout", "qvco_core.png"), ""]

    def run_record(self):
        identity = run_identity(self.run, [self.rx_report, self.qvco_report])
        where = os.path.relpath(self.run, ROOT)
        where = f"`{where}`" if not where.startswith("..") else "a build folder outside this clone"
        commit = f"commit {identity['commit']}" if identity["commit"] else "an unknown commit"
        return [SECTIONS[11], "",
                f"Every figure above comes from the `signoff run` of {commit} that finished at "
                f"{identity['date']}, read from {where}. {identity['how']}", ""]

    def text(self):
        parts = (self.title, self.description, self.pins, self.conditions, self.characteristics,
                 self.mismatch, self.band_gain, self.tuning, self.wake, self.noise,
                 self.compression, self.layout, self.run_record)
        return "\n".join(line for part in parts for line in part())


def generate(run, records, output, plots):
    sheet = Sheet(run, records, output, plots)
    text = sheet.text()
    check_sections("\n" + text)
    sheet.output.parent.mkdir(parents=True, exist_ok=True)
    sheet.output.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas.datasheet")
    parser.add_argument("--run", default=os.environ.get("DATASHEET_RUN", "build/signoff"),
                        help="signoff's build folder holding rx/ and qvco/")
    parser.add_argument("--records", default=None,
                        help="folder holding the crossings runs (default: the run folder)")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--stamp", action="store_true",
                        help="only record the commit and time beside the run folder")
    args = parser.parse_args(argv)
    run = Path(args.run)
    if args.stamp:
        write_stamp(run)
        return
    records = args.records or os.environ.get("DATASHEET_RECORDS") or args.run
    try:
        generate(run, records, args.output, args.plots)
    except (DatasheetError, OSError, ValueError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    print(f"datasheet: wrote {args.output}")


if __name__ == "__main__":
    main()

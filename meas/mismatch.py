# ------------------------------------------------------------
# mismatch.py : band-edge phase error over mismatch samples
# ------------------------------------------------------------
import argparse
import csv
import datetime
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from meas.model import source_state

FIGURES = ("phase_low_deg", "phase_high_deg", "gain_low_db", "gain_high_db", "f_min_mhz", "f_max_mhz")
ROWS = {"phase_low_mismatch": "phase_low_deg", "phase_high_mismatch": "phase_high_deg"}
EDGES = (("2.400 GHz", "phase_low_deg"), ("2.4835 GHz", "phase_high_deg"))
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+) sample (\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

PHASE_LIMIT = 3.0
GAIN_LIMIT = 25.0
BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2483.5


class Garbled(SystemExit):
    """An input that cannot be read as the run wrote it."""

    def __init__(self, text):
        super().__init__(f"mismatch: {text}")


@dataclass
class Sample:
    corner: str
    number: int
    figures: dict = field(default_factory=dict)
    status: str = ""
    failure: str = ""


# ---- reading a run ----

def read_values(path):
    """Rows of signoff's values.csv as (row, corner, sample, value)."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"no {path}; the signoff sim run did not finish")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise Garbled(f"{path} does not begin with the header {','.join(HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise Garbled(f"line {number} of {path} has {len(line)} fields, not {len(HEADER)}")
        where = WHERE.match(line[1])
        try:
            value = float(line[2])
        except ValueError:
            value = math.nan
        if not where or not math.isfinite(value):
            raise Garbled(f"cannot read line {number} of {path}: {','.join(line)!r}")
        found.append((line[0], where.group(1), int(where.group(2)), value))
    return found


def read_sample(folder, corner, number):
    """Figures of one sample's edges run, or the reason it gave none."""
    sample = Sample(corner, number)
    status_file, log = folder / "exit_status", folder / "command.log"
    if not folder.is_dir():
        sample.failure = "no run folder"
        return sample
    if not status_file.is_file():
        sample.failure = "the run left no exit status (stopped or timed out)"
        return sample
    sample.status = status_file.read_text().strip()
    if not re.fullmatch(r"\d+", sample.status):
        raise Garbled(f"cannot read the exit status {sample.status!r} in {status_file}")
    if not log.is_file():
        sample.failure = "the run left no command.log"
        return sample

    notes = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            if line.strip():
                notes.append(line.strip())
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Garbled(f"cannot read {line.strip()!r} in {log}")
        if name in sample.figures:
            raise Garbled(f"{name} is printed twice in {log}")
        sample.figures[name] = value

    missing = [name for name in FIGURES if name not in sample.figures]
    if sample.status != "0":
        sample.failure = notes[-1][:160] if notes else "no message"
    elif missing:
        sample.failure = f"exited 0 without {', '.join(missing)}"
    return sample


def read_run(run, corners, count):
    """Every expected sample of the run, checked against signoff's values."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    samples = {(corner, number): read_sample(run / "spec" / "edges" / f"{corner}_sample_{number}",
                                             corner, number)
               for corner in corners for number in range(1, count + 1)}

    listed = {}
    for row, corner, number, value in values:
        if row not in ROWS:
            continue
        sample = samples.get((corner, number))
        if sample is None:
            raise Garbled(f"values.csv lists {corner} sample {number}, which this record does not expect")
        if sample.failure:
            raise Garbled(f"values.csv lists {corner} sample {number}, whose run failed: {sample.failure}")
        if not math.isclose(sample.figures[ROWS[row]], value, rel_tol=1e-9, abs_tol=1e-12):
            raise Garbled(f"{corner} sample {number}: values.csv gives {row} {value:g}, "
                          f"its command.log {sample.figures[ROWS[row]]:g}")
        listed.setdefault(row, set()).add((corner, number))

    # signoff leaves a row out of values.csv once any of its runs fails
    everything_ran = not any(sample.failure for sample in samples.values())
    for row in ROWS:
        if everything_ran and listed.get(row) != set(samples):
            raise Garbled(f"every sample ran, but values.csv does not list each of them for {row}")
    return samples


def qvco_source(run):
    """extracted or schematic: where the run's QVCO core came from, the same in every run."""
    found = set()
    for cells in sorted((Path(run) / "spec" / "edges").glob("*/cells.spice")):
        lines = cells.read_text(errors="replace").splitlines()
        found.add("extracted" if "* qvco_core, extracted by the project" in lines else "schematic")
    if len(found) != 1:
        raise Garbled(f"the runs under {run} have the QVCO core from " + (" and ".join(sorted(found)) or "no netlist"))
    return found.pop()


# ---- statistics ----

def worst(pairs, highest=True):
    """(value, sample) of the largest value, or of the smallest."""
    if not pairs:
        return None
    return (max if highest else min)(pairs, key=lambda pair: pair[0])


def estimated_yield(errors, limit=PHASE_LIMIT):
    """Share of parts within limit for a zero-mean normal error of the errors' RMS."""
    rms = math.sqrt(statistics.fmean(value * value for value in errors))
    if rms == 0:
        return rms, 1.0
    return rms, math.erf(limit / (math.sqrt(2) * rms))


def phase_summary(samples, corner, name):
    valid = [sample for sample in samples.values() if sample.corner == corner and not sample.failure]
    failed = [sample for sample in samples.values() if sample.corner == corner and sample.failure]
    errors = [sample.figures[name] for sample in valid]
    summary = {"valid": len(valid), "failed": len(failed)}
    if errors:
        rms, share = estimated_yield(errors)
        summary |= {"mean": statistics.fmean(errors),
                    "sd": statistics.stdev(errors) if len(errors) > 1 else math.nan,
                    "worst": worst([(sample.figures[name], sample.number) for sample in valid]),
                    "over": sum(error > PHASE_LIMIT for error in errors), "rms": rms, "yield": share}
    return summary


def range_summary(samples, corner):
    valid = [sample for sample in samples.values() if sample.corner == corner and not sample.failure]

    def pick(name, highest):
        return worst([(sample.figures[name], sample.number) for sample in valid], highest)

    return {"gain_low": pick("gain_low_db", False), "gain_high": pick("gain_high_db", False),
            "f_min": pick("f_min_mhz", True), "f_max": pick("f_max_mhz", False)}


# ---- record ----

def command_line(corners, count):
    return (f"signoff sim benches/mismatch.toml edges --corner {','.join(corners)} "
            f"--samples {count}")


def run_date(run):
    stamp = (Path(run) / "spec" / "values.csv").stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def number(value, digits):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def pair(found, digits):
    return ("-", "-") if found is None else (f"{found[0]:.{digits}f}", str(found[1]))


def record_lines(samples, corners, count, state, date, source):
    lines = [
        "# Band-edge phase error over mismatch",
        "",
        "Generated by `make mismatch` (meas/mismatch.py); do not edit.",
        "",
        f"Run: `make mismatch` on {state}, finished {date}: `{command_line(corners, count)}`. "
        "The receiver was simulated with the QVCO core "
        + ("from its extracted layout" if source == "extracted" else "from its schematic")
        + " and every other block from its schematic with estimated wire loads.",
        "",
        "## 1. Test",
        "",
        f"Each of the {count} samples at each corner draws the kit's mismatch from a fixed seed "
        f"(samples 1 to {count}). The edges bench tunes the LO to 2.400 and to 2.4835 GHz and measures "
        "the magnitude of the I/Q phase error, the conversion gain and the tuning range. A sample "
        "fails when its bench exits non-zero, leaves no exit status or does not print every "
        "figure. A failed sample is counted in section 4 and left out of the statistics.",
        "",
        f"The yield to {PHASE_LIMIT:g} deg is estimated from a normal fit of the signed error with "
        "zero mean. The bench prints only the magnitude e, whose RMS equals that of the signed "
        f"error, so sigma = sqrt(mean(e^2)) and Y = erf({PHASE_LIMIT:g} / (sqrt(2) sigma)). The "
        "fit neglects the error that each corner has without mismatch.",
        "",
        "## 2. Phase error",
        "",
        "The table below gives the phase error over the valid samples at each corner and band "
        "edge. The standard deviation is the sample one (n - 1).",
        "",
        "| Corner | LO | Valid | Failed | Mean (deg) | SD (deg) | Worst (deg) | Worst sample "
        f"| Over {PHASE_LIMIT:g} deg | RMS (deg) | Estimated yield |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for corner in corners:
        for label, name in EDGES:
            summary = phase_summary(samples, corner, name)
            value, where = pair(summary.get("worst"), 3)
            share = summary.get("yield")
            lines.append(f"| {corner} | {label} | {summary['valid']} | {summary['failed']} | "
                         f"{number(summary.get('mean'), 3)} | {number(summary.get('sd'), 3)} | "
                         f"{value} | {where} | {summary.get('over', '-')} | "
                         f"{number(summary.get('rms'), 3)} | "
                         + ("-" if share is None else f"{100 * share:.3f} %") + " |")
    lines += [
        "",
        "## 3. Gain and tuning range",
        "",
        f"The table below gives the worst valid sample at each corner against the receiver's rows: "
        f"the lowest gain at each band edge (at least {GAIN_LIMIT:g} dB), the highest f_min (at most "
        f"{BAND_LOW_MHZ:g} MHz) and the lowest f_max (at least {BAND_HIGH_MHZ:g} MHz).",
        "",
        "| Corner | Gain at 2.400 GHz (dB) | Sample | Gain at 2.4835 GHz (dB) | Sample "
        "| f_min (MHz) | Sample | f_max (MHz) | Sample |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for corner in corners:
        found = range_summary(samples, corner)
        cells = [*pair(found["gain_low"], 2), *pair(found["gain_high"], 2),
                 *pair(found["f_min"], 1), *pair(found["f_max"], 1)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "## 4. Failed samples", ""]
    failed = [sample for sample in samples.values() if sample.failure]
    if failed:
        lines += ["The samples below gave no valid run.", "",
                  "| Corner | Sample | Exit status | Reason |", "|---|---:|---:|---|"]
        lines += [f"| {sample.corner} | {sample.number} | {sample.status or '-'} | "
                  f"{sample.failure.replace('|', '/')} |" for sample in failed]
    else:
        lines.append("Every sample gave a valid run.")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas.mismatch")
    parser.add_argument("run", help="signoff sim out folder")
    parser.add_argument("record", help="markdown record to write")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or args.samples < 2:
        raise SystemExit("mismatch: give at least one corner and two samples")

    samples = read_run(args.run, corners, args.samples)
    lines = record_lines(samples, corners, args.samples, source_state(), run_date(args.run),
                         qvco_source(args.run))
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    failed = sum(bool(sample.failure) for sample in samples.values())
    if failed:
        raise SystemExit(f"mismatch: {failed} of {len(samples)} samples gave no valid run")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------
# run.py : reports, values and identity of a sign-off run
# ------------------------------------------------------------
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

from doc.datasheet import ROOT, DatasheetError

STAMP_SUFFIX = ".start.json"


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

# ------------------------------------------------------------
# crossings.py : crossings records kept beside the run
# ------------------------------------------------------------
import datetime
import re
from pathlib import Path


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

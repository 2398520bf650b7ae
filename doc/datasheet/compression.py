# ------------------------------------------------------------
# compression.py : gain against input level
# ------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from doc.datasheet import ROOT
from doc.datasheet.crossings import record_date, record_folders, same_core
from doc.datasheet.markdown import SECTIONS, table
from doc.datasheet.plots import plot_compression
from doc.datasheet.run import parse_figures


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
            numbers = np.array(rows)
            return {corner: (numbers[:, 0], numbers[:, k + 1], None) for k, corner in enumerate(corners)}
    return {}


def section(sheet):
    curves, other = compression_curves(sheet.records, sheet.reference, sheet.corners)
    folders = record_folders(sheet.records, "compression", sheet.corners)
    origin = ("the run folders of `make compression`"
              + (f" (run on {record_date(folders[corner] for corner in curves)})" if curves else "")
              + ", on the same extracted core as this run")
    if not curves:
        curves = compression_from_record(ROOT / "doc" / "compression.md")
        origin = "the table of `doc/compression.md`, since its run folders were not found"
    out = [SECTIONS[9], ""]
    if not curves:
        return out + ["No record of gain against input level was found.", ""]

    plot_compression(sheet.plt, curves, sheet.plots / "compression.png")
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
    return out + ["", sheet.picture("Gain against input level", "compression.png"), ""]

# ------------------------------------------------------------
# sheet.py : the run behind one datasheet and its sections
# ------------------------------------------------------------
import os
from pathlib import Path

from doc.datasheet import (ROOT, DatasheetError, characteristics, compression, conditions,
                           description, gain, layout, mismatch, noise, origin, pins, tuning, wake)
from doc.datasheet.crossings import core_netlist
from doc.datasheet.markdown import check_sections
from doc.datasheet.plots import plot_setup
from doc.datasheet.run import bench_figures, load_config, load_report

# sections in the order of the sheet
PARTS = (description.title, description.section, pins.section, conditions.section,
         characteristics.section, mismatch.section, gain.section, tuning.section, wake.section,
         noise.section, compression.section, layout.section, origin.section)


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

    def text(self):
        return "\n".join(line for part in PARTS for line in part(self))


def generate(run, records, output, plots):
    sheet = Sheet(run, records, output, plots)
    text = sheet.text()
    check_sections("\n" + text)
    sheet.output.parent.mkdir(parents=True, exist_ok=True)
    sheet.output.write_text(text)
    return text

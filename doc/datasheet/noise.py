# ------------------------------------------------------------
# noise.py : noise figure and input match
# ------------------------------------------------------------
from pathlib import Path

import numpy as np

from doc.datasheet.markdown import SECTIONS, table
from doc.datasheet.plots import plot_noise
from meas.noise import noise_figure_db
from meas.raw import read_raw


def noise_sweep(folder):
    """(GHz, NF dB) of one noise run from its noise.raw and gain.raw."""
    noise = read_raw(Path(folder) / "noise.raw")
    gain = read_raw(Path(folder) / "gain.raw")
    hertz = np.real(noise["frequency"])
    nf = noise_figure_db(np.real(noise["onoise_spectrum"]), gain["gain"])
    return hertz / 1e9, np.atleast_1d(nf)


def section(sheet):
    sweeps = {corner: noise_sweep(sheet.spec_folder / "noise" / corner) for corner in sheet.corners}
    plot_noise(sheet.plt, sweeps, sheet.plots / "noise_figure.png",
               sheet.specs["noise_figure"]["max"])
    s11 = {corner: sheet.figures("s11", corner) for corner in sheet.corners}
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
             for corner in sheet.corners]
    header = tuple(f"NF {value:.2f} GHz (dB)" for value in swept)
    out += table(("Corner", *header, "worst S11 in band (dB)", "S11 at 2.44 GHz (dB)"), lines)
    return out + ["", sheet.picture("Noise figure", "noise_figure.png"), ""]

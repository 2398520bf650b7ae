# ------------------------------------------------------------
# gain.py : conversion gain across the band
# ------------------------------------------------------------
from doc.datasheet import BAND_CENTRE_GHZ, BAND_HIGH_GHZ, BAND_LOW_GHZ
from doc.datasheet.markdown import SECTIONS, number, table
from doc.datasheet.plots import plot_gain


def section(sheet):
    gains = {}
    for corner in sheet.corners:
        edge = sheet.figures("edges", corner)
        wake = sheet.figures("wake", corner)
        gains[corner] = [(BAND_LOW_GHZ, edge["gain_low_db"]), (BAND_CENTRE_GHZ, wake["gain_db"]),
                         (BAND_HIGH_GHZ, edge["gain_high_db"])]
    typical = sheet.figures("typical", "tt")["gain_db"]
    plot_gain(sheet.plt, gains, sheet.plots / "gain_band.png", sheet.specs["gain"]["min"])
    out = [SECTIONS[5], "",
           "Conversion gain is the lesser of I and Q, differential baseband amplitude over the "
           "tone's amplitude at RFIN, with the LO at the band edges (edges bench) and at "
           "2.44 GHz after a wake-up (wake bench). All are extracted figures. The table below "
           "holds the values plotted.", ""]
    out += table(("Corner", "2.400 GHz (dB)", "2.44 GHz (dB)", "2.4835 GHz (dB)"),
                 [(corner, *(number(db) for _, db in points)) for corner, points in gains.items()])
    return out + ["", f"The typical bench, which starts the receiver enabled rather than from "
                  f"sleep, gives {typical:.2f} dB at tt and 2.44 GHz.", "",
                  sheet.picture("Conversion gain across the band", "gain_band.png"), ""]

# ------------------------------------------------------------
# pins.py : pin table, checked against the macro
# ------------------------------------------------------------
import re

from doc.datasheet import ROOT, DatasheetError
from doc.datasheet.markdown import SECTIONS, table

PINS = (
    ("RFIN", "input", "RF from a 50 ohm port, DC-blocked inside"),
    ("IP, IN", "output", "differential I baseband, 0 V asleep"),
    ("QP, QN", "output", "differential Q baseband, 0 V asleep"),
    ("VTC", "input", "coarse tune, 0 to 1.8 V"),
    ("VTF", "input", "fine tune, 0 to 1.8 V"),
    ("IREF", "input", "20 uA reference current, sunk by the macro"),
    ("CLK", "input", "32 MHz sequencer clock"),
    ("PD", "input", "power-down, high asleep; high while VDD comes up (no power-on reset)"),
    ("READY", "output", "high once I and Q at IP to QN are settled"),
    ("READY_BB", "output", "high once the filtered baseband outputs are settled"),
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "supply", "ground"),
)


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


def section(sheet):
    check_pins()
    return ([SECTIONS[1], "", "The pins of the macro are listed in the table below.", ""]
            + table(("Pin", "Direction", "Function"), PINS) + [""])

# ------------------------------------------------------------
# conditions.py : operating conditions and sign-off corners
# ------------------------------------------------------------
import re

from doc.datasheet import ROOT, DatasheetError
from doc.datasheet.markdown import SECTIONS, table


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


def section(sheet):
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
                  for c in sheet.rx_config["corner"]]) + [""]
    return out

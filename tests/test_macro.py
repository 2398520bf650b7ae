# ------------------------------------------------------------
# test_macro.py : macro pins and its bench include
# ------------------------------------------------------------
import re

from doc.datasheet import ROOT
from doc.datasheet.pins import PINS, check_pins, macro_ports

# lines the two bench includes must share
SHARED = ("VDD", "RLIP", "CLIP", "RLIN", "CLIN", "RLQP", "CLQP", "RLQN", "CLQN",
          "VRF", "RRF", "IREF", "RVTC", "RVTF")


def readme_pins():
    text = (ROOT / "README.md").read_text()
    section = text[text.index("## 2. Pins"):text.index("## 3.")]
    rows = re.findall(r"^\| ([A-Z_, ]+) \| (?:supply|input|output) \|", section, re.M)
    return {pin for row in rows for pin in row.split(", ")}


def elements(name):
    text = (ROOT / "benches" / name).read_text()
    return {line.split()[0]: " ".join(line.split()) for line in text.splitlines()
            if line.strip() and line[0] not in "*.+"}


def test_readme_pins_are_macro_ports():
    assert readme_pins() == set(macro_ports())


def test_datasheet_pins_are_macro_ports():
    check_pins()
    assert len(macro_ports()) == sum(len(names.split(", ")) for names, _, _ in PINS)


def test_macro_bench_matches_rx_bench():
    rx, macro = elements("rx_bench.inc"), elements("macro_bench.inc")
    for name in SHARED:
        assert macro[name] == rx[name], name


def test_noise_reaches_macro_tanks():
    from meas.rx import MACRO_TANKS
    from meas.tank_noise import deck_lines
    text = "\n".join(deck_lines(MACRO_TANKS, 1, [(0.0, 1e-9)]))
    for node in ("lip", "lin", "lqp", "lqn"):
        assert f" xmacro.xrx.{node} " in text
    assert "XMACRO" in elements("macro_bench.inc")

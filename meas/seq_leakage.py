# ------------------------------------------------------------
# seq_leakage.py : sequencer leakage estimate from Liberty
# ------------------------------------------------------------
"""Leakage of the synthesised sequencer at ff, 100 C, 1.95 V, from Liberty.

ngspice runs the sequencer as a d_cosim model, which draws no supply
current, so the sleep bench adds this estimate: Yosys maps rtl/seq.sv onto
sky130_fd_sc_hd, and the cells' cell_leakage_power (nW) is summed and
divided by the library's voltage. It is an estimate from the kit's tables,
not a simulation, and is printed as such (seq_leak_ua_estimate).
"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY_IN_KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"


def cell_leakage(text):
    """cell name -> cell_leakage_power in the library's unit."""
    found = {}
    for match in re.finditer(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)cell_leakage_power\s*:\s*([-\d.eE+]+)', text, re.S):
        found[match[1]] = float(match[3])
    return found


def liberty():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("seq_leakage: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], LIBERTY_IN_KIT)


def mapped_cells(path):
    """Cell counts of the sequencer mapped onto the library."""
    with tempfile.TemporaryDirectory() as folder:
        script = (f"read_slang {ROOT / 'rtl/seq.sv'}; synth -top seq; "
                  f"dfflibmap -liberty {path}; abc -liberty {path}; opt_clean; "
                  f"tee -o {folder}/stat.txt stat")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                              env=os.environ | {"TMPDIR": "/tmp"})
        if done.returncode != 0:
            raise SystemExit(f"seq_leakage: yosys failed: {done.stderr.strip()[-400:]}")
        stat = Path(folder, "stat.txt").read_text()
    counts = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+.*?(sky130_fd_sc_hd__\w+)\s*$", stat, re.M)}
    if not counts:
        raise SystemExit("seq_leakage: no mapped cell in the Yosys statistics")
    return counts


def main():
    path = liberty()
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1nW"', text)
    volts = re.search(r"nom_voltage\s*:\s*([\d.]+)", text)
    if not unit or not volts:
        raise SystemExit(f"seq_leakage: {path} gives no nW leakage unit or voltage")
    leakage = cell_leakage(text)
    counts = mapped_cells(path)
    missing = [name for name in counts if name not in leakage]
    if missing:
        raise SystemExit(f"seq_leakage: no leakage for {', '.join(missing)}")
    total_nw = sum(count * leakage[name] for name, count in counts.items())
    estimate_ua = total_nw / float(volts[1]) / 1e3
    print(f"seq_cells = {sum(counts.values())}")
    print(f"seq_leak_ua_estimate = {estimate_ua:.4g}")
    return estimate_ua


if __name__ == "__main__":
    main()

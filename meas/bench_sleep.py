# ------------------------------------------------------------
# bench_sleep.py : sleep current post, with the sequencer estimate
# ------------------------------------------------------------
"""Prints idd_ua: the simulated supply current asleep plus the sequencer's
Liberty leakage estimate, which the d_cosim model cannot draw."""

import os
from pathlib import Path

import numpy as np

from meas.raw import read_raw
from meas.seq_leakage import main as seq_estimate

WINDOW = (200e-9, 300e-9)


def main():
    data = read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "sleep.raw")
    t, current = data["time"], -data["i(vdd)"]
    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if t[-1] < WINDOW[1] or inside.sum() < 10:
        raise SystemExit("bench_sleep: the run does not cover its averaging window")
    analog_ua = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * 1e6
    estimate = seq_estimate()
    print(f"idd_ua = {analog_ua + estimate:.4g}")


if __name__ == "__main__":
    main()

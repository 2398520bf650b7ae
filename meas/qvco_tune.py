# ------------------------------------------------------------
# qvco_tune.py : post script of the QVCO tune bench
# ------------------------------------------------------------
"""Figures of benches/qvco_tune.sp from qvco_tune.raw in $SIGNOFF_DIR.

The deck holds eleven tune steps of T_HOLD after a first step that ends at
T_START. The LO frequency of each step is counted over its last
MEASURE_WINDOW, where the I tank must oscillate steadily and the frequency
must have settled: the counts over the window's two halves agree within
SETTLED_HZ. The pins sit a few mV off their sources, because the varactor
junctions rectify part of the LO into the 1 kohm, and the largest offset is
printed. Anything else makes the script exit non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .raw import read_raw
from .signal import frequency
from .valid import InvalidRun, check_tanks

__all__ = ["main", "step_frequencies", "tune_figures", "STEPS"]

T_START = 150e-9
T_HOLD = 80e-9
MEASURE_WINDOW = 10e-9
SETTLED_HZ = 1e6

# (VTC, VTF) of each step, as in the deck
STEPS = ((0.0, 0.9), (0.3, 0.9), (0.6, 0.9), (0.9, 0.9), (1.2, 0.9),
         (1.5, 0.9), (1.8, 0.9), (1.8, 1.8), (0.9, 1.8), (0.9, 0.0),
         (0.0, 0.0))
COARSE = range(0, 7)


def step_frequencies(data):
    """LO frequency in Hz at the end of every step, and the largest pin offset."""
    t = data["time"]
    vi = data["v(lip)"] - data["v(lin)"]
    result, offset = [], 0.0
    for k, (vtc, vtf) in enumerate(STEPS):
        t1 = T_START + k * T_HOLD
        t0 = t1 - MEASURE_WINDOW
        tm = 0.5 * (t0 + t1)
        second = (t >= tm) & (t <= t1)
        for name, target in (("v(vtc)", vtc), ("v(vtf)", vtf)):
            offset = max(offset, abs(float(np.mean(data[name][second])) - target))
        try:
            check_tanks(t, vi, t0, t1)
        except InvalidRun as error:
            raise InvalidRun(f"step {k}: {error}") from None
        drift = frequency(t, vi, tm, t1) - frequency(t, vi, t0, tm)
        if abs(drift) > SETTLED_HZ:
            raise InvalidRun(f"step {k}: LO moves {drift * 1e-6:.2f} MHz within "
                             f"its window")
        result.append(frequency(t, vi, t0, t1))
    return result, offset


def tune_figures(f):
    """Named figures from the step frequencies (Hz)."""
    coarse = np.array([f[k] for k in COARSE])
    volts = np.array([STEPS[k][0] for k in COARSE])
    kvco = np.diff(coarse) / np.diff(volts)
    return {
        "f_min_mhz": f[0] * 1e-6,
        "f_max_mhz": f[6] * 1e-6,
        "f_both_low_mhz": f[10] * 1e-6,
        "f_both_high_mhz": f[7] * 1e-6,
        "f_centre_mhz": f[3] * 1e-6,
        "fine_low_pct": (f[9] / f[3] - 1) * 100,
        "fine_high_pct": (f[8] / f[3] - 1) * 100,
        "kvco_max_mhz_v": float(np.max(kvco)) * 1e-6,
        "kvco_min_mhz_v": float(np.min(kvco)) * 1e-6,
        "kvco_ratio": float(np.max(kvco) / np.min(kvco)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f, offset = step_frequencies(read_raw(folder / "qvco_tune.raw"))
    for (vtc, vtf), value in zip(STEPS, f):
        print(f"f_vtc{vtc * 10:02.0f}_vtf{vtf * 10:02.0f}_mhz = {value * 1e-6:.2f}")
    for name, value in tune_figures(f).items():
        print(f"{name} = {value:.3f}")
    print(f"pin_offset_mv = {offset * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InvalidRun as error:
        sys.exit(f"qvco_tune: invalid run: {error}")

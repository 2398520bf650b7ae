# ------------------------------------------------------------
# bench_noise.py : noise figure post for the noise bench
# ------------------------------------------------------------
"""Reads noise.raw and gain.raw of one noise run and prints nf_db at 2.44 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.noise import noise_figure_db
from meas.raw import read_raw

CENTRE_HZ = 2.44e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    noise = read_raw(folder / "noise.raw")
    gain = read_raw(folder / "gain.raw")

    # same sweep in both runs
    frequency = np.real(noise["frequency"])
    if not np.allclose(frequency, np.real(gain["frequency"])):
        sys.exit("noise and gain runs swept other frequencies")
    index = int(np.argmin(abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e6:
        sys.exit(f"the sweep holds no point at {CENTRE_HZ / 1e9:.2f} GHz")

    nf = noise_figure_db(np.real(noise["onoise_spectrum"]), gain["gain"])
    print(f"nf_db = {nf[index]:.4f}")
    print(f"nf_worst_band_db = {max(nf):.4f}")


if __name__ == "__main__":
    main()

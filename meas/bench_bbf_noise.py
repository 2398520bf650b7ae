# ------------------------------------------------------------
# bench_bbf_noise.py : filter input noise from the bbf_noise bench
# ------------------------------------------------------------
"""Refers the filter's own output noise to its input pins at 500 kHz.

The bench's source is the mixer, whose noise is not the filter's: only the
contributions of devices inside the filter instance are summed.  Every poly
resistor of the filter must make noise, or the run is refused.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from meas.raw import read_raw

INSTANCE = "xf"
SPOT_HZ = 5e5

_CONTRIBUTION = re.compile(
    r"^onoise[._](?P<kind>[mr])\.(?P<path>[a-z0-9_.]+?)\."
    r"(?P<leaf>msky130_fd_pr__[np]fet_01v8|rbody|rhead)$")


def contributions(noise, instance=INSTANCE):
    """Noise power at the output of each device under instance, V^2/Hz."""
    powers = {}
    for name, values in noise.items():
        match = _CONTRIBUTION.match(name)
        if not match:
            continue
        path = match.group("path").split(".")
        if path[0] != instance or len(path) < 2:
            continue
        device = ".".join(path[1:])
        density = float(np.real(values[0]))
        powers[device] = powers.get(device, 0.0) + density ** 2
    return powers


def input_noise(noise, gain, instance=INSTANCE):
    """Input-referred noise (V/sqrt(Hz)) and the contributions it sums."""
    if "frequency" not in noise or "gain" not in gain:
        raise ValueError("noise or gain vector missing")
    frequency = float(np.real(noise["frequency"][0]))
    if abs(frequency - SPOT_HZ) > 1.0:
        raise ValueError(f"noise run at {frequency:g} Hz, not {SPOT_HZ:g} Hz")
    magnitude = abs(complex(gain["gain"][0]))
    if not magnitude > 0:
        raise ValueError("zero gain from the pins")
    powers = contributions(noise, instance)
    if not powers:
        raise ValueError(f"no noise contribution under {instance}")
    return np.sqrt(sum(powers.values())) / magnitude, powers, magnitude


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    noise = read_raw(folder / "bbf_noise.raw")
    gain = read_raw(folder / "bbf_gain.raw")
    try:
        total, powers, magnitude = input_noise(noise, gain)
    except ValueError as error:
        sys.exit(f"bbf noise: {error}")

    # poly resistors, listed once
    resistors = {name: power for name, power in powers.items() if name.startswith("xr")}
    quiet = sorted(name for name, power in resistors.items() if not power > 0)
    print("filter resistors, input-referred nV/sqrt(Hz):")
    for name in sorted(resistors, key=resistors.get, reverse=True):
        print(f"  {name:<8} {np.sqrt(resistors[name]) / magnitude * 1e9:.3f}")
    if not resistors or quiet:
        sys.exit(f"bbf noise: resistors without noise: {quiet or 'none found'}")

    print(f"noise_nv = {total * 1e9:.4f}")
    print(f"resistor_noise_nv = {np.sqrt(sum(resistors.values())) / magnitude * 1e9:.4f}")
    print(f"noise_gain_db = {20 * np.log10(magnitude):.4f}")


if __name__ == "__main__":
    main()

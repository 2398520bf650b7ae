# ------------------------------------------------------------
# make_startup_noise.py : seeded tank noise for the start-up bench
# ------------------------------------------------------------
"""Writes benches/startup_noise.inc: one seeded noise current across each tank.

ngspice devices are silent in a transient, so the QVCO of benches/startup.sp
starts from these currents alone. Each is white Gaussian noise with the tank's
equivalent current noise density DENSITY (A/sqrt(Hz)), a new sample every STEP
seconds over WINDOW seconds from START (the rising edge of EN in the deck):
samples STEP apart carry a bandwidth of 1/(2 STEP), so sigma = DENSITY/sqrt(2 STEP).

DENSITY: ngspice .noise at tt, EN high, VTC = VTF = 0.9 V, both mixers as LO
load, output v(lip,lin), input a 1 A AC current across LIP-LIN, at 2.44 GHz:
inoise_spectrum = 2.32e-11 A/sqrt(Hz) (onoise 2.53 nV/sqrt(Hz) on |Z| = 109 ohm).
"""

from pathlib import Path

import numpy as np

SEED = 20261223
DENSITY = 2.32e-11
STEP = 10e-12
WINDOW = 20e-9
START = 2e-9
TANKS = (("I", "lip", "lin"), ("Q", "lqp", "lqn"))


def pwl(values):
    points = [f"0 0 {START:.4g} 0"]
    for k, value in enumerate(values):
        points.append(f"{START + (k + 1) * STEP:.6g} {value:.4g}")
    points.append(f"{START + (len(values) + 1) * STEP:.6g} 0")
    lines, row = [], []
    for point in points:
        row.append(point)
        if len(row) == 8:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return lines


def main():
    generator = np.random.default_rng(SEED)
    sigma = DENSITY / np.sqrt(2 * STEP)
    count = int(round(WINDOW / STEP))
    rule = "* " + "-" * 60
    text = [rule, "* startup_noise.inc : seeded tank noise currents, generated", rule,
            "* Written by benches/make_startup_noise.py; do not edit.",
            f"* seed {SEED}, {DENSITY:.3g} A/sqrt(Hz) per tank, sigma {sigma * 1e6:.3g} uA,",
            f"* {STEP * 1e12:.0f} ps steps over {WINDOW * 1e9:.0f} ns from {START * 1e9:.0f} ns (EN rising)"]
    for name, plus, minus in TANKS:
        # current from minus through the source into plus
        text.append(f"INOISE{name} {minus} {plus} PWL(")
        text += pwl(sigma * generator.standard_normal(count))
        text.append("+ )")
    Path(__file__).with_name("startup_noise.inc").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()

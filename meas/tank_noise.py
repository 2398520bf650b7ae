# ------------------------------------------------------------
# tank_noise.py : seeded QVCO start-up noise, windowed
# ------------------------------------------------------------
"""Seeded noise currents across the QVCO tanks, on only while the QVCO starts.

ngspice devices are silent in a transient, so a QVCO deck starts from these
currents alone. Each tank gets a Norton source: a PWL voltage behind 2 x 1 Mohm
across the tank. Outside its windows the PWL is flat at zero, so it puts no
breakpoints into the measured windows, where a new sample every STEP would
otherwise set the time step (about 2 ps against 5 ps).

Within a window a new Gaussian sample comes every STEP, joined linearly. Such
a signal has a one-sided density of 2 sigma^2 STEP below 1 / STEP, so a tank
current density DENSITY needs sigma = DENSITY / sqrt(2 STEP).

DENSITY is ngspice .noise at tt with EN high, VTC = VTF = 0.9 V and both
mixers as the LO load: inoise_spectrum of a 1 A AC current across LIP-LIN,
output v(lip,lin), at 2.44 GHz.

Samples 25 ps apart carry the density to 2.44 GHz within 0.1 dB (the
linear joins weigh it by sinc^4(f STEP)) and set far fewer breakpoints than
the 10 ps of the earlier whole-run noise. STEP is 24.973 ps, not 25 ps, and
every window starts 1.234 ps past the time asked for: a sample falling on
another source's breakpoint (deck edges lie on a 10 ps grid) can stop
ngspice with "Timestep too small".
"""

import numpy as np

DENSITY = 2.45e-11
STEP = 24.973e-12
SERIES = 1e6
OFFSET = 1.234e-12
TANKS = (("I", "lip", "lin"), ("Q", "lqp", "lqn"))


def sigma():
    """Standard deviation of the tank current, A."""
    return DENSITY / np.sqrt(2 * STEP)


def samples(seed, windows):
    """PWL times and EMF values of one source: zero outside the windows."""
    rng = np.random.default_rng(seed)
    emf = 2 * SERIES * sigma()
    times, values = [0.0], [0.0]
    last = 0.0
    for on, off in windows:
        start = on + OFFSET
        if start <= last or off <= start + 2 * STEP:
            raise ValueError(f"noise window [{on:.4g}, {off:.4g}] s overlaps or is too short")
        count = int((off - start) / STEP)
        grid = start + STEP * np.arange(count + 1)
        draw = rng.normal(0.0, emf, count + 1)
        draw[0] = draw[-1] = 0.0
        times += list(grid)
        values += list(draw)
        last = grid[-1]
    return np.array(times), np.array(values)


def pwl_text(name, plus, minus, times, values):
    """One voltage source with its PWL, eight points a line."""
    pairs = [f"{t:.7e} {v:.5g}" for t, v in zip(times, values)]
    lines = [f"{name} {plus} {minus} DC 0 PWL("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return lines


def deck_lines(prefix, seed, windows):
    """Noise sources across both tanks of the core under prefix (such as "xrx.")."""
    sig = sigma()
    text = [f"* tank noise: {DENSITY:.3g} A/sqrt(Hz) a tank, sigma {sig * 1e6:.3g} uA, "
            f"{STEP * 1e12:.3f} ps samples, seed {seed}, windows "
            + ", ".join(f"{on * 1e9:.1f} to {off * 1e9:.1f} ns" for on, off in windows)]
    for number, (tank, plus, minus) in enumerate(TANKS):
        times, values = samples(seed * 2 + number, windows)
        text += pwl_text(f"VNOISE{tank}", f"noise{tank}p", f"noise{tank}n", times, values)
        text.append(f"RNOISE{tank}P noise{tank}p {prefix}{plus} {SERIES:.0e}")
        text.append(f"RNOISE{tank}N noise{tank}n {prefix}{minus} {SERIES:.0e}")
    return text

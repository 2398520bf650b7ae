# ------------------------------------------------------------
# plots.py : figures of the datasheet
# ------------------------------------------------------------
import numpy as np

from doc.datasheet import BAND_HIGH_GHZ, BAND_LOW_GHZ, DatasheetError

PLOT_DPI       = 100
PLOT_BYTES_MAX = 100_000


def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": PLOT_DPI, "figure.dpi": PLOT_DPI})
    return plt


def save(plt, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > PLOT_BYTES_MAX:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PLOT_BYTES_MAX}")


def plot_gain(plt, gains, path, limit):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, points in gains.items():
        x = [ghz for ghz, _ in points]
        axes.plot(x, [db for _, db in points], marker="o", label=corner)
    axes.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_xlabel("LO frequency (GHz), tone at LO + 10 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(ncol=4, fontsize=7)
    save(plt, figure, path)


def plot_tuning(plt, edges, crossings, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner, steps in edges.items():
        curve = [(vtc, f) for vtc, vtf, f in steps[1:-1]]
        line, = axes.plot(*zip(*curve), marker="o", label=corner)
        axes.plot([0.0, 1.8], [steps[0][2], steps[-1][2]], linestyle="none", marker="v",
                  color=line.get_color())
    for corner, steps in crossings.items():
        curve = sorted((vtc, f) for vtc, vtf, f in steps if vtf == 0.9)
        axes.plot(*zip(*curve), linestyle=":", color="grey", linewidth=0.8)
    for ghz in (BAND_LOW_GHZ, BAND_HIGH_GHZ):
        axes.axhline(ghz * 1e3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VTC (V), VTF 0.9 V; triangles at VTC = VTF = 0 and 1.8 V")
    axes.set_ylabel("LO frequency (MHz)")
    axes.legend(ncol=3, fontsize=7)
    save(plt, figure, path)


def plot_wake(plt, data, path):
    t = data["time"]
    pd = data["v(pd)"]
    fall = t[np.nonzero(pd < 0.5 * pd.max())[0][0]]
    grid = np.arange(max(t[0], fall - 50e-9), t[-1], 0.25e-9)
    figure, (logic, base) = plt.subplots(2, 1, figsize=(5.5, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    x = (grid - fall) * 1e9
    logic.plot(x, np.interp(grid, t, pd), label="PD")
    logic.plot(x, np.interp(grid, t, data["v(ready)"]), label="READY")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    for name, pos, neg in (("I", "v(ip)", "v(in)"), ("Q", "v(qp)", "v(qn)")):
        base.plot(x, 1e3 * np.interp(grid, t, data[pos] - data[neg]), linewidth=0.8, label=name)
    base.set_xlabel("time from PD falling (ns)")
    base.set_ylabel("baseband, differential (mV)")
    base.legend(fontsize=7, loc="upper left")
    save(plt, figure, path)


def plot_noise(plt, sweeps, path, limit):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (ghz, nf) in sweeps.items():
        axes.plot(ghz, nf, marker="o", label=corner)
    axes.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_ylim(1.0, limit + 0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB), schematic")
    axes.legend(ncol=4, fontsize=7, loc="lower right")
    save(plt, figure, path)


def plot_compression(plt, curves, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (levels, gains, p1db) in curves.items():
        line, = axes.plot(levels, gains, marker="o", label=corner)
        if p1db is not None:
            axes.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7)
    save(plt, figure, path)

# ------------------------------------------------------------
# wake.py : wake-up at the slowest corner
# ------------------------------------------------------------
from doc.datasheet.characteristics import worst
from doc.datasheet.markdown import SECTIONS
from doc.datasheet.plots import plot_wake
from doc.datasheet.run import bench_figures, read_values
from meas.raw import read_raw


def section(sheet):
    values = [item for item in read_values(sheet.run, "rx").get("wake", [])
              if "sample" not in item[0]]
    slowest, wake_ns = worst(values, "max")
    folder = sheet.spec_folder / "wake" / slowest
    plot_wake(sheet.plt, read_raw(folder / "wake.raw"), sheet.plots / "wake.png")
    timing = bench_figures(folder)
    return [SECTIONS[7], "",
            f"The wake-up below is the one at {slowest}, the corner with the longest wake "
            f"({wake_ns:.1f} ns, extracted). The receiver sleeps with the clock stopped, the "
            f"clock starts two cycles before PD falls, the sequencer enables bias, QVCO and "
            f"mixers in turn, and READY rises {timing['ready_ns']:.1f} ns after PD falls. "
            f"I and Q are within 1 dB of their settled amplitude {timing['settle_ns']:.1f} ns "
            f"after PD falls, {timing['ready_margin_ns']:.1f} ns before READY. The wake time "
            "is the later of the two.", "",
            sheet.picture(f"Wake-up at {slowest}", "wake.png"), ""]

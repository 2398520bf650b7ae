# ------------------------------------------------------------
# mismatch.py : edges bench over the mismatch samples
# ------------------------------------------------------------
import numpy as np

from doc.datasheet import DatasheetError
from doc.datasheet.characteristics import worst
from doc.datasheet.markdown import SECTIONS, number, table
from doc.datasheet.run import bench_figures


def section(sheet):
    edges = sheet.spec_folder / "edges"
    samples = sorted(edges.glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not samples:
        raise DatasheetError(f"no mismatch samples in {edges}")
    sampled = [bench_figures(folder) for folder in samples]
    nominal = sheet.figures("edges", "tt")
    wanted = (("phase_low_deg", "I/Q phase error at 2.400 GHz (deg)", "max"),
              ("phase_high_deg", "I/Q phase error at 2.4835 GHz (deg)", "max"),
              ("gain_low_db", "conversion gain at 2.400 GHz (dB)", "min"),
              ("gain_high_db", "conversion gain at 2.4835 GHz (dB)", "min"),
              ("f_min_mhz", "lowest LO frequency (MHz)", "max"),
              ("f_max_mhz", "highest LO frequency (MHz)", "min"))
    lines = []
    for key, about, bound in wanted:
        values = [(folder.name.split("_")[-1], figures[key])
                  for folder, figures in zip(samples, sampled)]
        spread = np.array([value for _, value in values])
        index, value = worst(values, bound)
        lines.append((about, number(nominal[key]), number(spread.mean()),
                      number(spread.std(ddof=1), 3), number(value), index))
    out = [SECTIONS[4], "",
           f"The edges bench ran {len(samples)} fixed-seed mismatch samples at tt on the "
           "extracted core. The table gives their mean, their sample standard deviation and "
           "the worst sample, beside the tt run without mismatch. A merged device of the "
           "extracted core draws one mismatch sample for all its fingers.", ""]
    return out + table(("Figure", "tt, no mismatch", "Mean", "Standard deviation", "Worst",
                        "Worst sample"), lines) + [""]

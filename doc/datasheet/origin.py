# ------------------------------------------------------------
# origin.py : the run and commit behind every figure
# ------------------------------------------------------------
import os

from doc.datasheet import ROOT
from doc.datasheet.markdown import SECTIONS
from doc.datasheet.run import run_identity


def section(sheet):
    identity = run_identity(sheet.run, [sheet.rx_report, sheet.qvco_report])
    where = os.path.relpath(sheet.run, ROOT)
    where = f"`{where}`" if not where.startswith("..") else "a build folder outside this clone"
    commit = f"commit {identity['commit']}" if identity["commit"] else "an unknown commit"
    return [SECTIONS[11], "",
            f"Every figure above comes from the `signoff run` of {commit} that finished at "
            f"{identity['date']}, read from {where}. {identity['how']}", ""]

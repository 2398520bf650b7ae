# ------------------------------------------------------------
# layout.py : picture of the drawn QVCO core
# ------------------------------------------------------------
from doc.datasheet.markdown import SECTIONS


def section(sheet):
    return [SECTIONS[10], "",
            "The QVCO core is drawn by `layout/qvco_core.py` and extracted with Magic "
            "(capacitance only). Its coils are outside the core. The picture is made by "
            "`make layout-plot`.", "",
            sheet.picture("QVCO core layout", "qvco_core.png"), ""]

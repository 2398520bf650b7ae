# ------------------------------------------------------------
# markdown.py : headings, tables and numbers of the sheet
# ------------------------------------------------------------
from doc.datasheet import DatasheetError

SECTIONS = (
    "## 1. Description",
    "## 2. Pins",
    "## 3. Operating conditions",
    "## 4. Electrical characteristics",
    "## 5. Mismatch",
    "## 6. Conversion gain across the band",
    "## 7. Tuning",
    "## 8. Wake-up",
    "## 9. Noise figure and input match",
    "## 10. Gain against input level",
    "## 11. Layout",
    "## 12. Run",
)


def number(value, digits=4):
    if value is None:
        return "-"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def check_sections(text):
    """Every numbered section present, in order."""
    position = 0
    for heading in SECTIONS:
        found = text.find("\n" + heading + "\n", position)
        if found < 0:
            raise DatasheetError(f"the datasheet has no section '{heading}' in its place")
        position = found
    return True

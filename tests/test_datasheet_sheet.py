# ------------------------------------------------------------
# test_datasheet_sheet.py : datasheet assembly and its sections
# ------------------------------------------------------------
import pytest

from doc.datasheet import DatasheetError
from doc.datasheet.markdown import SECTIONS, check_sections
from doc.datasheet.sheet import generate


def full_text():
    return "\n" + "\n\ntext\n\n".join(SECTIONS) + "\n"


# ---- missing run ----

def test_generate_without_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        generate(tmp_path, tmp_path, tmp_path / "datasheet.md", tmp_path / "plots")
    assert not (tmp_path / "datasheet.md").exists()


# ---- sections ----

def test_all_sections_pass():
    assert check_sections(full_text())


@pytest.mark.parametrize("dropped", SECTIONS)
def test_missing_section_fails(dropped):
    text = full_text().replace("\n" + dropped + "\n", "\n")
    with pytest.raises(DatasheetError, match="no section"):
        check_sections(text)


def test_sections_out_of_order_fail():
    text = full_text()
    first, second = SECTIONS[3], SECTIONS[4]
    text = text.replace(first, "@").replace(second, first).replace("@", second)
    with pytest.raises(DatasheetError):
        check_sections(text)

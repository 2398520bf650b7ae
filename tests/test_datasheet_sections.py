# ------------------------------------------------------------
# test_datasheet_sections.py : helpers of the datasheet's sections
# ------------------------------------------------------------
import pytest

from doc.datasheet import ROOT, DatasheetError
from doc.datasheet.characteristics import nearest_edge, worst
from doc.datasheet.compression import compression_from_record
from doc.datasheet.tuning import deck_params


# ---- worst value ----

VALUES = [("tt", 38.9), ("ss_cold", 36.3), ("ff_hot_lv", 31.5), ("ss_hot", 34.2)]


@pytest.mark.parametrize("values", [VALUES, VALUES[::-1]])
def test_worst_of_min_row_is_least(values):
    assert worst(values, "min") == ("ff_hot_lv", 31.5)


@pytest.mark.parametrize("values", [VALUES, VALUES[::-1]])
def test_worst_of_max_row_is_greatest(values):
    assert worst(values, "max") == ("tt", 38.9)


def test_worst_of_negative_values():
    values = [("tt", -22.8), ("ss_cold_lo", -13.5), ("ff_hot", -14.6)]
    assert worst(values, "max") == ("ss_cold_lo", -13.5)
    assert worst(values[::-1], "max") == ("ss_cold_lo", -13.5)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst([], "max")


# ---- tuning ----

def test_deck_params_last_assignment_wins(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param vdd=1.8 c0=0.0  c1=0.3\n.param t_hold=20n\n"
                    ".param c1=0.36\n.param t_hold=6e-08\n")
    params = deck_params(deck)
    assert params["c0"] == 0.0
    assert params["c1"] == 0.36
    assert params["t_hold"] == 6e-08


# ---- compression ----

def test_compression_record_table():
    curves = compression_from_record(ROOT / "doc" / "compression.md")
    assert list(curves) == ["tt", "ff_hot_lv"]
    levels, gains, _ = curves["tt"]
    assert levels[0] == -70 and levels[-1] == -25
    assert len(gains) == len(levels)


def test_window_row_takes_the_value_nearest_either_edge():
    values = [("tt", 0.975), ("ss_hot", 1.33), ("ff_hot_lv", 0.731)]
    assert nearest_edge(values, 0.7, 1.4) == ("ff_hot_lv", 0.731)
    assert nearest_edge(list(reversed(values)), 0.7, 1.4) == ("ff_hot_lv", 0.731)
    assert nearest_edge([("tt", 0.975), ("ss_hot", 1.38), ("ff_hot_lv", 0.731)], 0.7, 1.4) \
        == ("ss_hot", 1.38)


def test_window_row_outside_its_limits_is_worst():
    assert nearest_edge([("tt", 1.0), ("ss_cold", 1.5)], 0.7, 1.4) == ("ss_cold", 1.5)


def test_window_row_with_no_values_fails():
    with pytest.raises(DatasheetError):
        nearest_edge([], 0.7, 1.4)


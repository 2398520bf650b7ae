# ------------------------------------------------------------
# test_datasheet.py : datasheet generator
# ------------------------------------------------------------
import hashlib
import json
import subprocess

import pytest

from meas.datasheet import (ROOT, SECTIONS, DatasheetError, check_sections,
                            compression_from_record, core_netlist, deck_params, generate, load_report, row_status, run_identity,
                            worst, write_stamp)


def full_text():
    return "\n" + "\n\ntext\n\n".join(SECTIONS) + "\n"


# ---- missing inputs ----

def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        load_report(tmp_path, "rx")


def test_generate_without_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        generate(tmp_path, tmp_path, tmp_path / "datasheet.md", tmp_path / "plots")
    assert not (tmp_path / "datasheet.md").exists()


def test_report_without_verdict_fails(tmp_path):
    (tmp_path / "rx").mkdir()
    (tmp_path / "rx" / "report.json").write_text(json.dumps({"figures": {}, "checks": {}, "inputs": {}}))
    with pytest.raises(DatasheetError, match="verdict"):
        load_report(tmp_path, "rx")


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


# ---- report and run folders ----

def test_row_not_measured_is_never_met():
    report = {"checks": {"spec": {
        "items": [{"name": "model_gain", "status": "fail", "text": "no bench",
                   "pending": "no model bench yet"}],
        "notes": ["stretch row iip3, not measured: there is no [[bench]] named model yet",
                  "stretch row s11, met on the schematic: -13.5 dB (at most -10) at ss_cold_lo"]}}}
    status = row_status(report)
    assert status["model_gain"] == ("fail", "no model bench yet")
    assert status["iip3"] == ("not run", "there is no [[bench]] named model yet")
    assert status["s11"][0] == "pass"


def test_deck_params_last_assignment_wins(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param vdd=1.8 c0=0.0  c1=0.3\n.param t_hold=20n\n"
                    ".param c1=0.36\n.param t_hold=6e-08\n")
    params = deck_params(deck)
    assert params["c0"] == 0.0
    assert params["c1"] == 0.36
    assert params["t_hold"] == 6e-08


def test_core_netlist_ignores_capacitor_names(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    body = ".subckt qvco_core A B\nX1 A B B B sky130_fd_pr__nfet_01v8 l=0.15 w=1\n{}\n.ends\n"
    first.write_text(body.format("C0 A B 1f\nC1 B VSS 2f"))
    second.write_text(body.format("C7 VSS B 2f\nC3 B A 1f"))
    assert core_netlist(first) == core_netlist(second)
    second.write_text(body.format("C7 VSS B 2f\nC3 B A 1.5f"))
    assert core_netlist(first) != core_netlist(second)


# ---- run identity ----

def fake_run(folder, digest):
    for name in ("rx", "qvco"):
        (folder / "signoff" / name).mkdir(parents=True)
        report = {"verdict": "PASS", "figures": {}, "checks": {},
                  "inputs": {"benches/../README.md": digest, "build/layout/core.gds": "0"}}
        (folder / "signoff" / name / "report.json").write_text(json.dumps(report))
    return folder / "signoff"


def test_stamped_run_names_its_commit(tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    readme = subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:README.md"],
                            capture_output=True).stdout
    run = tmp_path / "signoff"
    write_stamp(run)
    run = fake_run(tmp_path, hashlib.sha256(readme).hexdigest())
    reports = [load_report(run, name) for name in ("rx", "qvco")]
    identity = run_identity(run, reports)
    assert identity["commit"] == head[:7]
    assert "1 tracked input" in identity["how"]


def test_run_with_other_inputs_has_no_commit(tmp_path):
    run = tmp_path / "signoff"
    write_stamp(run)
    run = fake_run(tmp_path, "0" * 64)
    reports = [load_report(run, name) for name in ("rx", "qvco")]
    identity = run_identity(run, reports)
    assert identity["commit"] is None
    assert "cannot be told" in identity["how"]


def test_compression_record_table():
    curves = compression_from_record(ROOT / "doc" / "compression.md")
    assert list(curves) == ["tt", "ff_hot_lv"]
    levels, gains, _ = curves["tt"]
    assert levels[0] == -70 and levels[-1] == -25
    assert len(gains) == len(levels)

# ------------------------------------------------------------
# test_datasheet_run.py : datasheet's reading of runs and records
# ------------------------------------------------------------
import hashlib
import json
import subprocess

import pytest

from doc.datasheet import ROOT, DatasheetError
from doc.datasheet.crossings import core_netlist
from doc.datasheet.run import load_report, row_status, run_identity, write_stamp


# ---- missing inputs ----

def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        load_report(tmp_path, "rx")


def test_report_without_verdict_fails(tmp_path):
    (tmp_path / "rx").mkdir()
    (tmp_path / "rx" / "report.json").write_text(json.dumps({"figures": {}, "checks": {}, "inputs": {}}))
    with pytest.raises(DatasheetError, match="verdict"):
        load_report(tmp_path, "rx")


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

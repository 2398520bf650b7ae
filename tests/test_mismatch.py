# ------------------------------------------------------------
# test_mismatch.py : mismatch record from a synthetic run
# ------------------------------------------------------------
import pytest

from meas import mismatch
from meas.mismatch import estimated_yield, phase_summary, range_summary, read_run, worst

EXTRACTED = "* qvco_core, extracted by the project\n* qvco_core\n.subckt qvco_core VDD VSS LIP LIN\n"


def figures(phase_low, phase_high=1.0, gain_low=30.0, gain_high=29.0, f_min=2280.0, f_max=2580.0):
    return {"f_min_mhz": f_min, "f_max_mhz": f_max, "phase_low_deg": phase_low,
            "gain_low_db": gain_low, "phase_high_deg": phase_high, "gain_high_db": gain_high}


def make_run(root, samples, values=True):
    """samples: {(corner, number): figures, or (status, message) for a failed run}."""
    failed = False
    for (corner, number), result in samples.items():
        folder = root / "spec" / "edges" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench edges\n" + EXTRACTED)
        if isinstance(result, tuple):
            status, message = result
            (folder / "command.log").write_text("f_min_mhz = 2280\nf_max_mhz = 2580\n" + message + "\n")
            (folder / "exit_status").write_text(f"{status}\n")
            failed = True
            continue
        text = "rx: hold_low: timestep too small at t_max 5 ps\n"
        text += "".join(f"{name} = {value:.6g}\n" for name, value in result.items())
        (folder / "command.log").write_text(text)
        (folder / "exit_status").write_text("0\n")
    lines = ["row,where,value,unit,netlist"]
    if values and not failed:
        for row, name in mismatch.ROWS.items():
            for (corner, number), result in samples.items():
                value = float(f"{result[name]:.6g}")
                lines.append(f"{row},{corner} sample {number},{value!r},deg,schematic")
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return root


KNOWN = [0.5, 1.0, 1.5, 2.0, 3.5]


# ---- statistics ----

def test_known_mean_sd_worst_and_yield(tmp_path):
    run = make_run(tmp_path, {("tt", n + 1): figures(value) for n, value in enumerate(KNOWN)})
    summary = phase_summary(read_run(run, ["tt"], 5), "tt", "phase_low_deg")
    assert summary["valid"] == 5 and summary["failed"] == 0
    assert summary["mean"] == pytest.approx(1.7, abs=1e-9)
    assert summary["sd"] == pytest.approx(1.1510864, rel=1e-6)
    assert summary["worst"] == (3.5, 5)
    assert summary["over"] == 1
    assert summary["rms"] == pytest.approx(1.9874607, rel=1e-6)
    assert summary["yield"] == pytest.approx(0.86882, rel=1e-4)


def test_yield_of_a_one_degree_rms_is_three_sigma():
    rms, share = estimated_yield([1.0, -1.0, 1.0, 1.0])
    assert rms == pytest.approx(1.0)
    assert share == pytest.approx(0.9973002, rel=1e-6)


@pytest.mark.parametrize("values, expected", [([2.5, 0.4], (2.5, 1)), ([0.4, 2.5], (2.5, 2))])
def test_worst_phase_in_both_orders(tmp_path, values, expected):
    run = make_run(tmp_path, {("tt", n + 1): figures(value) for n, value in enumerate(values)})
    assert phase_summary(read_run(run, ["tt"], 2), "tt", "phase_low_deg")["worst"] == expected


@pytest.mark.parametrize("first, second, picked", [(26.0, 31.0, 1), (31.0, 26.0, 2)])
def test_lowest_gain_and_worst_range_in_both_orders(tmp_path, first, second, picked):
    run = make_run(tmp_path, {
        ("tt", 1): figures(1.0, gain_low=first, gain_high=first, f_min=2390 - first, f_max=2500 + first),
        ("tt", 2): figures(1.0, gain_low=second, gain_high=second, f_min=2390 - second, f_max=2500 + second)})
    found = range_summary(read_run(run, ["tt"], 2), "tt")
    assert found["gain_low"] == (26.0, picked)
    assert found["gain_high"] == (26.0, picked)
    assert found["f_min"] == (2364.0, picked)
    assert found["f_max"] == (2526.0, picked)


def test_worst_of_nothing_is_none():
    assert worst([]) is None


# ---- failed samples ----

def test_failed_sample_is_counted_and_reported(tmp_path, capsys):
    samples = {("tt", 1): figures(1.0), ("tt", 2): (1, "rx edges: run not valid: LO off by 2 MHz"),
               ("tt", 3): figures(2.0)}
    run = make_run(tmp_path / "run", samples)
    summary = phase_summary(read_run(run, ["tt"], 3), "tt", "phase_low_deg")
    assert summary["valid"] == 2 and summary["failed"] == 1
    assert summary["mean"] == pytest.approx(1.5)

    record = tmp_path / "mismatch.md"
    with pytest.raises(SystemExit, match="1 of 3 samples"):
        mismatch.main([str(run), str(record), "--corners", "tt", "--samples", "3"])
    text = record.read_text()
    assert "| tt | 2 | 1 | rx edges: run not valid: LO off by 2 MHz |" in text
    assert "| tt | 2.400 GHz | 2 | 1 |" in text


def test_missing_sample_folder_is_a_failure(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.2)}, values=False)
    samples = read_run(run, ["tt"], 3)
    assert samples[("tt", 3)].failure == "no run folder"


def test_run_that_exited_zero_without_a_figure_fails(tmp_path):
    result = figures(1.0)
    del result["gain_high_db"]
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): result}, values=False)
    assert "gain_high_db" in read_run(run, ["tt"], 2)[("tt", 2)].failure


def test_sample_without_exit_status_fails(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)}, values=False)
    (run / "spec" / "edges" / "tt_sample_2" / "exit_status").unlink()
    assert "no exit status" in read_run(run, ["tt"], 2)[("tt", 2)].failure


# ---- refused inputs ----

def test_missing_values_file_is_refused(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)})
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="no .*values.csv"):
        read_run(run, ["tt"], 2)


@pytest.mark.parametrize("line", ["phase_low_mismatch,tt sample 1,abc,deg,schematic",
                                  "phase_low_mismatch,tt sample 1,1.0,deg",
                                  "phase_low_mismatch,tt,1.0,deg,schematic"])
def test_garbled_values_line_is_refused(tmp_path, line):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)})
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write(line + "\n")
    with pytest.raises(SystemExit, match="line 6"):
        read_run(run, ["tt"], 2)


def test_garbled_figure_in_a_log_is_refused(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)}, values=False)
    log = run / "spec" / "edges" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("phase_low_deg = 1.5", "phase_low_deg = 1.5.0"))
    with pytest.raises(SystemExit, match="cannot read 'phase_low_deg"):
        read_run(run, ["tt"], 2)


def test_garbled_exit_status_is_refused(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)})
    (run / "spec" / "edges" / "tt_sample_1" / "exit_status").write_text("ok\n")
    with pytest.raises(SystemExit, match="exit status"):
        read_run(run, ["tt"], 2)


def test_values_that_disagree_with_the_logs_are_refused(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)})
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 2,1.5,", "tt sample 2,-1.5,"))
    with pytest.raises(SystemExit, match="values.csv gives"):
        read_run(run, ["tt"], 2)


def test_values_that_leave_out_a_sample_are_refused(tmp_path):
    run = make_run(tmp_path, {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)}, values=False)
    with pytest.raises(SystemExit, match="does not list"):
        read_run(run, ["tt"], 2)


def test_record_names_the_run_and_the_extracted_core(tmp_path):
    run = make_run(tmp_path / "run", {("tt", 1): figures(1.0), ("tt", 2): figures(1.5),
                                      ("ss_cold", 1): figures(0.5), ("ss_cold", 2): figures(2.5)})
    record = tmp_path / "mismatch.md"
    mismatch.main([str(run), str(record), "--corners", "tt,ss_cold", "--samples", "2"])
    text = record.read_text()
    assert "Generated by `make mismatch`" in text
    assert "`signoff sim benches/mismatch.toml edges --corner tt,ss_cold --samples 2`" in text
    assert "from its extracted layout" in text
    assert "| ss_cold | 2.400 GHz | 2 | 0 | 1.500 | 1.414 | 2.500 | 2 | 0 |" in text
    assert "| 1.803 | 90.391 % |" in text


def test_record_says_when_the_core_was_a_schematic(tmp_path):
    run = make_run(tmp_path / "run", {("tt", 1): figures(1.0), ("tt", 2): figures(1.5)})
    cells = run / "spec" / "edges" / "tt_sample_2" / "cells.spice"
    cells.write_text("* The cells of bench edges\n* qvco_core\n.subckt qvco_core VDD VSS\n")
    with pytest.raises(SystemExit, match="extracted and schematic"):
        mismatch.qvco_source(run)
    (run / "spec" / "edges" / "tt_sample_1" / "cells.spice").write_text(cells.read_text())
    assert mismatch.qvco_source(run) == "schematic"

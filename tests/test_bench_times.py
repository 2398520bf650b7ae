# ------------------------------------------------------------
# test_bench_times.py : run times read from ngspice logs
# ------------------------------------------------------------
import subprocess

import pytest

from meas.bench_times import cpu_seconds, elapsed_seconds, simulated_seconds, table
from meas.rx import RUSAGE as RUSAGE_LINE

# the lines that ngspice 45 prints for "rusage time tranpoints", and the
# CPU line that the command benches' runner appends
RUSAGE = """binary raw file "tune.raw"
Total analysis time (seconds) = {elapsed}

Transient timepoints = 160456
Note: Simulation executed from .control section
"""
CPU = "CPU time of the run (seconds) = {cpu}\n"


def log_text(elapsed, cpu=None):
    return RUSAGE.format(elapsed=elapsed) + ("" if cpu is None else CPU.format(cpu=cpu))

TUNE = """* tune
.param t_max=5p
.param t_start=200n t_hold=20n n_steps=8
.tran 5p {t_start+n_steps*t_hold} 0 {t_max}
.control
run
write tune.raw v(lip)
rusage time tranpoints
.endc
.param t_hold=60n
.param vdd=1.8
.end
"""

STARTUP = """* startup
.param vdd=1.8
.control
op
let k = 1
repeat 4
  reset
  tran 2p 180n 0 2p
  let k = k + 1
end
.endc
.end
"""


def write_run(folder, name, deck, log):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(log)


def test_stop_time_takes_the_last_parameter(tmp_path):
    deck = tmp_path / "tune.sp"
    deck.write_text(TUNE)
    assert simulated_seconds(deck) == pytest.approx(680e-9)


def test_stop_time_counts_a_loop_of_tran_commands(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(STARTUP)
    assert simulated_seconds(deck) == pytest.approx(720e-9)


def test_deck_without_a_transient_has_no_simulated_time(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* noise\n.control\nac lin 3 2.40e9 2.48e9\n.endc\n.end\n")
    assert simulated_seconds(deck) is None


def test_unknown_parameter_is_refused(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text("* hold\n.tran 5p {t_stop} 0 5p\n.end\n")
    with pytest.raises(SystemExit, match="t_stop"):
        simulated_seconds(deck)


def test_cpu_and_elapsed_times_are_read(tmp_path):
    log = tmp_path / "tune.log"
    log.write_text(log_text("412.0", "236.4"))
    assert cpu_seconds(log) == pytest.approx(236.4)
    assert elapsed_seconds(log) == pytest.approx(412.0)


def test_deck_bench_log_has_no_cpu_time(tmp_path):
    log = tmp_path / "sleep.log"
    log.write_text(log_text("84.0"))
    assert cpu_seconds(log) is None


def test_log_without_the_time_line_is_refused(tmp_path):
    log = tmp_path / "tune.log"
    log.write_text('binary raw file "tune.raw"\nNote: Simulation executed from .control section\n')
    with pytest.raises(SystemExit, match="Total analysis time"):
        elapsed_seconds(log)


def test_garbled_time_is_refused(tmp_path):
    log = tmp_path / "tune.log"
    log.write_text(log_text("2.3.6"))
    with pytest.raises(SystemExit, match="cannot read"):
        elapsed_seconds(log)
    log.write_text(log_text("12.0", "1,5"))
    with pytest.raises(SystemExit, match="cannot read"):
        cpu_seconds(log)


def test_table_of_an_out_folder(tmp_path):
    write_run(tmp_path / "spec" / "edges" / "tt", "edges_search", TUNE, log_text("150.0", "93.0"))
    write_run(tmp_path / "spec" / "startup" / "ss_cold", "run", STARTUP, log_text("40.0", "30.0"))
    write_run(tmp_path / "spec" / "sleep" / "ff_hot", "run", TUNE, log_text("84.0"))
    write_run(tmp_path / "faults" / "lna_wire_load" / "spec" / "model" / "tt", "tune_coarse", TUNE,
              log_text("25.0", "20.0"))
    (tmp_path / "spec" / "edges" / "tt" / "command.log").write_text("f_min_mhz = 2281.4\n")
    lines = table(tmp_path)
    assert "| edges | tt | edges_search | 93.0 | 150.0 | 680.0 | 160456 |" in lines
    assert "| startup | ss_cold | run | 30.0 | 40.0 | 720.0 | 160456 |" in lines
    assert "| sleep | ff_hot | run | - | 84.0 | 680.0 | 160456 |" in lines
    assert "| faults/lna_wire_load/model | tt | tune_coarse | 20.0 | 25.0 | 680.0 | 160456 |" in lines
    assert "| sleep | ff_hot | 1 | - | 84.0 | 680.0 |" in lines
    assert sum(line.startswith("| edges |") for line in lines) == 2


def test_one_log_without_its_time_refuses_the_table(tmp_path):
    write_run(tmp_path / "spec" / "edges" / "tt", "edges_search", TUNE, log_text("150.0", "93.0"))
    write_run(tmp_path / "spec" / "edges" / "tt", "hold_low", TUNE, "Error: timestep too small\n")
    with pytest.raises(SystemExit, match="hold_low.log"):
        table(tmp_path)


def test_folder_without_runs_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no ngspice run"):
        table(tmp_path)
    with pytest.raises(SystemExit, match="no folder"):
        table(tmp_path / "missing")


def test_ngspice_prints_what_the_decks_ask_for(tmp_path):
    folder = tmp_path / "spec" / "tiny" / "tt"
    folder.mkdir(parents=True)
    (folder / "tiny.sp").write_text(
        "* tiny\n.param t_stop=20n\nV1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 in 0 1k\n"
        ".tran 10p {t_stop} 0 20p\n.control\nrun\n" + RUSAGE_LINE + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "-o", "tiny.log", "tiny.sp"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0
    row = next(line for line in table(tmp_path) if line.startswith("| tiny | tt | tiny |"))
    cpu, elapsed, simulated, points = (cell.strip() for cell in row.split("|")[4:8])
    assert cpu == "-" and float(elapsed) >= 0 and simulated == "20.0" and int(points) > 1000


def test_receiver_decks_call_rusage_before_the_end_of_control(tmp_path):
    from meas.rx import Run
    run = Run.__new__(Run)
    run.folder, run.header, run.netlist, run.vdd = tmp_path, "header.spice", "cells.spice", 1.8
    lines = run.deck("hold", "hold_low", {"t_stop": 525e-9}).read_text().splitlines()
    assert lines[lines.index(".endc") - 1] == RUSAGE_LINE


def test_named_benches_only(tmp_path):
    write_run(tmp_path / "spec" / "edges" / "tt", "edges_search", TUNE, log_text("150.0", "93.0"))
    write_run(tmp_path / "spec" / "startup" / "tt", "run", STARTUP, "no time here\n")
    lines = table(tmp_path, ["edges"])
    assert any(line.startswith("| edges | tt | edges_search | 93.0 |") for line in lines)
    assert not any("startup" in line for line in lines)
    with pytest.raises(SystemExit, match="Total analysis time"):
        table(tmp_path)
    with pytest.raises(SystemExit, match="no ngspice run of wake"):
        table(tmp_path, ["edges", "wake"])


def test_runner_appends_the_cpu_time(tmp_path):
    from meas.rx import ngspice
    deck = tmp_path / "tiny.sp"
    deck.write_text("* tiny\nV1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 in 0 1k\n"
                    ".tran 10p 20n 0 20p\n.control\nrun\n" + RUSAGE_LINE + "\n.endc\n.end\n")
    done = ngspice(tmp_path, deck, tmp_path / "tiny.log")
    assert done.returncode == 0
    assert cpu_seconds(tmp_path / "tiny.log") >= 0

# pudu-rx sequencer flow

The wake-up sequencer `seq` (`rtl/seq.sv`) is taken from RTL to a routed and filled layout by the
stock OpenROAD flow in `$FLOW_HOME` on the sky130hd standard cells. `flow/run.sh` runs the flow,
times the routed design at the slow and fast Liberty corners and prints the figures that the
`flow` bench of `signoff/rx.toml` judges. `make flow` runs that bench
(`signoff sim signoff/rx.toml flow --corner tt`). The sequencer's function is judged by its own
bench and reset test (`bash rtl/run_seq.sh`), not here.

## 1. Flow

`flow/config.mk` holds the flow's settings, and `flow/seq.sdc` holds the constraints. The flow
writes every output under `WORK_HOME`, which is `flow/` in the bench's run folder, or
`build/flow` when the script runs alone, so nothing is written to `$FLOW_HOME`. Every run starts
from the RTL. OpenROAD runs on two threads.

The settings that differ from the platform's defaults are listed below.

| Variable | Value | Use |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | SystemVerilog read by Yosys's built-in `read_slang` |
| `CORNERS` | `slow fast` | placement, tree and route repair at both corners |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | from `$PDK_ROOT` |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | from `$PDK_ROOT` |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repaired with margin |
| `DIE_AREA` | 0 0 60 60 um | |
| `CORE_AREA` | 6 6 54 54 um | |
| `PLACE_DENSITY` | 0.50 | |
| `NUM_CORES` | 2 | set by `flow/run.sh` |

After the final step, `flow/slack.tcl` runs through the flow's own `run` target on
`6_final.odb`. It reads both Liberty files by corner, the final SDC and the routed SPEF for each
corner, and prints the worst setup and hold slack of each scene. `meas/flow_report.py` converts
them to ns and reads `detailedroute__route__drc_errors` from the route step's `5_2_route.json`.
The script exits non-zero when a flow step fails or a report is missing or cannot be read,
including a slack of about 1e30 s, which OpenSTA gives where no path is constrained.

## 2. Constraints

The constraints in `flow/seq.sdc` are listed below.

| Item | Value | Reason |
|---|---|---|
| CLK | 31.25 ns (32 MHz) | the bench's sequencer clock |
| Clock uncertainty | 0.25 ns | |
| Input transition | 1.0 ns | CLK and PD arrive with 1 ns edges |
| PD | false path, input delay 6.25 ns | PD is asynchronous. The synchroniser takes its release, and the other flops hold their cleared value until EN_BIAS rises. |
| Output delay | 6.25 ns on every output | The host captures READY and READY_BB on the next CLK edge. The enables get the same budget, which bounds their skew at the analog blocks. |
| Load on EN_BIAS, EN_VCO, EN_MIX | 10 fF | a kit inverter pair (`inv_2`, 4.5 fF) and its wire |
| Load on READY, READY_BB | 50 fF each | a pin of the macro, assumed |
| Derate | 0.95 early, 1.05 late | 5 % on every delay, carried into the final SDC |

## 3. Results

The figures below come from `make flow` on commit 0c1d61d, with READY_BB and the six-bit count
for N4, which ran in 76 s on 8 cores beside other work. A run of `flow/run.sh` on the same tree
gave the same figures.

| Figure | Slow (ss, 100 C, 1.60 V) | Fast (ff, -40 C, 1.95 V) | Limit |
|---|---|---|---|
| Worst setup slack | 22.114 ns | 23.895 ns | >= 0 |
| Worst hold slack | 0.843 ns | 0.104 ns | >= 0 |
| Route violations | 0 | | 0 |

The worst setup path runs from the EN_BIAS flop to its port, and the worst hold path runs from
the count register back to itself. READY and READY_BB have 22.25 and 22.24 ns of setup slack at
the slow corner. The fast hold slack is the flow's 0.1 ns repair margin. Without the derate, the
fast hold slack is 0.121 ns.

The routed block is listed below (from the final step's `6_report.json`).

| Item | Value |
|---|---|
| Cells, without fill | 87 |
| Flip-flops | 12 (`dfrtp_1`) |
| Clock buffers and inverters | 3 and 1 |
| Buffers from repair and at the ports | 13 |
| Tap cells | 27 |
| Cell area | 742.0 um^2 (36.0 % of the core) |

The flow's own final report gives 0.1005 ns as the worst hold slack over both corners. It reads
the SPEF once, without a corner, and a read of that kind in `flow/slack.tcl` gives the same
0.1005 ns at the fast corner. The bench reads the SPEF for each corner, so both corners are timed
with the routed wiring.

## 4. Planted fault

`tests/faults/ready_clear.patch` leaves READY out of the power-down clear of the enables' flops.
It is applied with `patch -p1` to a copy of the project. In a copy of commit 0c1d61d,
`bash rtl/run_seq.sh` builds without a warning and exits 0 with 154366 failures in 1464575
checks (and 85193 unknown outputs in the reset test). The first failure is READY high with PD
asserted and the clock stopped. `signoff sim signoff/rx.toml seq --corner tt` in the copy misses
rows seq_bench and seq_reset with the same counts, and meets both on the unpatched design.

A synchronous clear of READY is refused by the Verilator build (`SYNCASYNCNET`, PD used as an
asynchronous and a synchronous reset), so it is not usable as a fault that the bench counts.

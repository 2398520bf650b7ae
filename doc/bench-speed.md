# pudu-rx bench speed and accuracy

## 1. What sets a bench's time

Every receiver bench simulates the whole receiver with the extracted QVCO core at 2.4 GHz, so
its CPU time is its number of time points times about 1 to 2 ms a point. Two things set the
number of points. The first is the maximum step, which must stay small because the trapezoidal
rule runs an LC oscillator slow by about (2 pi f h)^2 / 12. The second is every breakpoint in the
deck: the earlier benches carried the tanks' start-up noise over the whole run with a new sample
every 10 ps, and each sample is a breakpoint, so the median step was 2 ps whatever the maximum
step.

The benches now work as follows.

| Item | Earlier benches (commit 183335c) | Present benches |
|---|---|---|
| start-up noise | `trrandom`, 10 ps samples, whole run | seeded PWL, 25 ps samples, from 2 ns before EN_VCO's edge to 80 ns after it (50 ns until design note 80; 40 ns in decks started enabled), zero after |
| noise seed | ngspice's generator, seeded by signoff | the run's own `.option seed`, in every bench that runs the QVCO |
| maximum step | 5 ps (receiver), 2 ps (start-up) | 5.9 ps (receiver runs and refine steps), 15 ps (coarse tune searches, each count referred to 5.9 ps), 10 ps (start-up, which has no frequency figure) |
| linear solver | ngspice's default (Sparse 1.3) | KLU in every transient deck; the `.noise` and S11 decks keep the default |
| LO frequency error of the step at 2.44 GHz | 0.04 % | 0.06 % (0.07 % at 2.6 GHz) |
| tune, held and compression decks | every enable rising at t = 0 | started from the operating point with every block enabled and biased |
| tune search, one target | 8 coarse steps of 60 ns, then 4 refine steps of 80 ns, each deck after 200 ns | 5 coarse steps of 50 ns, then 2 refine steps of 80 ns (a second round if the target lies outside them), each deck after 150 ns |
| edges bench | search, refine, two held runs of 525 ns | search, refine, one held run of 770 ns with both band edges (the high edge 120 ns after the tune step; 200 ns until commit 5e06dde) |
| held window | from 300 ns | from 200 ns |
| wake window | 150 ns after READY | 100 ns after READY |
| start-up bench | deck, four cases of 180 ns | command bench, ten cases (start-up, wrong-mode hold, gate oxide, pushing) in `signoff/rx.toml`, its four start-up cases in `signoff/qvco.toml` |
| model bench | block sweeps one after another | the LNA, pre-amp and mixer sweeps side by side, after the transistor reference whose LO swing they use |

The coarse tune searches only place the refine steps and give the tune extremes, so they run at
a 15 ps step, where the trapezoidal rule reads 0.31 % low at 2.27 GHz. Each count is referred to
the 5.9 ps step of the runs that use it by f (1 + (2 pi f)^2 (h^2 - h_ref^2) / 12), with h^2 the
mean square of the run's own steps in the counting window (`meas.signal.step_referred`). On the
tt search the referred counts came within 0.1 to 0.6 MHz of a copy run at 5.9 ps, so the refine
steps, which still run at 5.9 ps, set the LO as before.

A run is refused when the noise stops before both tanks are within 1 dB of their settled
amplitude, and when EN_VCO rises outside the noise window. Every other check stays: settled
tanks, intended sense, LO within 1 MHz of its target, and both halves of each baseband window
within 0.1 dB.

## 2. Accuracy

The figures of the present benches are compared below with those of the earlier benches on the
same circuit. The earlier figures are from the `.ci/run` of commit 183335c (`doc/datasheet.md` as
generated from it, the start-up figures from its qvco configuration). The present figures are
from `signoff sim signoff/rx.toml typical wake edges model --corner tt,ss_cold --samples 0` and
`signoff sim signoff/qvco.toml startup --corner tt,ss_cold` on commit 347bd41 (receiver benches;
the typical and wake decks ran at 5.9 ps after a first try at 6 ps stopped at a bridge edge) and
commit e19e1e6 (start-up bench), with the QVCO core of 183335c.

The table below gives each figure at tt and ss_cold and the tolerance it is held to.

| Figure | Corner | Earlier benches | Present benches | Difference | Tolerance |
|---|---|---|---|---|---|
| Conversion gain, typical bench (dB) | tt | 38.898 | 38.944 | +0.046 dB | 0.1 dB |
| I/Q phase error, typical bench (deg) | tt | 0.060 | 0.047 | -0.013 deg | 0.05 deg |
| Active power (mW) | tt | 27.52 | 27.51 | -0.01 mW | - |
| Conversion gain after wake-up (dB) | tt | 38.90 | 38.94 | +0.04 dB | 0.1 dB |
| Conversion gain after wake-up (dB) | ss_cold | 36.33 | 36.32 | -0.01 dB | 0.1 dB |
| I/Q phase error after wake-up (deg) | tt | 0.0463 | 0.0472 | +0.001 deg | 0.05 deg |
| I/Q phase error after wake-up (deg) | ss_cold | 0.179 | 0.189 | +0.011 deg | 0.05 deg |
| Wake-up time (ns) | tt | 375.7 | 375.7 | 0.0 ns | 5 ns |
| Wake-up time (ns) | ss_cold | 375.8 | 375.8 | 0.0 ns | 5 ns |
| Lowest LO frequency (MHz) | tt | 2227.6 | 2226.5 | -0.051 % | 0.1 % |
| Lowest LO frequency (MHz) | ss_cold | 2241.4 | 2240.1 | -0.060 % | 0.1 % |
| Highest LO frequency (MHz) | tt | 2613.9 | 2612.0 | -0.073 % | 0.1 % |
| Highest LO frequency (MHz) | ss_cold | 2636.2 | 2634.2 | -0.074 % | 0.1 % |
| I/Q phase error at 2.400 GHz (deg) | tt | 0.0074 | 0.0095 | +0.002 deg | 0.05 deg |
| I/Q phase error at 2.400 GHz (deg) | ss_cold | 0.060 | 0.031 | -0.029 deg | 0.05 deg |
| I/Q phase error at 2.4835 GHz (deg) | tt | 0.127 | 0.082 | -0.045 deg | 0.05 deg |
| I/Q phase error at 2.4835 GHz (deg) | ss_cold | 0.528 | 0.487 | -0.041 deg | 0.05 deg |
| Conversion gain at 2.400 GHz (dB) | tt | 38.55 | 38.64 | +0.09 dB | 0.1 dB |
| Conversion gain at 2.400 GHz (dB) | ss_cold | 37.65 | 37.69 | +0.04 dB | 0.1 dB |
| Conversion gain at 2.4835 GHz (dB) | tt | 38.45 | 38.48 | +0.03 dB | 0.1 dB |
| Conversion gain at 2.4835 GHz (dB) | ss_cold | 34.57 | 34.59 | +0.02 dB | 0.1 dB |
| QVCO start-up (ns) | tt | 16.41 | 15.86 | -0.55 ns | 5 ns |
| QVCO start-up (ns) | ss_cold | 20.78 | 20.32 | -0.46 ns | 5 ns |
| Model gain error (dB) | tt | 0.051 | 0.008 | -0.043 dB | - |
| Model gain error (dB) | ss_cold | 0.371 | 0.322 | -0.049 dB | - |

The step's own frequency error is 0.06 % at 2.44 GHz and 0.07 % at 2.6 GHz, so the band figures
read about that much lower than the earlier ones, whose median step was 2 ps.

The searches at 15 ps, KLU, the 120 ns re-settling of the high band edge and the block sweeps
side by side (commit 5e06dde) were held to the same tolerances against the benches of commit
bf4f251. The earlier figures below are from the `.ci/run` of bf4f251, the present ones from
`signoff sim signoff/rx.toml typical wake edges model startup --corner tt,ss_cold --samples 0`
and `signoff sim signoff/qvco.toml startup --corner tt,ss_cold` on commit 5e06dde, both on the
redrawn core.

| Figure | Corner | Benches of bf4f251 | Benches of 5e06dde | Difference | Tolerance |
|---|---|---|---|---|---|
| Conversion gain, typical bench (dB) | tt | 38.9469 | 38.9471 | +0.0002 dB | 0.1 dB |
| I/Q phase error, typical bench (deg) | tt | 0.1314 | 0.1321 | +0.0007 deg | 0.05 deg |
| Active power (mW) | tt | 32.653 | 32.654 | +0.001 mW | - |
| Conversion gain after wake-up (dB) | tt | 38.9470 | 38.9471 | +0.0001 dB | 0.1 dB |
| Conversion gain after wake-up (dB) | ss_cold | 36.3803 | 36.3806 | +0.0003 dB | 0.1 dB |
| I/Q phase error after wake-up (deg) | tt | 0.1307 | 0.1338 | +0.0031 deg | 0.05 deg |
| I/Q phase error after wake-up (deg) | ss_cold | 0.7811 | 0.7770 | -0.0040 deg | 0.05 deg |
| Wake-up time (ns) | tt | 375.661 | 375.661 | 0 ns | 5 ns |
| Wake-up time (ns) | ss_cold | 375.814 | 375.814 | 0 ns | 5 ns |
| Lowest LO frequency (MHz) | tt | 2217.76 | 2217.75 | -0.0005 % | 0.1 % |
| Lowest LO frequency (MHz) | ss_cold | 2230.09 | 2230.06 | -0.0013 % | 0.1 % |
| Highest LO frequency (MHz) | tt | 2618.44 | 2618.86 | +0.016 % | 0.1 % |
| Highest LO frequency (MHz) | ss_cold | 2636.16 | 2636.26 | +0.004 % | 0.1 % |
| I/Q phase error at 2.400 GHz (deg) | tt | 0.1094 | 0.1093 | -0.0001 deg | 0.05 deg |
| I/Q phase error at 2.400 GHz (deg) | ss_cold | 0.4917 | 0.4893 | -0.0024 deg | 0.05 deg |
| I/Q phase error at 2.4835 GHz (deg) | tt | 0.1109 | 0.1117 | +0.0008 deg | 0.05 deg |
| I/Q phase error at 2.4835 GHz (deg) | ss_cold | 0.7803 | 0.7627 | -0.0176 deg | 0.05 deg |
| Conversion gain at 2.400 GHz (dB) | tt | 38.6356 | 38.6355 | -0.0001 dB | 0.1 dB |
| Conversion gain at 2.400 GHz (dB) | ss_cold | 37.7527 | 37.7524 | -0.0003 dB | 0.1 dB |
| Conversion gain at 2.4835 GHz (dB) | tt | 38.4894 | 38.4895 | +0.0001 dB | 0.1 dB |
| Conversion gain at 2.4835 GHz (dB) | ss_cold | 34.6437 | 34.6435 | -0.0002 dB | 0.1 dB |
| QVCO start-up (ns) | tt | 7.893 | 7.893 | 0 ns | 5 ns |
| QVCO start-up (ns) | ss_cold | 26.491 | 26.491 | 0 ns | 5 ns |
| Model gain error (dB) | tt | 0.0140 | 0.0140 | 0.0000 dB | - |
| Model gain error (dB) | ss_cold | 0.2657 | 0.2657 | 0.0000 dB | - |

KLU alone left the start-up bench's figures (start-up, oxide, pushing, wrong-mode recovery, tail
headroom, coupling lag) and the model bench's fits unchanged to every printed digit. The largest
change is the phase at the high band edge at ss_cold, where the shorter re-settling reads the
window 80 ns earlier.

## 3. Bench times

The table below gives each bench's time for one run at tt (ff_hot for sleep). The earlier times
are the wall times of the `.ci/run` of commit 183335c, with up to eight runs sharing the 8 cores
(from `doc/review.md` as it was then). The present CPU times are from the `.ci/run` of commit
af32953 (`make bench-times` on its `build/signoff/rx`, the CPU time that each ngspice process
used), in which every run shared the cores with all the others, and they were within 3 % of one
another over the corners and samples of each bench.

| Bench | Earlier: simulated | Earlier: time | Present: simulated | Present: CPU time |
|---|---|---|---|---|
| typical | 1962 ns (two tune decks, then 762 ns of the macro) | 792 s | 1345 ns (350 + 230 ns of tune, 765 ns of the macro) | 285 s |
| wake | 2035 ns | 820 s | 1365 ns | 290 s |
| edges | 2570 ns (search, refine, two held runs) | 1018 s | 1780 ns (500 ns search, 430 ns refine, 850 ns held run) | 353 s |
| model | 1725 ns of receiver, 1910 ns of block sweeps | 805 s | 1005 ns of receiver, 1910 ns of block sweeps | 352 s |
| startup | 720 ns at 2 ps (four cases) | 293 s | 1082 ns (ten cases) | 123 s |
| sleep | 300 ns | 84 s | 300 ns | 1.7 s (elapsed; a deck bench, whose CPU time is not logged) |

Over the rows of `signoff/rx.toml` the receiver benches ran 27 times and used about 9,100
CPU-s, against some 25,000 s before.

The table below gives the same benches in the `.ci/run` of commit bf4f251, the redrawn core
before the changes of design note 83, and in that of commit 5e06dde, each from `make
bench-times` on the run's `build/signoff/rx` and `build/signoff/qvco` (CPU time of each ngspice
process at tt, every run sharing the cores with the others).

| Bench | bf4f251: simulated | bf4f251: CPU time | 5e06dde: simulated | 5e06dde: CPU time |
|---|---|---|---|---|
| typical | 1345 ns | 371 s | 1345 ns (the coarse search at 15 ps) | 209 s |
| wake | 1365 ns | 363 s | 1365 ns (the coarse search at 15 ps) | 210 s |
| edges | 1780 ns | 437 s | 1700 ns (the search at 15 ps, a held run of 770 ns) | 241 s |
| model | 1005 ns of receiver, 1910 ns of block sweeps | 443 s | the same, sweeps side by side | 277 s |
| startup, rx.toml | 1082 ns (ten cases) | 157 s | 1082 ns (ten cases) | 104 s |
| startup, qvco.toml | 1082 ns (ten cases) | 157 s | 472 ns (four start-up cases) | 43 s |

The whole run's simulations used 8,719 CPU-s (rx rows 7,126, rx faults 1,383, qvco rows 210),
against 15,333 CPU-s in the run of bf4f251.

## 4. CI wall time

The `.ci/run` of commit af32953 in a fresh clone with an empty HOME took 28 min 5 s on the
8 cores (`time bash .ci/run`). Its parts are listed below; the two configurations run at once,
each with six times the cores (`make signoff`), so their times overlap.

| Part | Wall time |
|---|---|
| setup (Python environment, sequencer library, kit includes, layout) and pytest (351 tests) | about 1 min |
| `signoff/qvco.toml`: DRC, LVS and extraction | 71 s |
| `signoff/qvco.toml`: start-up rows at five corners | 613 s |
| `signoff/qvco.toml`: layout fault | 58 s |
| `signoff/rx.toml`: rows | 1332 s |
| `signoff/rx.toml`: three faults | 315 s |
| whole `.ci/run` | 1685 s |

That run simulated the redrawn QVCO core of design note 69, which left phase_low_mismatch at
3.09 deg, so its rx verdict was FAIL; the core went back to the signed-off one, whose cost per
run is the same. The `.ci/run` of commit 0aa1f98, with the signed-off core,
took 26 min 41 s (1601 s from pytest to the last verdict): `signoff/qvco.toml` ended SIGNOFF PASS
(start-up rows 557 s, layout fault 62 s) and `signoff/rx.toml` SIGNOFF OPEN (rows 1264 s, faults
297 s), with gate_oxide the one open row. Both runs had the machine to themselves. The
simulations of a whole `.ci/run` take about 210 CPU-minutes (rows and faults of both
configurations, from the CPU times above), so a machine with 4 cores would need about 55 min and
one with 2 cores about 105 min, within the 120 min in which a run must end.

The `.ci/run` of commit bf4f251 (the redrawn core of design notes 78 to 81, `git clone . ../ci-final`
beside `../shared`, an empty HOME, nothing else running) ended SIGNOFF PASS for both
configurations but took 36 min 10 s (2170 s from pytest to the last verdict): `signoff/qvco.toml`
start-up rows 771 s and layout fault 79 s, `signoff/rx.toml` rows 1716 s and faults 401 s. It is
over the 30 min aim. Each bench ran the same number of time points as before (148536 in the tt
edges hold run on both cores; the typical and wake runs 2 % more, from the 80 ns start-up noise of
design note 80), but each ngspice process used about 23 % more CPU time (design note 83 gives the causes: about 9 %
more a point for the redrawn receiver alone, the rest from the load on the machine).

The `.ci/run` of commit 5e06dde (`git clone . ../ci-12b` beside `../shared`, an empty HOME,
nothing else running) ended SIGNOFF PASS for both configurations in 20 min 51 s (1250 s in
`make test`). Its parts are listed below.

| Part | Wall time |
|---|---|
| setup and pytest (355 tests) | about 1 min |
| `signoff/qvco.toml`: DRC, LVS and extraction | 83 s |
| `signoff/qvco.toml`: start-up rows at five corners | 236 s |
| `signoff/qvco.toml`: layout fault | 75 s |
| `signoff/rx.toml`: rows | 987 s |
| `signoff/rx.toml`: three faults | 223 s |
| whole `.ci/run` | 1251 s |

Its simulations took 8,719 CPU-s, about 18 min of one core's time for each of the 8 cores, so a
machine with 4 cores would need about 40 min and one with 2 cores about 75 min.

The `.ci/run` of commit 4f082b2 (the mixer with source resistors of design note 91, the
channel-select filter's block benches and READY_BB; `git clone . ../ci-13` beside `../shared`, an
empty HOME, nothing else running) took 27 min 8 s (1628 s in `make test`: rx rows 1241 s, rx
faults 339 s, qvco rows 261 s, layout fault 94 s). `signoff/qvco.toml` ended SIGNOFF PASS and
`signoff/rx.toml` SIGNOFF OPEN, open only on the filter's I/Q match rows. Its simulations used
11,483 CPU-s against 8,719 for commit 5e06dde, with the same time points in every receiver run
(134,977 in the tt edges hold run of both). A 100 ns copy of that deck ran alone in 18.7 s on
4f082b2 against 19.7 s on 5e06dde (`rusage all`, 66,282 and 66,448 iterations), so the later
receiver is not dearer a point, and the extra CPU time is the machine's under load, as in
design note 83. The filter's benches (`.ac`, loop, `.noise`, I/Q) add under 1 CPU-s each.


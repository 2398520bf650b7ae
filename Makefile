# ------------------------------------------------------------
# Makefile : pudu-rx commands
# ------------------------------------------------------------

PYTHON   := .venv/bin/python
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(wildcard signoff/*.toml)
CORNERS  := tt,ss_cold,ss_hot,ff_hot,ff_hot_lv,ss_cold_lo

.PHONY: all kit typical wake model iip3 flow layout layout-plot crossings compression mismatch model-band bench-times datasheet test pytest signoff clean

all: typical

include rtl/Makefile.seq

# Python packages the measurements import, installed on first use
$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# the kit's models and standard cells for the decks, found through PDK_ROOT
KIT := build/kit/sky130.spice build/kit/sky130_fd_sc_hd.spice
kit: $(KIT)
build/kit/sky130.spice:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(dir $@)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $@
build/kit/sky130_fd_sc_hd.spice:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(dir $@)
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

# whole receiver at typical: gain, phase error, supply current
typical: $(PYTHON) seq-lib kit layout
	$(SIGNOFF) sim signoff/rx.toml typical --corner tt

# wake-up at every corner: wake time, gain, phase error
wake: $(PYTHON) seq-lib kit layout
	$(SIGNOFF) sim signoff/rx.toml wake --corner $(CORNERS) -j $(JOBS)

# sequencer through the stock OpenROAD flow: slack at slow and fast, route violations
flow:
	$(SIGNOFF) sim signoff/rx.toml flow --corner tt

# model fitted at every corner, then its gain against the transistors
MODEL_RUNS := build/signoff/rx.sim.model/spec/model
model: $(PYTHON) seq-lib kit layout
	$(SIGNOFF) sim signoff/rx.toml model --corner $(CORNERS) -j $(JOBS)
	$(PYTHON) -m meas.model table $(MODEL_RUNS)

# long two-tone test on the model fitted at tt, recorded in doc/iip3.md
iip3: $(PYTHON) seq-lib kit layout
	$(SIGNOFF) sim signoff/rx.toml model --corner tt
	$(PYTHON) -m meas.model iip3 $(MODEL_RUNS)/tt build/iip3 doc/iip3.md

# QVCO core drawn for DRC, LVS and extraction
layout: build/layout/qvco_core.gds build/layout/qvco_core.pex.spice
layout-plot: doc/plots/qvco_core.png
build/layout/qvco_core.gds: layout/qvco_core.py
	@mkdir -p $(dir $@)
	$${PYTHON_EXE:-python3} layout/qvco_core.py $@
build/layout/qvco_core.pex.spice: build/layout/qvco_core.gds
	$${PYTHON_EXE:-python3} layout/qvco_core.py --extract $< $@

# picture of the drawn core, from the same GDS
doc/plots/qvco_core.png: build/layout/qvco_core.gds
	@mkdir -p $(dir $@)
	$${PYTHON_EXE:-python3} layout/qvco_core.py --plot $< $@

# block benches once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_lo,ss_cold_hv,ff_hot_lv,ff_hot_lv_lo,ss_hot_hi,ff_cold_hi,ff_cold_lo,sf_cold,fs_cold,sf_hot,fs_hot
CROSSING_BENCHES := noise s11 startup qvco_tune
crossings: $(PYTHON) seq-lib kit layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) || status=1; \
	done; exit $$status

# gain against input level at tt and ff_hot_lv, outside CI
compression: $(PYTHON) seq-lib kit layout
	$(SIGNOFF) sim benches/crossings.toml compression --corner tt,ff_hot_lv -j 2

# band-edge phase error over mismatch samples, recorded in doc/mismatch.md, outside CI
MISMATCH_CORNERS ?= tt,ss_cold
MISMATCH_SAMPLES ?= 30
MISMATCH_RUN     := build/signoff/mismatch.sim.edges
MISMATCH_RECORD  ?= doc/mismatch.md
mismatch: $(PYTHON) kit layout
	@status=0; \
	$(SIGNOFF) sim benches/mismatch.toml edges --corner $(MISMATCH_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) || status=1; \
	$(PYTHON) -m meas.mismatch $(MISMATCH_RUN) $(MISMATCH_RECORD) \
	    --corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) || status=1; \
	exit $$status

# model against transistors at both band edges and 2.44 GHz, recorded in doc/model-band.md, outside CI
MODEL_BAND_RUN    := build/signoff/model_band.sim.band
MODEL_BAND_RECORD ?= doc/model-band.md
model-band: $(PYTHON) kit layout
	@status=0; \
	$(SIGNOFF) sim benches/model_band.toml band --corner $(CORNERS) -j $(JOBS) || status=1; \
	$(PYTHON) -m meas.model band-record $(MODEL_BAND_RUN) $(MODEL_BAND_RECORD) || status=1; \
	exit $$status

# CPU and simulated time of every ngspice run in a signoff out folder
BENCH_TIMES_RUN     ?= build/signoff/rx
BENCH_TIMES_BENCHES ?=
bench-times: $(PYTHON)
	$(PYTHON) -m meas.bench_times $(BENCH_TIMES_RUN) $(BENCH_TIMES_BENCHES)

# datasheet from the last sign-off run; with none, one is made first
DATASHEET_RUN     ?= build/signoff
DATASHEET_RECORDS ?= $(DATASHEET_RUN)
datasheet: $(PYTHON)
	@if [ ! -f $(DATASHEET_RUN)/rx/report.json ] || [ ! -f $(DATASHEET_RUN)/qvco/report.json ]; then \
	    test "$(DATASHEET_RUN)" = build/signoff || { echo "make: no sign-off run in $(DATASHEET_RUN)" >&2; exit 1; }; \
	    $(PYTHON) -m doc.datasheet --stamp --run $(DATASHEET_RUN); \
	    $(MAKE) signoff || echo "make: signoff is not PASS; the datasheet shows its rows as they stand"; \
	fi
	$(PYTHON) -m doc.datasheet --run $(DATASHEET_RUN) --records $(DATASHEET_RECORDS)

# measurement tests, then every sign-off configuration
test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each with six times the cores, so that
# every run of the rows starts at once and the cores stay shared until the
# last one ends, instead of the last benches in signoff's queue running on a
# few cores at the end. signoff also runs a configuration's faults side by
# side and divides -j among them: the receiver's six-corner model fault then
# runs its corners together. The simulations are CPU-bound and share the
# machine's cores either way.
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) * 6 )))
signoff: $(PYTHON) seq-lib kit layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); rm -f build/logs/signoff-$$name.status; \
	    ( $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/logs/signoff-$$name.log 2>&1; \
	      echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); cat build/logs/signoff-$$name.log; \
	    test "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

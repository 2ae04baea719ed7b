# ============================================================================
# Makefile  build, simulate and sign off the coeladder converter
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
BENCH   ?= convert
JOBS    ?= 4

SEQUENCER_VVP := build/sim/coeladder_seq.vvp
SEQUENCER_SRC := rtl/coeladder_seq.sv benches/sequencer/coeladder_seq_cosim.sv
SEARCH_VVP    := build/sim/offset_search.vvp
SEARCH_SRC    := benches/comparator/offset_search.sv
MODEL_BIN     := build/model/Vmodel_tb
MODEL_SRC     := rtl/coeladder_seq.sv model/coeladder_analog_model.sv benches/model/model_tb.sv
DRAWN_CELLS   := dac_core preamp latch sampler
DRAWN_GDS     := $(DRAWN_CELLS:%=build/gds/%.gds)
DRAWN_PNG     := $(DRAWN_CELLS:%=doc/img/%.png)
FLOW_ODB      := build/flow/results/ihp-sg13g2/coeladder_seq/base/6_final.odb
FLOW_SRC      := rtl/coeladder_seq.sv $(wildcard flow/*)
KLAYOUT       := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PYTHON_EXE    ?= python3

.PHONY: all build flow pictures plots sim test pending rules rules-test measure-test bench-test crossings hold offset-draws clean

all: build

# ---- build ------------------------------------------------------------------
build: $(SEQUENCER_VVP) $(SEARCH_VVP) $(MODEL_BIN) $(DRAWN_GDS) $(FLOW_ODB)

$(SEQUENCER_VVP): $(SEQUENCER_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(SEQUENCER_SRC)

$(SEARCH_VVP): $(SEARCH_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(SEARCH_SRC)

# The model's draws run compiled, about 25 times faster than in Icarus.
$(MODEL_BIN): $(MODEL_SRC)
	@mkdir -p $(dir $@)
	verilator --binary --timing -O3 -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
	    -Mdir build/model/obj $(MODEL_SRC) > build/model/verilator.log 2>&1 \
	    || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vmodel_tb $@

# Each drawn cell is one klayout.db script that writes build/gds/CELL.gds.
# The kit's PCell library writes its preprocessed modules under TMPDIR by
# fixed names and deletes them after use, so each run takes a folder of its
# own, or two builds side by side delete each other's files.
build/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -r $<

# ---- sequencer through ORFS -------------------------------------------------
flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_SRC)
	bash flow/run.sh

# ---- pictures for the docs --------------------------------------------------
pictures: $(DRAWN_PNG)

doc/img/%.png: layout/cell_png.py build/gds/%.gds
	@mkdir -p $(dir $@) build/tmp/$*_png
	TMPDIR=$(abspath build/tmp/$*_png) $(KLAYOUT) -rd cell=$* -r $<

# ---- datasheet plots ---------------------------------------------------------
# Run outside CI, about 7 minutes on 3 cores. The model runs at the three
# process corners, and the first conversion of code 165 on transistors is run
# once by signoff and again by the script to write its waveforms. A failing
# row still leaves its run folder, so the plots are made either way.
PLOTS_DIR    := build/plots
PLOTS_VENV   := build/plots-venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
MATPLOTLIB   := matplotlib==3.11.2

plots: build $(PLOTS_PYTHON)
	@mkdir -p $(PLOTS_DIR)
	-signoff sim signoff/coeladder.toml model --corner tt,ss,ff -j 3 --out $(PLOTS_DIR)/model
	-signoff sim signoff/coeladder.toml first_conversion --corner tt --at code=165 \
	    --out $(PLOTS_DIR)/first_conversion
	$(PLOTS_PYTHON) doc/plots/datasheet_plots.py --model $(PLOTS_DIR)/model \
	    --first-conversion $(PLOTS_DIR)/first_conversion --code 165 --work $(PLOTS_DIR)/waves

$(PLOTS_PYTHON):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet $(MATPLOTLIB)

# ---- one bench at one corner ------------------------------------------------
sim: build
	signoff sim signoff/coeladder.toml $(BENCH) --corner $(CORNER)

# ---- sign-off of every configuration ----------------------------------------
# The own short tests run first. The converter's sign-off then runs in the
# background, and the known-answer benches and the cells' sign-offs run at
# the lowest priority beside it, so they take only the cores that its runs
# leave idle and do not slow them. Their configurations and copies carry a
# longer patience for that reason. Its log is printed when it ends.
CONVERTER := signoff/coeladder.toml
BESIDE    := nice -n 19

test: build
	@mkdir -p build/test; status=0; \
	$(MAKE) --no-print-directory rules-test || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory measure-test || status=1; \
	signoff run $(CONVERTER) > build/test/coeladder.log 2>&1 & converter=$$!; \
	$(BESIDE) $(MAKE) --no-print-directory bench-test || status=1; \
	for config in $(filter-out $(CONVERTER),$(CONFIGS)); do \
	    $(BESIDE) signoff run $$config || status=1; \
	done; \
	wait $$converter || status=1; \
	cat build/test/coeladder.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# ---- block benches at the crossings of the ranges ----------------------------
# Run outside CI. Each run keeps its log under build/crossings, and a failing run
# does not stop the next. The ladder row sweeps temperature, so its runs are
# pinned to each crossing's own temperature.
CROSSINGS        := crossings/coeladder_crossings.toml
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs,tt_hot_high
HOLD_CORNERS     := ff,ss_hot,ff_hot_low,ff_wcs,tt_hot_high
CROSSING_RUN     = run() { name=$$1; shift; echo "---- $$name ----"; \
	signoff sim $(CROSSINGS) "$$@" -j 3 --out build/crossings/$$name \
	    > build/crossings/$$name.log 2>&1 || status=1; \
	cat build/crossings/$$name.log; }

crossings: build
	@mkdir -p build/crossings
	@status=0; $(CROSSING_RUN); \
	run blocks resolve startup dac_drive sampler autozero vaz --corner $(CROSSING_CORNERS); \
	run ladder_cold ladder --corner ff_cold,ss_bcs --at temp=-20; \
	run ladder_hot ladder --corner ss_hot,ff_hot_low,ff_wcs,tt_hot_high --at temp=85; \
	run first_conversion first_conversion --corner $(CROSSING_CORNERS) --at code=2,253; \
	run hold hold --corner $(HOLD_CORNERS); \
	exit $$status

hold: build
	@mkdir -p build/crossings
	@status=0; $(CROSSING_RUN); \
	run hold hold --corner $(HOLD_CORNERS); \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ---- rule scripts (LU.a, LU.b, wide-line space, kit antenna deck) -----------
rules: $(DRAWN_GDS)
	@status=0; \
	for cell in $(DRAWN_CELLS); do \
	    gds=build/gds/$$cell.gds; \
	    test -f $$gds || { echo "rules: $$gds is missing"; status=1; continue; }; \
	    $(PYTHON_EXE) layout/rule_latchup.py $$gds $$cell || status=1; \
	    $(PYTHON_EXE) layout/rule_wide_space.py $$gds $$cell || status=1; \
	    $(PYTHON_EXE) layout/rule_antenna.py $$gds $$cell || status=1; \
	done; \
	exit $$status

rules-test:
	$(PYTHON_EXE) tests/test_layout_rules.py

# ---- tests of the benches' own measurements ---------------------------------
measure-test: build
	@status=0; \
	python3 tests/test_weights_dnl.py || status=1; \
	python3 tests/test_offset_bench.py || status=1; \
	python3 tests/test_meas.py || status=1; \
	python3 tests/test_sequence_agreement.py || status=1; \
	python3 tests/test_cell_answers.py || status=1; \
	python3 tests/test_logic_answers.py || status=1; \
	python3 tests/test_model_params.py || status=1; \
	exit $$status

# Benches run on copies of the project with planted slips: the output word,
# the ladder's stuck switch and drift, and a slowed preamp in resolve.
bench-test: build
	python3 tests/test_bench_answers.py

# ---- longer runs outside CI -------------------------------------------------
# 200 mismatch draws of the offset at typical, against the row's 30.
offset-draws: build
	signoff sim signoff/coeladder.toml offset --corner tt --samples 200 -j $(JOBS) \
	    --out build/offset_draws

clean:
	rm -rf build

# ============================================================================
# Makefile  build, simulate and sign off the coeladder converter
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
BENCH   ?= convert

SEQUENCER_VVP := build/sim/coeladder_seq.vvp
SEQUENCER_SRC := rtl/coeladder_seq.sv benches/cosim/coeladder_seq_cosim.sv
SEARCH_VVP    := build/sim/offset_search.vvp
SEARCH_SRC    := benches/cosim/offset_search.sv
DAC_CORE_GDS  := build/gds/dac_core.gds
DAC_CORE_PNG  := doc/img/dac_core.png
KLAYOUT       := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all build pictures sim test pending clean

all: build

# ---- build ------------------------------------------------------------------
build: $(SEQUENCER_VVP) $(SEARCH_VVP) $(DAC_CORE_GDS)

$(SEQUENCER_VVP): $(SEQUENCER_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(SEQUENCER_SRC)

$(SEARCH_VVP): $(SEARCH_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(SEARCH_SRC)

$(DAC_CORE_GDS): layout/dac_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/dac_core.py

# ---- pictures for the docs --------------------------------------------------
pictures: $(DAC_CORE_PNG)

$(DAC_CORE_PNG): layout/dac_core_png.py $(DAC_CORE_GDS)
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/dac_core_png.py

# ---- one bench at one corner ------------------------------------------------
sim: build
	signoff sim signoff/coeladder.toml $(BENCH) --corner $(CORNER)

# ---- sign-off of every configuration ----------------------------------------
test: build
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

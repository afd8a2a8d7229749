# ----------------------------------------------------------------------------
# Makefile  build, typical-corner run and sign-off of the channel
# ----------------------------------------------------------------------------
SHELL      := bash
CONFIG     := signoff/bhidra.toml
BUILD      := build
PYTHON     ?= python3
BENCHES    := enc walk tail linearity oneshot power startup stability trim chain

RTL        := rtl/trim_sar.sv rtl/trim_sar_cosim.sv
VVP        := $(BUILD)/rtl/trim_sar.vvp
LOGIC_TB   := $(BUILD)/tests/trim_sar_tb.vvp $(BUILD)/tests/trim_sar_reset_tb.vvp
GDS        := $(BUILD)/gds/disc.gds $(BUILD)/gds/trimdac.gds
KLAYOUT    ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build layout logic-bench typical signoff pending check test clean

all: typical

# ============================================================================
# Build from source
# ============================================================================
build: $(VVP) $(LOGIC_TB)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s trim_sar_cosim $(RTL)

$(BUILD)/tests/%.vvp: tests/logic/%.sv rtl/trim_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s $* $^

# ============================================================================
# Drawn blocks
# ============================================================================
layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) layout/$*.py $@

# ============================================================================
# Trim controller's own benches in Icarus
# ============================================================================
logic-bench: $(LOGIC_TB)
	@for bench in $(LOGIC_TB); do vvp -n $$bench || exit 1; done

# ============================================================================
# Whole channel at the typical corner
# ============================================================================
typical: build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^$$bench tt:|FAIL|error" || exit 1; \
	done

# ============================================================================
# Sign-off, as CI runs it
# ============================================================================
signoff: build
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check:
	$(PYTHON) -m pytest -q tests

test: build
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory check

clean:
	rm -rf $(BUILD)

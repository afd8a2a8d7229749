# ----------------------------------------------------------------------------
# Makefile  build, typical-corner run and sign-off of the channel
# ----------------------------------------------------------------------------
SHELL      := bash
CONFIG     := signoff/bhidra.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD      := build
PYTHON     ?= python3
BENCHES    := enc walk tail linearity oneshot power startup stability trim chain

RTL        := rtl/trim_sar.sv rtl/trim_sar_cosim.sv
VVP        := $(BUILD)/rtl/trim_sar.vvp
LOGIC_TB   := $(BUILD)/tests/trim_sar_tb.vvp $(BUILD)/tests/trim_sar_reset_tb.vvp
GDS        := $(BUILD)/gds/disc.gds $(BUILD)/gds/trimdac.gds
KLAYOUT    ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build layout plots curves logic-bench flow dispersion typical crossings band signoff cost pending check test clean FORCE

all: typical

# ============================================================================
# Build from source
# ============================================================================
build: $(VVP) $(LOGIC_TB) $(GDS)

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

# Datasheet pictures of the drawn blocks, committed in doc/
plots: $(GDS)
	for gds in $(GDS); do $(KLAYOUT) layout/plot.py $$gds doc/$$(basename $$gds .gds).png || exit 1; done

# Datasheet curves, from the last make signoff and a time-over-threshold run
# at tt with the detector current uncut
curves: build
	@mkdir -p $(BUILD)/datasheet
	signoff sim benches/outside.toml tot --corner tt --samples 0 --out $(BUILD)/datasheet/tot \
	  > $(BUILD)/datasheet/tot.log 2>&1 || { cat $(BUILD)/datasheet/tot.log; exit 1; }
	grep -E "^tot tt:" $(BUILD)/datasheet/tot.log
	$(PYTHON) doc/plots.py

# ============================================================================
# Trim controller's own benches in Icarus
# ============================================================================
logic-bench: $(LOGIC_TB)
	@for bench in $(LOGIC_TB); do vvp -n $$bench || exit 1; done

# ============================================================================
# Trim controller through OpenROAD-flow-scripts
# ============================================================================
flow:
	@$(PYTHON) flow/run.py

# ============================================================================
# Whole channel at the typical corner
# ============================================================================
typical: build
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$$(nproc) $(BENCHES:%=$(BUILD)/typical/%.log); status=$$?; \
	echo "typical corner: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

# One bench at tt in its own run folder; a bench that gives no figure fails.
$(BUILD)/typical/%.log: FORCE build
	@mkdir -p $(dir $@)
	@signoff sim $(CONFIG) $* --corner tt --samples 0 --out $(BUILD)/typical/$* > $@ 2>&1; \
	if grep -qE "exited with|gave no value|not measured|error" $@ || ! grep -qE "^$* tt:" $@; then \
	  cat $@; exit 1; fi; \
	grep -E "^$* tt:" $@

FORCE:

# ============================================================================
# Crossings of passives against transistors, outside CI
# ============================================================================
CROSSINGS  := ss_lowrc_hot ss_lowrc_cold ff_highrc_hot ff_highrc_cold
SHORTEST   := startup enc tail walk oneshot trim

crossings: build
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do for bench in $(SHORTEST); do \
	  echo "$$bench $$corner"; \
	done; done | xargs -P $$(nproc) -n 2 sh -c \
	  'signoff sim benches/outside.toml $$0 --corner $$1 --samples 0 --out $(BUILD)/crossings/$$0_$$1 \
	   > $(BUILD)/crossings/$$0_$$1.log 2>&1; grep -E "^$$0 $$1:|row " $(BUILD)/crossings/$$0_$$1.log' \
	  | tee $(BUILD)/crossings.txt

# ============================================================================
# Select code off the rule, outside CI
# ============================================================================
# Each run is a copy of the sources with select_shift moved, so that ENC at
# ff_hot is shown with the capacitors one and two steps small and walk at
# ss_hot with them one and two steps large.
BAND_RUNS  := enc:ff_hot:-1 enc:ff_hot:-2 walk:ss_hot:1 walk:ss_hot:2

band: build
	@mkdir -p $(BUILD)/band
	@for run in $(BAND_RUNS); do echo $$run | tr : ' '; done | xargs -P $$(nproc) -n 3 sh -c \
	  'tree=$(BUILD)/band/$$0_$$1_$$2; rm -rf $$tree; mkdir -p $$tree/$(BUILD); \
	   git ls-files | tar -cf - -T - | tar -xf - -C $$tree; cp -r $(BUILD)/gds $(BUILD)/rtl $$tree/$(BUILD); \
	   sed -i "s/^\.param select_shift = 0$$/.param select_shift = $$2/" $$tree/benches/select_pins.inc; \
	   grep -q "select_shift = $$2$$" $$tree/benches/select_pins.inc || { echo "$$tree: no select_shift"; exit 1; }; \
	   (cd $$tree && signoff sim signoff/bhidra.toml $$0 --corner $$1 --samples 0 --out run) > $$tree.log 2>&1; \
	   echo "shift $$2: $$(grep -E "^$$0 $$1:" $$tree.log)"' \
	  | tee $(BUILD)/band.txt

# ============================================================================
# Threshold dispersion from the model, over a sign-off run's figures
# ============================================================================
dispersion:
	@$(PYTHON) model/dispersion.py --run $(BUILD)/signoff/bhidra/spec

# ============================================================================
# Sign-off, as CI runs it
# ============================================================================
# Every configuration in turn; each one's processor time is kept beside its
# report, because the checks run their benches on every core.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); mkdir -p $(BUILD)/cost; \
	  /usr/bin/time -f "%U %S %e" -o $(BUILD)/cost/$$name.txt signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory cost; exit $$status

cost:
	@echo "---- processor time of signoff run ----"
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  tail -n 1 $(BUILD)/cost/$$name.txt | \
	    awk -v name=$$name '{ printf "%-10s %6.1f core-minutes, %5.1f minutes\n", name, ($$1 + $$2) / 60, $$3 / 60 }' \
	    || exit 1; \
	done; \
	for file in $(CONFIGS:signoff/%.toml=$(BUILD)/cost/%.txt); do tail -n 1 $$file; done | \
	  awk '{ total += $$1 + $$2 } END { printf "all        %6.1f core-minutes\n", total / 60 }'

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check:
	$(PYTHON) -m pytest -q tests

test: signoff
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory check

clean:
	rm -rf $(BUILD)

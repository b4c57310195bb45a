# ----------------------------------------------------------------------------
# Makefile    Rakora build, sweeps and checks
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_DIR  := build/trim
CODES     := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
SOURCES   := $(wildcard spice/*.sp) models/coil.sp benches/conv.sp benches/tone_phasor

.PHONY: gain check signoff pending test trim clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

# whole-circuit conversion gain at tt, stored code
gain:
	signoff sim signoff/rakora.toml conv --corner tt

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: signoff pending test

# SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2, and both stop the check.
signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	@echo "== project tests"
	@tclsh tests/run.tcl

# ----------------------------------------------------------------------------
# Stored code
# ----------------------------------------------------------------------------

# Run as 'make -j8 trim'. Each code is one whole-circuit conv run at tt.
trim: $(foreach code,$(CODES),$(TRIM_DIR)/code_$(code)/run.log)
	tclsh trim/sweep.tcl pick $(TRIM_DIR) trim/typical_code.sp

$(TRIM_DIR)/code_%/run.log: $(SOURCES) trim/sweep.tcl trim/pick.tcl
	tclsh trim/sweep.tcl deck $* $(TRIM_DIR)/code_$*
	cd $(TRIM_DIR)/code_$* && ngspice -b run.sp > run.log.part 2>&1 && mv run.log.part run.log

clean:
	rm -rf build

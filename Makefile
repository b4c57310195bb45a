# ----------------------------------------------------------------------------
# Makefile    Rakora build, sweeps and checks
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_DIR  := build/trim
CODES     := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
SOURCES   := $(wildcard spice/*.sp) models/coil.sp benches/conv.sp benches/harness.sp benches/tone_phasor

PDK_ROOT  ?= /opt/pdk

.PHONY: gain check test trim bench layout clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

# whole-circuit conversion gain at tt, stored code
gain:
	signoff sim signoff/rakora.toml conv --corner tt

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Every configuration runs and the tests run even after a failure, so the
# log is whole. SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2.
check:
	@status=0; start=$$(date +%s); \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; \
	cat signoff/pending || status=1; \
	echo "== project tests"; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

test:
	@tclsh tests/run.tcl

# ----------------------------------------------------------------------------
# Stored code
# ----------------------------------------------------------------------------

# Run as 'make -j8 trim'. Each code is one whole-circuit conv run at tt.
trim: $(foreach code,$(CODES),$(TRIM_DIR)/code_$(code)/done)
	tclsh trim/sweep.tcl $(TRIM_DIR) trim/typical_code.sp

$(TRIM_DIR)/code_%/done: $(SOURCES) benches/run_bench.tcl
	tclsh benches/run_bench.tcl conv tt $(TRIM_DIR)/code_$* code=$*
	touch $@

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

# make bench BENCH=preamp_block CORNER=slow_cold
CORNER ?= tt
bench:
	signoff sim signoff/rakora.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Each layout/BLOCK.tcl runs in build/layout and writes BLOCK.gds there.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
LAYOUTS    := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	$(KLAYOUT_PY) layout/extblock.py $@

clean:
	rm -rf build

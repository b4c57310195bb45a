# ----------------------------------------------------------------------------
# Makefile    Rakora build, sweeps and checks
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
CONFIGS    := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
CODES      := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
CORNER     ?= tt
CORNERS    := tt,slow_cold,slow_hot,fast_hot

.PHONY: gain check test trim model sweep compression lo_drive iip2 bench crossings mismatch venv plots layout pictures clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

# whole-circuit conversion gain at tt and the stored code
gain: layout
	signoff sim signoff/rakora.toml sweep --corner tt --out build/gain

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Every configuration runs and the tests run even after a failure, so the
# log is whole. SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2.
check: layout venv
	@status=0; start=$$(date +%s); \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    TIMEFORMAT="$$config: %0R s wall, %0U s user, %0S s system"; \
	    time signoff run $$config || status=1; \
	done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; \
	cat signoff/pending || status=1; \
	echo "== project tests"; \
	TIMEFORMAT="project tests: %0R s wall, %0U s user, %0S s system"; \
	time tclsh tests/run.tcl || status=1; \
	exit $$status

test: venv
	@tclsh tests/run.tcl

# ----------------------------------------------------------------------------
# Model, trim and code sweeps
# ----------------------------------------------------------------------------

# Stored code: the trim routine on the model at tt stores the code it keeps.
trim: layout venv
	RAKORA_STORE=$(CURDIR)/trim/typical_code.sp signoff sim signoff/rakora.toml model --corner tt --out build/trim

# model fit and trim alone at every corner, with no whole-circuit run
model: layout venv
	signoff sim signoff/rakora.toml model --corner $(CORNERS) --out build/model

# Whole-circuit gain over codes at one corner:
# make sweep CORNER=slow_cold CODES=6,7,8,9
sweep: layout
	signoff sim signoff/rakora.toml sweep --corner $(CORNER) --at code=$(CODES) --out build/sweep/$(CORNER)

# Trimmed code of each corner, as conv printed it in the last sign-off run.
TRIMMED    ?= tt:6 slow_cold:7 slow_hot:7 fast_hot:6

# Gain of each stage at the trimmed code for single tones of -40 (small),
# -20 and -15 dBm at the port, each level from 100 ohm differential.
LEVELS     := 4.47m,44.7m,79.5m

compression: layout
	@status=0; \
	for pair in $(TRIMMED); do \
	    corner=$${pair%%:*}; code=$${pair##*:}; \
	    signoff sim signoff/rakora.toml sweep --corner $$corner --at code=$$code --at arf300=0 \
	        --at arf=$(LEVELS) --out build/compression/$$corner || status=1; \
	done; \
	exit $$status

# Gain at LO drives of -3, 0 and +3 dBm at tt and slow_cold, and the LO
# pair's peak Vds and Vdg at +3 dBm at fast_hot, at the trimmed code.
LO_LEVELS  := 0.3166,0.4472,0.6310

lo_drive: layout
	@status=0; \
	for pair in $(filter tt:% slow_cold:%,$(TRIMMED)); do \
	    corner=$${pair%%:*}; code=$${pair##*:}; \
	    signoff sim signoff/rakora.toml sweep --corner $$corner --at code=$$code \
	        --at alo=$(LO_LEVELS) --out build/lo_drive/$$corner || status=1; \
	done; \
	code=$(lastword $(subst :, ,$(filter fast_hot:%,$(TRIMMED)))); \
	signoff sim signoff/rakora.toml sweep --corner fast_hot --at code=$$code \
	    --at alo=0.6310 --out build/lo_drive/fast_hot || status=1; \
	exit $$status

# Second-order intercept at the trimmed code at tt, slow_cold and fast_hot,
# and over 20 fixed-seed mismatch samples at tt, each run printing the gain
# of every stage beside the products.
iip2: layout
	@status=0; \
	for pair in $(filter tt:% slow_cold:% fast_hot:%,$(TRIMMED)); do \
	    corner=$${pair%%:*}; code=$${pair##*:}; \
	    signoff sim signoff/rakora.toml iip2 --corner $$corner --at code=$$code \
	        --out build/iip2/$$corner || status=1; \
	done; \
	code=$(lastword $(subst :, ,$(filter tt:%,$(TRIMMED)))); \
	signoff sim signoff/rakora.toml iip2 --corner tt --at code=$$code --samples 20 \
	    --out build/iip2/samples || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------

# cocotb runs the trim routine inside Icarus, so the venv is made from a
# Python with a shared libpython ($$PYTHON_EXE on this machine).
VENV_PYTHON := build/venv/bin/python
COCOTB      := 2.0.1

venv: $(VENV_PYTHON)

$(VENV_PYTHON):
	$(or $(PYTHON_EXE),python3) -m venv build/venv
	$(VENV_PYTHON) -m pip install -q cocotb==$(COCOTB)

# datasheet curves, from the run of 'make check' and the tt run of 'make compression'
MATPLOTLIB := 3.11.2
PLOT_STAMP := build/venv/matplotlib.stamp

$(PLOT_STAMP): $(VENV_PYTHON)
	$(VENV_PYTHON) -m pip install -q matplotlib==$(MATPLOTLIB)
	touch $@

plots: $(PLOT_STAMP)
	$(VENV_PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

# make bench BENCH=preamp_block CORNER=slow_cold
bench: layout
	signoff sim signoff/rakora.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# ----------------------------------------------------------------------------
# Crossings and mismatch, outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench at slow_cold, at the passive and transistor
# crossings, and at fast_hot with the low supply. The mixer core has no
# supply pin, so it has no low-supply case.
CROSS_BENCHES := preamp_block lo_buffer_block if_buffer_block dac_block bias_block
CROSS_CORNERS := slow_cold,slow_cold_bcs,fast_hot_wcs

crossings: layout
	@status=0; \
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --out build/crossings/corners || status=1; \
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner fast_hot --at vdd=1.08 --out build/crossings/low_supply || status=1; \
	signoff sim benches/crossings_mixer_core.toml mixer_core_block --corner $(CROSS_CORNERS) --out build/crossings/mixer_core || status=1; \
	exit $$status

# idle with 100 fixed-seed samples at tt, where CI runs 20, and with 20 at
# the two corners that CI does not sample
mismatch: layout
	@status=0; \
	signoff sim signoff/rakora.toml idle --corner tt --samples 100 --out build/mismatch/tt || status=1; \
	signoff sim signoff/rakora.toml idle --corner slow_cold,fast_hot --samples 20 --out build/mismatch/corners || status=1; \
	exit $$status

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

# layout pictures for the documents, generated
pictures: layout
	@mkdir -p doc/figures
	for block in $(LAYOUTS); do $(KLAYOUT_PY) layout/picture.py build/layout/$$block.gds doc/figures/$$block.png || exit 1; done

clean:
	rm -rf build

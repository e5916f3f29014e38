# ==============================================================================
# Makefile : drumlin-pipe benches, tests and sign-off
# ==============================================================================
CORNER ?= tt
CONFIG := signoff/drumlin.toml
SIM    := signoff sim $(CONFIG)
BENCHES := logic flow model settling stability noise startup trim comparator clockgen switches overrange

.PHONY: all test test-schematic signoff pending crossings rtl converter converter-low-rc wake plots layout-plot $(BENCHES)

all: test

# ------------------------------------------------------------------------------
# Tests of the project's own measurements, trim procedure and logic
# ------------------------------------------------------------------------------
test: rtl
	python3 -m pytest -q tests

# net lookup against instance names on the schematic at tt, about a minute
test-schematic:
	python3 -m pytest -q -m schematic tests

rtl: | build
	iverilog -g2012 -o build/align.vvp rtl/align.sv
	yosys -q -p "read_slang rtl/align.sv; synth -top align"

# ------------------------------------------------------------------------------
# Main job: the whole converter at one corner, with its codes and code error
# ------------------------------------------------------------------------------
# About 35 minutes at tt on one core. The sign-off's verdict on the rows is printed but does not
# stop the target; only a record that gave no code error (a failed simulation) does.
CONVERTER_LOG := build/converter/spec/converter/$(CORNER)/command.log
converter:
	-$(SIM) converter --corner $(CORNER) --samples 0 --out build/converter
	@cat $(CONVERTER_LOG)
	@grep -q '^code_error_lsb = ' $(CONVERTER_LOG) || { echo "converter: the simulation failed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# One bench at one corner: make settling CORNER=ss_cold
# ------------------------------------------------------------------------------
$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Sign-off, every bench at every corner
# ------------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	signoff run signoff/wake.toml

# ------------------------------------------------------------------------------
# Front amplifier common mode after pd falls, at one of the eight corners of signoff/wake.toml
# ------------------------------------------------------------------------------
wake:
	signoff sim signoff/wake.toml wake --corner $(CORNER)

pending:
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Crossed corners, outside CI (runs/crossings.md)
# ------------------------------------------------------------------------------
CROSSINGS := ss_hot,ff_hot_low,ff_cold,ss_cold_low_rc,ff_hot_high_rc
JOBS      ?= 3
crossings:
	signoff sim runs/crossings.toml $(filter-out logic flow model,$(BENCHES)) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# The converter at ss, 1.71 V, -40 C with low resistors and capacitors, about 85 CPU-minutes
converter-low-rc:
	signoff sim runs/crossings.toml converter --corner ss_cold_low_rc --samples 0 --out build/converter_low_rc

# ------------------------------------------------------------------------------
# Plots of the model spectrum and the record's codes, from a sign-off run's logs
# ------------------------------------------------------------------------------
RUN ?= build/signoff/drumlin/spec
plots:
	python3 doc/plots.py --model $(RUN)/model/tt/command.log --converter $(RUN)/converter/tt/command.log \
	  --settling $(RUN)/settling/tt/settling_error.txt

# Routed correction logic from a flow run by hand (python3 -m tb.flow writes build/flow)
ALIGN_GDS ?= build/flow/orfs/results/sky130hd/align/base/6_final.gds
layout-plot:
	$(PYTHON_EXE) doc/layout_plot.py $(ALIGN_GDS) doc/img/align_layout.png

build:
	mkdir -p build

# ------------------------------------------------------------------------------
# Makefile   build, main job and tests of the islqcam macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/islqcam.toml
SEQ_VVP := build/seq/seq_cosim.vvp

.PHONY: all core seq macro test signoff clean row-bench

all: core seq

# generated core netlist
core:
	$(PYTHON) scripts/make_core.py cells/islqcam_core.sp

# sequencer for d_cosim
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/seq_cosim.sv rtl/seq.sv

# main job: the whole macro at typical
macro: all
	signoff sim $(CONFIG) macro --corner typ

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# generated bench deck
row-bench:
	$(PYTHON) scripts/make_row_bench.py

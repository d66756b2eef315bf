# ------------------------------------------------------------------------------
# Makefile   build, main job and tests of the islqcam macro
# ------------------------------------------------------------------------------

CONFIG  := signoff/islqcam.toml
SEQ_VVP := build/seq/seq_cosim.vvp
SEQ_SYNTH := build/seq/seq_synth.v
SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
STAMP   := $(VENV)/installed

# the benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all core seq macro test signoff clean row-bench crossings layout every-corner fast150 model

all: $(STAMP) core seq build/layout/qat_row.gds

# python environment, independent of HOME
$(STAMP): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# generated core netlist
core: $(STAMP)
	$(PYTHON) scripts/make_core.py cells/islqcam_core.sp

# sequencer for d_cosim
seq: $(SEQ_VVP) $(SEQ_SYNTH)

$(SEQ_VVP): rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/seq_cosim.sv rtl/seq.sv

# gate netlist of the sequencer, whose energy the macro bench measures
$(SEQ_SYNTH): rtl/seq.sv
	mkdir -p $(dir $@)
	yosys -q -l build/seq/seq_synth.log -p "read_liberty -lib $(SEQ_LIB); read_verilog -sv rtl/seq.sv; \
		synth -top seq -flatten; dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB); \
		opt_clean -purge; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		stat -liberty $(SEQ_LIB); write_verilog -noattr -noexpr $@"

# main job: the whole macro at typical
macro: all
	signoff sim $(CONFIG) macro --corner typ

# tests and sign-off, the drawn row first
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/qat_row.toml
	signoff run $(CONFIG)

signoff: all
	signoff run signoff/qat_row.toml
	signoff run $(CONFIG)

# block benches at the crossings of the supply, temperature and passive ranges,
# outside CI, three simulations at a time
CROSSINGS     := slow_cold,ff_hot_low,ff_passive_wcs,ss_passive_bcs
BLOCK_BENCHES := row periphery key_setup seq_cosim switches ecrl_states tanks

# --samples gives mismatch samples to every bench on its command line, so it
# goes to the offset bench alone and the other benches run once a crossing.
crossings: all
	status=0; \
	signoff sim scripts/crossings.toml sa_offset --corner $(CROSSINGS) --samples 5 \
		-j 3 --out build/crossings/sa_offset || status=1; \
	signoff sim scripts/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) \
		-j 3 --out build/crossings/blocks || status=1; \
	exit $$status

# whole-macro runs that a sign-off run leaves out for the CI's time: fast at
# fast_hot, lowe at fast_hot and sf_cold, and the 160 MS/s bench at every corner
RECORDS := scripts/records.toml

every-corner: all
	status=0; \
	signoff sim $(RECORDS) fast_every_corner \
		--corner $$($(PYTHON) -m islqcam.macro fast --left-out) \
		--out build/records/fast || status=1; \
	signoff sim $(RECORDS) lowe_every_corner \
		--corner $$($(PYTHON) -m islqcam.macro lowe --left-out) -j 2 \
		--out build/records/lowe || status=1; \
	exit $$status

model: all
	signoff sim $(RECORDS) lowe_model -j 3 \
		--corner $$($(PYTHON) -c 'from islqcam.macro import SIGNOFF_CORNERS; print(",".join(SIGNOFF_CORNERS["lowe"]))') \
		--out build/records/model

fast150: all
	signoff sim $(RECORDS) fast150 -j 3 --out build/records/fast150

clean:
	rm -rf build

# generated bench deck
row-bench: $(STAMP)
	$(PYTHON) scripts/make_row_bench.py

# drawn critical row and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/qat_row.gds doc/qat_row.png

build/layout/qat_row.gds: layout/qat_row.tcl cells/qat_cell.sp cells/qat_row.sp cells/sense_amp.sp
	mkdir -p build/layout
	cd build/layout && rm -f *.mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/qat_row.tcl > magic.log 2>&1
	test -s $@

doc/qat_row.png: build/layout/qat_row.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ --bands 6

# datasheet plots from the benches' outputs in a sign-off run folder
PLOT_RUN   ?= build/signoff
PLOT_LABEL ?= run folder $(PLOT_RUN)

.PHONY: plots

plots: $(STAMP) doc/qat_row.png
	$(PYTHON) scripts/make_plots.py $(PLOT_RUN) --label "$(PLOT_LABEL)"

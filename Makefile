# Flecal

SIGNOFF ?= signoff
CONFIG  := signoff/flecal.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: all cal test check rtl clean plots layout extract layout-plot flow flow-plot

# typical whole-circuit calibration: carries, words and settled codes
all: cal

cal: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

rtl: build/rtl/flecal_seq.vvp

build/rtl/flecal_seq.vvp: rtl/flecal_seq.sv tests/flecal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/flecal_seq.sv tests/flecal_cosim.sv

test: rtl
	tclsh tests/run.tcl

check: test layout extract
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(SIGNOFF) run signoff/flecal_ladder.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# drawn ladder, read by both configurations
layout: build/layout/flecal_ladder.gds

build/layout/flecal_ladder.gds: layout/flecal_ladder.tcl scripts/ladder_plan.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/flecal_ladder.tcl < /dev/null

# extracted ladder with each switch's fingers merged into one device, which both configurations simulate
extract: build/extracted/flecal_ladder_prepared.spice

build/extracted/flecal_ladder_prepared.spice: build/layout/flecal_ladder.gds scripts/prepare_extracted.tcl
	$(SIGNOFF) extract layout/extract.toml flecal_ladder
	tclsh scripts/prepare_extracted.tcl build/extracted/flecal_ladder.spice $@ vss

# sequencer through the OpenROAD flow, with its routing and slack figures
flow:
	tclsh flow/flow.tcl

clean:
	rm -rf build

# datasheet plots from the last typical runs (needs gnuplot)
plots:
	tclsh doc/plots/model_plots.tcl
	gnuplot doc/plots/plots.gp

# picture of the drawn ladder (needs KLayout's Python module)
layout-plot: layout
	$(PYTHON) doc/plots/layout_picture.py build/layout/flecal_ladder.gds doc/plots/ladder_layout.png 1200 540

# picture of the routed sequencer from the last flow (needs KLayout's Python module)
flow-plot:
	$(PYTHON) doc/plots/layout_picture.py build/flow/results/ihp-sg13g2/flecal_seq/base/6_final.gds doc/plots/seq_layout.png 640 640 metals

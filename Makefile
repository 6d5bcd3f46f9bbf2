# Flecal

SIGNOFF ?= signoff
CONFIG  := signoff/flecal.toml

.PHONY: all cal test check rtl clean plots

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

check: test
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# datasheet plots from the last typical runs (needs gnuplot)
plots:
	gnuplot doc/plots/plots.gp

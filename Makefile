# cuadamp build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist rtl check sim plot test clean
.NOTPARALLEL:

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 10 on an unconnected pin but still writes the netlist, so any
# non-zero status removes the output and fails the build
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/xschem $< \
	  || { rm -f $@; echo "xschem failed on $<"; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: build/rtl/cuadamp_cal.vvp

build/rtl/cuadamp_cal.vvp: rtl/cuadamp_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

check:
	$(PYTHON) -m unittest discover -s tests

# whole circuit at typical: rf, pulse and comparator benches
sim: all
	signoff sim signoff/cuadamp.toml pulse --corner tt
	signoff sim signoff/cuadamp.toml rf --corner tt
	signoff sim signoff/cuadamp.toml comparator --corner tt

# vg_cal and vg_line through one calibration, from the pulse bench at typical
plot: all
	signoff sim signoff/cuadamp.toml pulse --corner tt
	$(PYTHON) tools/plot_calibration.py build/signoff/cuadamp.sim.pulse doc/calibration.png

# what CI runs; the pending list is printed whatever the verdict
test: all check
	@status=0; signoff run signoff/cuadamp.toml || status=$$?; \
	echo; echo "bench times (wall, one thread a run):"; \
	python3 tools/bench_times.py build/signoff/cuadamp || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

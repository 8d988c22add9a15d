# ----------------------------------------------------------------------------------------------
# Makefile: Midvbe's build, sign-off and tests
# ----------------------------------------------------------------------------------------------
# `make` builds everything and runs the sign-off; `make test` runs the tests. Needs on PATH:
# python3 (3.11), xschem, magic, ngspice, netgen, klayout, iverilog, verilator and signoff;
# PDK_ROOT holding sky130A.

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
LAYOUTS    := $(wildcard layout/*.tcl)
GDS        := $(patsubst layout/%.tcl,build/gds/midvbe_%.gds,$(LAYOUTS))

.PHONY: all install fit size render netlist pictures target spread mc layout rtl rtl-test signoff test lock clean

all: install fit size render netlist layout rtl signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# Device fit: ngspice sweeps in build/fit, design/fit.toml rewritten only when its numbers move.
# Fails on a missed limit that signoff/pending does not list with its best figure.
fit: install
	$(PY) -m midvbe fit

# Sizer: design/sizing.toml, design/sizing.spice and design/predicted.csv from design/fit.toml,
# each rewritten only when its numbers move. numpy's BLAS runs on one thread: its spinning threads
# cost more than they give on the sizer's small matrices.
size: install
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m midvbe size

# Trim target: ngspice on build/netlist/midvbe_bgr.spice at tt over -40..125 C, in build/target;
# design/trim_target.spice rewritten only when its numbers move.
target: install netlist
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m midvbe target

# Measured spread of the untrimmed VREF, for the trim range: the tc bench at the five corners
# and the mc bench over 200 mismatch samples on the schematics, then design/trim_spread.toml.
SPREAD_SAMPLES := 200
spread: install netlist
	signoff sim signoff/bandgap.toml tc --schematic --samples 0 --out build/spread/corners
	signoff sim signoff/bandgap.toml mc --schematic --samples $(SPREAD_SAMPLES) --out build/spread/samples
	$(PY) -m midvbe spread --samples $(SPREAD_SAMPLES)

# Monte Carlo of the trimmed block: mctc and mc over 500 samples as CI runs them, mc once more
# with mc_sweep (its temperature sweep at 2.4 V, a datasheet figure), then doc/reports/mc500.md
# and its picture. Not part of CI. signoff refuses a parameter that a deck never uses, so each
# bench runs apart. signoff sim exits 1 when a row misses or a run is voided, which the report
# gives; a sample without its figure is refused by `python -m midvbe mc`, and any other exit
# stops make mc.
MC_SAMPLES := 500
mc: install netlist rtl
	signoff sim signoff/bandgap.toml mctc --schematic --samples $(MC_SAMPLES) --out build/mc/mctc || test $$? -eq 1
	signoff sim signoff/bandgap.toml mc --schematic --samples $(MC_SAMPLES) --out build/mc/mc || test $$? -eq 1
	signoff sim signoff/bandgap.toml mc --schematic --samples $(MC_SAMPLES) --at mc_sweep=1 --out build/mc/sweep || test $$? -eq 1
	$(PY) -m midvbe mc --samples $(MC_SAMPLES)

# The sizing's copies: every schematic and symbol in xschem/, and build/layout/sizing.tcl.
# render needs only the standard library, so a fault's copy of the project builds without .venv.
render:
	$(PYTHON) -m midvbe render

# xschem writes the top level's .subckt line as a comment unless top_is_subckt is set; it needs a
# ~/.xschem folder, runs started together want undo_type memory, and the cells' own symbols are
# found through xschem/ on the library path.
netlist: render
	mkdir -p build/netlist $(HOME)/.xschem
	for sch in $(SCHEMATICS); do \
	  cell=$$(basename $$sch .sch); \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/netlist -N $$cell.spice $$sch > build/netlist/$$cell.xschem.log 2>&1 || exit 1; \
	  grep -q "^\.subckt $$cell " build/netlist/$$cell.spice || { echo "no .subckt $$cell in its netlist"; exit 1; }; \
	done

# An SVG picture of every schematic in build/pictures, on a light background. xschem's full
# zoom leaves out the top of the title line, so the picture is zoomed out one step from it.
pictures: render
	mkdir -p build/pictures $(HOME)/.xschem
	for sch in $(SCHEMATICS); do \
	  cell=$$(basename $$sch .sch); \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    --command "xschem zoom_full; xschem zoom_out; xschem print svg build/pictures/$$cell.svg" \
	    $$sch > build/pictures/$$cell.xschem.log 2>&1 || exit 1; \
	  test -s build/pictures/$$cell.svg || { echo "no picture of $$cell"; exit 1; }; \
	done

# Each layout/CELL.tcl draws midvbe_CELL from build/layout/sizing.tcl and writes build/gds/midvbe_CELL.gds.
layout: render
	mkdir -p build/gds build/mag
	for tcl in $(LAYOUTS); do \
	  cell=midvbe_$$(basename $$tcl .tcl); \
	  rm -f build/gds/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$tcl < /dev/null > build/mag/$$cell.log 2>&1; \
	  test -s build/gds/$$cell.gds || { tail -20 build/mag/$$cell.log; echo "$$tcl wrote no build/gds/$$cell.gds"; exit 1; }; \
	done

# d_cosim models of the trim register and the sequencer, built by ngspice's vlnggen script. It
# quits with status 0 when Verilator fails, so a missing .so is what fails the build.
VLNGGEN := $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/vlnggen
RTL     := $(wildcard rtl/*.v)

rtl: build/rtl/trim_reg.so build/rtl/pwr_seq.so

# One model a top module, named after it: vlnggen names the .so after its first source, so the
# top's own file leads and the other sources follow.
build/rtl/%.so: $(RTL)
	mkdir -p build/rtl
	rm -rf $@ build/rtl/$*_obj_dir
	cd build/rtl && ngspice -b $(VLNGGEN) -- --top-module $* ../../rtl/$*.v \
	  $(patsubst %,../../%,$(filter-out rtl/$*.v,$(RTL))) > $*.vlnggen.log 2>&1
	test -s $@ || { tail -20 build/rtl/$*.vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Icarus testbenches of rtl/tb/, each printing PASS or FAIL lines; any FAIL, or no PASS, fails.
rtl-test:
	mkdir -p build/rtl-test
	for tb in rtl/tb/*_tb.v; do \
	  name=$$(basename $$tb .v); \
	  iverilog -g2012 -Wall -o build/rtl-test/$$name $$tb $(RTL) || exit 1; \
	  vvp -n build/rtl-test/$$name > build/rtl-test/$$name.log 2>&1; \
	  cat build/rtl-test/$$name.log; \
	  grep -q '^PASS' build/rtl-test/$$name.log || { echo "$$name: no PASS"; exit 1; }; \
	  ! grep -q '^FAIL' build/rtl-test/$$name.log || { echo "$$name failed"; exit 1; }; \
	done

signoff:
	signoff run signoff/bandgap.toml

test: install rtl-test rtl
	$(PY) -m pytest -q

# While working only, never in CI: the locked specification and pending list, copied unchanged.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

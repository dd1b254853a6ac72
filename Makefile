# ----------------------------------------------------------------------------
# Makefile  ELARD build, main job and tests
# ----------------------------------------------------------------------------

CELLS     := rect_array ring_osc ibias limiter envdet hcomp por
SUBCELLS  := $(filter-out $(CELLS),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIG    := signoff/elard.toml
MENDED    := signoff/elard_mended.toml
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
JOBS      ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk

.PHONY: all deps netlist system preamble test test-measure signoff cputime crossed clean

all: system

# ---- tools -------------------------------------------------------------------
# ngspice, xschem, signoff and the kit come with the machine; Tcl is Debian's.
deps:
	@command -v tclsh >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl; }
	@for tool in ngspice xschem signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done

# ---- leaf netlists -----------------------------------------------------------
# xschem wants a home with a .xschem folder; a private one keeps CI's HOME empty.
netlist: deps $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SUBCELLS:%=xschem/%.sch)
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ---- main job: the whole front end at the typical corner ----------------------
system: netlist
	signoff sim $(CONFIG) system --corner tt -j $(JOBS) --out build/signoff/main

# ---- whole Gen2 preamble at tt, outside CI (about 100 CPU-min) ---------------------
preamble: netlist
	signoff sim $(CONFIG) preamble --corner tt -j 1 --out build/signoff/preamble

# ---- tests -------------------------------------------------------------------
test: test-measure signoff cputime

test-measure: deps
	for suite in tests/measure/test_*.tcl; do tclsh $$suite || exit 1; done

signoff: netlist
	@echo "---- signoff/pending"
	@cat signoff/pending
	signoff run $(MENDED) -j $(JOBS)
	@start=$$(date +%s); signoff run $(CONFIG) -j $(JOBS); status=$$?; \
	    echo "signoff run: $$(( $$(date +%s) - start )) s wall on $(JOBS) cores"; exit $$status

# ngspice user time of each run, from the record that each deck writes
cputime:
	tclsh tools/cputime.tcl build/signoff/elard

# ---- crossed corners, outside CI ------------------------------------------------
# Each block's shortest bench at the corners that the locked ones leave out;
# the results, failures too, are recorded in doc/crossed_corners.rst.
crossed: netlist
	signoff run crossed/elard_crossed.toml -j $(JOBS)

clean:
	rm -rf build

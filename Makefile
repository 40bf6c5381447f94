# scirail: netlists, tests and sign-off.
#
#   make netlists                 xschem netlists of every xschem/*.sch
#   make test                     the Python tests (pytest tests/)
#   make signoff                  netlists, then the whole sign-off run
#   make sim BENCH=psr CORNER=tt  one bench while designing (AT=iload=2e-2 optional)
#
# The netlists in build/xschem/ are generated from the schematics and never
# committed; the sign-off configuration reads them from there.

SHELL := /bin/bash

# $PDK_ROOT comes from the environment (the kit's install folder)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Undo in memory: several xschem runs at once otherwise may exit 1 or cut a
# netlist short. XSCHEM_USER_LIBRARY_PATH (read by the kit's xschemrc) adds
# this project's xschem/ to the symbol search path, so that a parent finds its
# children's hand-written .sym (core: ea, varbias, buf); without it xschem
# writes "IS MISSING" in place of each child and exits 10.
XSCHEM := env PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
          xschem -n -s -q -x --rcfile $(XSCHEMRC) \
          --tcl 'set top_is_subckt 1; set undo_type memory'

SCH := $(wildcard xschem/*.sch)
SYM := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

CONFIG := signoff/scirail.toml
# at most two simulations at once on a shared machine
SIGNOFF_FLAGS ?= -j 2
BENCH ?=
CORNER ?= tt
AT ?=

.PHONY: all netlists test signoff sim validate clean
# a netlist that xschem failed to finish is removed, never simulated
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# Every netlist depends on every schematic and symbol: a parent's netlist
# holds its children's subcircuits.
$(NETLISTS): build/xschem/%.spice: xschem/%.sch $(SCH) $(SYM)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "a symbol of $* was not found"; rm -f $@; exit 1; }

test:
	python3 -m pytest tests/

validate:
	signoff validate $(CONFIG)

signoff: netlists
	signoff run $(CONFIG) $(SIGNOFF_FLAGS)

sim: netlists
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt] [AT=name=values]"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

clean:
	rm -rf build/xschem build/signoff

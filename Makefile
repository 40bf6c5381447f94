# ---------------------------------------------------------------------------
# Makefile: netlists, layout, tests and sign-off of scirail
# ---------------------------------------------------------------------------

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
# generated, never committed; the sign-off configurations read them here
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

CONFIG := signoff/scirail.toml
CORE_CONFIG := signoff/core.toml
PASS_CONFIG := signoff/pass.toml
# simulations at once: every core of the machine (one ngspice thread each)
SIGNOFF_FLAGS ?= -j $(shell nproc)
BENCH ?=
CORNER ?= tt
AT ?=

.PHONY: all netlists model layout extract rules test signoff sim validate check op-hints datasheet tbc-record clean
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

# the Verilog-A model, compiled; every ngspice run of the sign-off loads it
OSDI := build/models/scirail_ldo.osdi
model: $(OSDI)

$(OSDI): models/scirail_ldo.va
	@mkdir -p build/models
	openvaf $< -o $@

# the drawn cells: Magic runs layout/CELL.tcl in build/layout/CELL (its
# device cells land there) and writes CELL.gds and its LEF abstract
# CELL.lef, both copied up to build/layout; then EXTBlock goes over the
# core's RT (design review R13)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
define draw
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	@rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^$(1): ' build/layout/$(1)/magic.log || { echo "layout/$(1).tcl did not finish: build/layout/$(1)/magic.log"; tail -20 build/layout/$(1)/magic.log; exit 1; }
	@test -s build/layout/$(1)/$(1).lef || { echo "layout/$(1).tcl wrote no LEF: build/layout/$(1)/magic.log"; exit 1; }
	cp build/layout/$(1)/$(1).gds build/layout/$(1)/$(1).lef build/layout/
endef
layout: build/layout/core.gds build/layout/core.lef build/layout/pass.gds build/layout/pass.lef

build/layout/core.gds build/layout/core.lef &: layout/core.tcl layout/extblock.py
	$(call draw,core)
	python3 layout/extblock.py build/layout/core.gds

build/layout/pass.gds build/layout/pass.lef &: layout/pass.tcl
	$(call draw,pass)

# the flat netlists that the sign-off simulates (LVS match first); the
# pass device's fingers grouped as its schematic's instances (design
# failures, F27), the netlist that scirail.toml names
extract: build/extracted/core.spice build/extracted/pass_grouped.spice

build/extracted/core.spice: build/layout/core.gds build/xschem/core.spice
	signoff extract $(CORE_CONFIG) core

build/extracted/pass.spice: build/layout/pass.gds build/xschem/pass.spice
	signoff extract $(PASS_CONFIG) pass

build/extracted/pass_grouped.spice: build/extracted/pass.spice build/xschem/pass.spice layout/fingers.py
	python3 layout/fingers.py build/extracted/pass.spice build/xschem/pass.spice > $@

# LU.b and the wide-line spacing rules measured on the drawn cells; any
# violation, or a run that cannot finish, fails
rules: build/layout/core.gds build/layout/pass.gds
	@set -o pipefail; { echo "[core]" && python3 layout/measure_rules.py build/layout/core.gds core && \
	  echo "[pass]" && python3 layout/measure_rules.py build/layout/pass.gds pass; } | tee build/layout/rules.txt
	@! grep -E '_violations = [1-9]' build/layout/rules.txt

test: netlists extract
	python3 -m pytest tests/

validate:
	signoff validate $(CONFIG)
	signoff validate $(CORE_CONFIG)
	signoff validate $(PASS_CONFIG)

signoff: netlists layout extract model
	signoff run $(CORE_CONFIG) $(SIGNOFF_FLAGS)
	signoff run $(PASS_CONFIG) $(SIGNOFF_FLAGS)
	signoff run $(CONFIG) $(SIGNOFF_FLAGS)

# the verdict, the sign-off's last line: PASS, or OPEN (all that failed
# stands in signoff/pending); FAIL, ERROR, none or a failing status fail
define verdict
	@set -o pipefail; signoff run $(1) $(SIGNOFF_FLAGS) 2>&1 | tee $(2); \
	  status=$$?; \
	  verdict=$$(tail -n 1 $(2)); \
	  echo "verdict of $(1): $${verdict:-none}"; \
	  test $$status -eq 0 || { echo "signoff exited with status $$status"; exit 1; }; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "the sign-off did not end PASS or OPEN"; exit 1;; esac
endef

# the README's test command, run by CI
check: test rules netlists layout model
	@echo; echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; echo
	$(call verdict,$(CORE_CONFIG),build/signoff-core.log)
	$(call verdict,$(PASS_CONFIG),build/signoff-pass.log)
	$(call verdict,$(CONFIG),build/signoff.log)

# nodesets of loop, loop_inductor and psr, generated and committed: rerun
# after a circuit change (design failures, F12)
op-hints: netlists layout extract model
	signoff sim $(CONFIG) op_state --corner tt,ss_cold,ff_hot
	python3 benches/op_hints.py build/signoff/scirail.sim.op_state/spec/op_state

# one bench while designing, e.g. make sim BENCH=psr CORNER=tt AT=iload=2e-2
sim: netlists layout extract model
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt] [AT=name=values]"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# the datasheet's curves and electrical table
# not run by CI; doc/curves.py needs doc/requirements.txt installed
VALUES ?= build/signoff/scirail/spec/values.csv
DATASHEET := build/datasheet
# simulations at once (the trim curve has four corners)
DATASHEET_FLAGS ?= -j 2
datasheet: netlists layout extract model
	@test -f "$(VALUES)" || { echo "VALUES=$(VALUES): no such file (make signoff writes it)"; exit 2; }
	signoff sim $(CONFIG) ds_load_step --corner tt $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_load_step
	signoff sim $(CONFIG) ds_psr --corner tt,ss_hot --at iload=1e-4,2e-3,2e-2 $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_psr
	signoff sim $(CONFIG) ds_loop --corner tt --at iload=1e-4,2e-2 $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_loop
	signoff sim $(CONFIG) ds_wakeup --corner tt $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_wakeup
	signoff sim $(CONFIG) ds_sink --corner tt $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_sink
	signoff sim $(CONFIG) ds_trimcurve --corner tt,ss_cold,ss_hot,ff_hot $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_trimcurve
	signoff sim $(CONFIG) ds_imon --corner tt,ss_cold,ss_hot,ff_hot $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_imon
	signoff sim $(CONFIG) ds_imon_step --corner tt $(DATASHEET_FLAGS) --out $(DATASHEET)/ds_imon_step
	python3 doc/curves.py
	python3 doc/datasheet_tables.py $(VALUES) > $(DATASHEET)/electrical.md || { rm -f $(DATASHEET)/electrical.md; exit 1; }
	@echo "$(DATASHEET)/electrical.md from $(VALUES)"

# what the TBC contributes (design review, R15): load_step at tt and ss_hot,
# schematic cells, as designed, both plates on AMPOUT and four times the area,
# each a copy in build/tbc; writes doc/tbc.md (run MG-42). Not run by CI.
TBC := build/tbc
TBC_FLAGS ?= -j 2
tbc-record: netlists model
	python3 doc/tbc_record.py variants
	signoff sim $(TBC)/designed/scirail.toml load_step --corner tt,ss_hot --schematic $(TBC_FLAGS) --out $(TBC)/designed/run
	signoff sim $(TBC)/noc/scirail.toml load_step --corner tt,ss_hot --schematic $(TBC_FLAGS) --out $(TBC)/noc/run
	signoff sim $(TBC)/x4/scirail.toml load_step --corner tt,ss_hot --schematic $(TBC_FLAGS) --out $(TBC)/x4/run
	python3 doc/tbc_record.py record

clean:
	rm -rf build/xschem build/models build/layout build/extracted build/signoff build/datasheet build/tbc

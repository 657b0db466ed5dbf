# Hurvo: 2.4 GHz LC VCO hard macro on IHP SG13G2.
# `make test` is the check that CI runs; `make typical` is the main job at the typical corner.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl typical test corners startup-mc layout pex model testmode datasheet clean

all: netlist rtl

# Leaf cells: xschem writes each schematic as a subcircuit (its pins in schematic order).
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >$(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# The test counter, compiled for d_cosim (Icarus) inside the whole-circuit ngspice run.
rtl: $(BUILD)/rtl/hurvo_test.vvp

$(BUILD)/rtl/hurvo_test.vvp: rtl/hurvo_test.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The check that CI runs: build from source, the measurement code's tests, then the sign-off of
# every configuration, whole. Only a last line of SIGNOFF PASS is signed off.
test: netlist rtl
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending (figures not yet met, parts not yet built) =="
	@cat signoff/pending
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c =="; \
	  signoff run $$c 2>&1 | tee $(BUILD)/$$(basename $$c .toml).signoff.log || exit 1; \
	done

# The main job: the whole circuit and the sweep at the typical corner, with the results table.
typical: netlist rtl
	signoff sim signoff/hurvo.toml whole --corner typical
	signoff sim signoff/hurvo.toml sweep --corner typical

# Parts of the specification that are not built yet: each fails with its reason.
corners startup-mc layout pex model testmode datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf $(BUILD)

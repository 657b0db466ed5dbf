# ----------------------------------------------------------------------------
# Makefile: Hurvo's build, benches' targets and the check that CI runs
# ----------------------------------------------------------------------------
# Hurvo, the 2.4 GHz LC VCO hard macro on IHP SG13G2.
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

.PHONY: all netlist rtl typical test corners startup-mc layout pex rc model testmode datasheet clean

all: netlist rtl

# Leaf cells: xschem writes each schematic as a subcircuit (its pins in schematic order).
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >$(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# The test counter, compiled for d_cosim (Icarus) inside the ngspice runs (whole circuit, logic
# bench), and its reset test with the counter (benches/hurvo_test_reset_tb.sv, run by the logic bench).
rtl: $(BUILD)/rtl/hurvo_test.vvp $(BUILD)/rtl/hurvo_test_reset.vvp

$(BUILD)/rtl/hurvo_test.vvp: rtl/hurvo_test.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/hurvo_test_reset.vvp: benches/hurvo_test_reset_tb.sv rtl/hurvo_test.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s hurvo_test_reset_tb -o $@ $^

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The macro's configuration (the longest) and the short ones beside it (the drawn core, the crossing)
MAIN_CONFIG := signoff/hurvo.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

# The sign-off's core budget: this machine's cores (8 on CI's machine; 2 on a small one). The macro's
# configuration runs SIGNOFF_J bench jobs at once (one core each: 5 on 8 cores); the short ones share
# one more core, one after the other, and give it to the pool when they are done; the pool
# (build/cores: one token file a core, benches/macro.py) holds the rest, for the command benches'
# further ngspice workers. So no more ngspice run at once than there are cores.
CORES      := $(shell nproc 2>/dev/null || echo 1)
SIGNOFF_J  := $(shell c=$(CORES); echo $$(( c > 4 ? c - 3 : 1 )))
POOL_CORES := $(shell c=$(CORES); j=$(SIGNOFF_J); echo $$(( c - j - 1 > 0 ? c - j - 1 : 0 )))

# The check that CI runs: build from source (leaf netlists, the counter, the drawn core's GDS and its
# LVS reference), the measurement code's tests, then the sign-off of every configuration, whole, side
# by side under the core budget above (each configuration runs even when another fails; the target
# fails if any does). Each configuration's log is printed when all are done, with its wall time.
# Only a last line of SIGNOFF PASS is signed off.
test: netlist rtl model $(BUILD)/extracted/hurvo_core.merged.spice $(BUILD)/extracted/hurvo_core.rc.spice \
      $(BUILD)/extracted/hurvo_core_c.spice $(BUILD)/extracted/hurvo_core_rs.spice
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending (figures not yet met, parts not yet built) =="
	@cat signoff/pending
	@echo "== sign-off on $(CORES) cores: $(MAIN_CONFIG) with $(SIGNOFF_J) bench jobs, $(SIDE_CONFIGS) on one core, $(POOL_CORES) in the pool =="
	@rm -rf $(BUILD)/cores && mkdir -p $(BUILD)/cores && \
	for i in $$(seq 1 $(POOL_CORES)); do : > $(BUILD)/cores/core_$$i; done; \
	export HURVO_CORE_POOL=$(abspath $(BUILD)/cores); \
	run() { n=$$(basename $$1 .toml); t0=$$(date +%s); \
	  signoff run $$1 -j $$2 > $(BUILD)/$$n.signoff.log 2>&1; echo $$? > $(BUILD)/$$n.signoff.rc; \
	  echo "$$(( $$(date +%s) - t0 ))" > $(BUILD)/$$n.signoff.seconds; }; \
	run $(MAIN_CONFIG) $(SIGNOFF_J) & \
	( for c in $(SIDE_CONFIGS); do run $$c 1; done; : > $(BUILD)/cores/core_side ) & \
	wait; rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c ($$(cat $(BUILD)/$$n.signoff.seconds) s) =="; cat $(BUILD)/$$n.signoff.log; \
	  [ "$$(cat $(BUILD)/$$n.signoff.rc)" = 0 ] || rc=1; \
	done; exit $$rc

# The main job: the whole circuit and the sweep at the typical corner, with the results table.
typical: netlist rtl
	signoff sim signoff/hurvo.toml whole --corner typical
	signoff sim signoff/hurvo.toml sweep --corner typical

# The drawn core (layout/hurvo_core.tcl). LVS reference: the core's leaf netlists and its level,
# without wire loads. `make layout` draws it in Magic and runs its sign-off (DRC, LVS, extraction
# and its own row); `make pex` writes Magic's capacitance-only extraction of it.
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := hurvo_gm hurvo_var hurvo_bandbit hurvo_tail hurvo_turbo

$(BUILD)/hurvo_core.spice: $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CORE_LEAVES))) spice/hurvo_core.spice
	cat $^ > $@

$(BUILD)/layout/hurvo_core.gds: layout/hurvo_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hurvo_core.tcl > $(BUILD)/layout/draw.log 2>&1 || { tail -20 $(BUILD)/layout/draw.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/extblock.py $@

layout: netlist $(BUILD)/extracted/hurvo_core.rc.spice $(BUILD)/extracted/hurvo_core_c.spice \
        $(BUILD)/extracted/hurvo_core_rs.spice
	set -o pipefail; signoff run signoff/hurvo_core.toml 2>&1 | tee $(BUILD)/hurvo_core.signoff.log

# Magic's extraction (capacitance only) through the sign-off, then each device's fingers as one
# device, named after the schematic device it realises (for the noise budget by block): the netlist
# that every bench simulates.
$(BUILD)/extracted/hurvo_core.merged.spice: $(BUILD)/hurvo_core.spice $(BUILD)/layout/hurvo_core.gds layout/merge_fingers.py
	signoff extract layout/extract.toml hurvo_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/hurvo_core.spice $@ $(BUILD)/hurvo_core.spice

pex: netlist $(BUILD)/extracted/hurvo_core.merged.spice
	@echo "capacitance-only extraction: build/extracted/hurvo_core.spice, fingers merged: build/extracted/hurvo_core.merged.spice"

# Magic's resistance-and-capacitance extraction of the core in the kit's high-resistance style
# (layout/extract_rc.tcl, in build/extracted/rc/), written as .subckt hurvo_core in the schematic's
# port order (layout/rc_netlist.py): the netlist of the core's configuration (signoff/hurvo_core.toml).
$(BUILD)/extracted/hurvo_core.rc.spice: $(BUILD)/layout/hurvo_core.gds $(BUILD)/hurvo_core.spice layout/extract_rc.tcl layout/rc_netlist.py
	@mkdir -p $(BUILD)/extracted/rc
	cd $(BUILD)/extracted/rc && rm -f *.ext *.spice && HURVO_GDS=$(abspath $(BUILD)/layout/hurvo_core.gds) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract_rc.tcl) > extract.log 2>&1; \
	  grep -q '^extract_rc: finished' extract.log && grep -q 'current style is "ngspice(hrhc)"' extract.log \
	  || { tail -20 extract.log; echo "extract_rc: no rc extraction in style ngspice(hrhc)"; exit 1; }
	$(PYTHON) layout/rc_netlist.py $(BUILD)/extracted/rc/hurvo_core_rc.spice $(BUILD)/hurvo_core.spice $@

# The capacitance-only netlist under the name hurvo_core_c, beside the rc one in the core_rc bench
$(BUILD)/extracted/hurvo_core_c.spice: $(BUILD)/extracted/hurvo_core.merged.spice
	sed -e 's/^\.subckt hurvo_core /.subckt hurvo_core_c /' -e 's/^\.ends hurvo_core$$/.ends hurvo_core_c/' $< > $@
	@grep -q '^\.subckt hurvo_core_c ' $@ && grep -q '^\.ends hurvo_core_c$$' $@ || { echo "$@: no hurvo_core_c"; exit 1; }

# The rc netlist with its wiring resistors divided by 10 (layout/rc_scaled.py; benches/core_rc.py
# RS_FACTOR) under the name hurvo_core_rs: the tank_rc bench's like-for-like reference, the same
# devices finger by finger and the same capacitance as the rc netlist, so that only the wiring's
# resistance differs
$(BUILD)/extracted/hurvo_core_rs.spice: $(BUILD)/extracted/hurvo_core.rc.spice layout/rc_scaled.py
	$(PYTHON) layout/rc_scaled.py $< $@ hurvo_core_rs 10

rc: netlist $(BUILD)/extracted/hurvo_core.rc.spice $(BUILD)/extracted/hurvo_core_c.spice \
    $(BUILD)/extracted/hurvo_core_rs.spice

# Outside CI, recorded in docs/: each block's shortest bench at the crossings of the specification's
# ranges (benches/crossings.toml, nominal, one corner at a time), and the start-up margin over its 40
# fixed-seed mismatch samples at the slow corner.
CROSS_BENCHES := startup_gm testpath det startup ratings
CROSS_CORNERS := ss_cold_hi ff_hot_lo ss_pass_bcs ff_pass_wcs
# band coverage (benches/coverage.py) at every crossing of supply and temperature of the three MOS corners
COVER_CORNERS := tt_cold_lo tt_hot_lo tt_cold_hi tt_hot_hi ss_hot_lo ss_cold_hi ss_hot_hi ff_cold_lo ff_hot_lo ff_cold_hi
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(addprefix $(b):,$(CROSS_CORNERS))) $(addprefix coverage:,$(COVER_CORNERS))

# Every bench runs at every corner even after a failure; a run that fails is logged and the target
# fails at its end. The log's first line holds the date and the commit (and whether the tree was clean);
# each run's own output (every line the bench printed) is kept as build/corners/BENCH.CORNER.log.
corners: netlist rtl $(BUILD)/extracted/hurvo_core.merged.spice
	@set -o pipefail; fail=0; \
	echo "== make corners, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git log -1 --format=%h 2>/dev/null || echo unknown)$$(git status --porcelain 2>/dev/null | grep -q . && echo ' with uncommitted changes')" \
	  | tee $(BUILD)/corners.log; \
	for r in $(CROSS_RUNS); do b=$${r%%:*}; c=$${r#*:}; \
	  echo "== signoff sim benches/crossings.toml $$b --corner $$c --samples 0" | tee -a $(BUILD)/corners.log; \
	  signoff sim benches/crossings.toml $$b --corner $$c --samples 0 2>&1 | tee -a $(BUILD)/corners.log \
	    || { echo "== FAILED: $$b at $$c did not run to its end" | tee -a $(BUILD)/corners.log; fail=1; }; \
	  mkdir -p $(BUILD)/corners; for f in run.log command.log; do \
	    [ -f $(BUILD)/signoff/crossings.sim.$$b/spec/$$b/$$c/$$f ] && cp $(BUILD)/signoff/crossings.sim.$$b/spec/$$b/$$c/$$f $(BUILD)/corners/$$b.$$c.log; \
	  done; true; \
	done; exit $$fail

startup-mc: netlist rtl
	@set -o pipefail; signoff sim signoff/hurvo.toml startup_gm --corner slow 2>&1 | tee $(BUILD)/startup-mc.log

# The test counter through the kit's stock OpenROAD flow (flow/config.mk, flow/hurvo_test.sdc): routed on
# one thread, timed at the slow and fast Liberty corners; prints its figures (the sign-off's bench flow).
testmode:
	bash flow/run.sh

# The Verilog-A model of the macro (model/hurvo.va), compiled by OpenVAF for ngspice's OSDI
# (`pre_osdi build/model/hurvo.osdi` in a deck's .control, `.model NAME hurvo_vco`).
model: $(BUILD)/model/hurvo.osdi

$(BUILD)/model/hurvo.osdi: model/hurvo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The datasheet (datasheet/hurvo.md and its plots) from the last sign-off run of signoff/hurvo.toml
# (build/signoff/hurvo: report.json and the benches' outputs; run `make test` first), and the
# core's layout plot from its GDS. It simulates nothing; a missing or unreadable output stops it.
datasheet: $(BUILD)/layout/hurvo_core.gds
	$(PYTHON) datasheet/make_datasheet.py $(BUILD)/signoff/hurvo datasheet
	$${PYTHON_EXE:-python3} layout/plot_gds.py $(BUILD)/layout/hurvo_core.gds datasheet/core_layout.png

clean:
	rm -rf $(BUILD)

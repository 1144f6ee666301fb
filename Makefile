# limber-disc: sustaining TIA for a 149.3 MHz MEMS disc resonator, IHP SG13G2.
#   make            deps, netlists, logic, then every bench at tt: the results table
#   make netlists   leaf schematics and the logic (synthesised, and routed by make flow) into build/
#   make flow       the logic placed and routed by the kit's stock OpenROAD flow (ORFS) in build/flow
#   make layout     the drawn core: build/layout/tia_core.gds (and .mag), and its LVS schematic
#   make test       the known-answer tests (pytest), the drawn core's sign-off (signoff/core.toml), the
#                   whole sign-off (signoff run signoff/tia.toml),
#                   then the pending list
#   make crossings  the blocks' shortest benches at the crossings the locked corners leave out (not in CI)
#   make datasheet RUN=build/signoff/tia   doc/datasheet.md and its PNGs from that run (not in CI)
#   make oscillate  the closed loop at transistor level with the resonator at tt, from the envelope
#                   model's equilibrium, a few microseconds (not in CI; about 15 CPU-minutes)
# Tools on PATH: xschem, yosys (read_slang built in), ngspice, signoff, openroad, sta, klayout.
# PDK_ROOT holds ihp-sg13g2; FLOW_HOME is ORFS's flow folder.

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
FLOW_HOME  ?= /opt/orfs/flow
# One BLAS thread for every Python step (pytest, the command benches): their fits are small, and
# OpenBLAS's idle thread pool only burns CPU time (about 1.7 s a process on import alone).
export OPENBLAS_NUM_THREADS ?= 1
PYTHON     ?= python3
PYTHON_EXE ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KITCELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LEAVES     := tia_preamp tia_ch tia_buf tia_bias tia_testpath tia_alc
NETLISTS   := $(LEAVES:%=build/netlists/%.spice) build/logic/tia_ctrl.spice build/logic/tia_ctrl.v
BENCHES    := zt sweep rin noise testmode power kick startup loops headroom preamp coupling logic flow model

.PHONY: all deps netlists layout flow table test crossings datasheet oscillate clean
all: deps netlists table

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# Leaf schematics. xschem needs a writable ~/.xschem; CI runs with an empty HOME.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $*.spice $< >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subckt $* into $@"; rm -f $@; exit 1; }

# The trim and mode logic. Yosys maps the SystemVerilog onto the kit's cells: build/logic/tia_ctrl.v,
# the synthesis netlist, is the logic bench's gate-level view.
build/logic/tia_ctrl.v: rtl/tia_ctrl.sv flow/tia_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/tia_ctrl.yosys.log -c flow/tia_ctrl.tcl

# The kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) places and routes the same RTL from
# flow/orfs/config.mk, with every result, log and report under build/flow (WORK_HOME). It runs
# from its own synthesis to the final report, then ORFS's KLayout DRC (target drc); one folder
# is cleared first so that nothing of an older run survives. Two cores; the run's times go to
# build/flow/time.log. The stamp lists the inputs' hashes: the flow bench refuses results whose
# inputs changed since. The routed netlist (6_final.v, fill cells already dropped by ORFS) is
# copied to build/logic/tia_ctrl_routed.v.
FLOW_DIR    := build/flow
FLOW_RES    := $(FLOW_DIR)/results/ihp-sg13g2/tia_ctrl/base
FLOW_INPUTS := rtl/tia_ctrl.sv flow/orfs/config.mk flow/orfs/constraint.sdc flow/orfs/make_tracks.tcl flow/orfs/fastroute.tcl
flow: build/logic/tia_ctrl_routed.v

$(FLOW_DIR)/inputs.sha256: $(FLOW_INPUTS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME ($(FLOW_HOME)) holds no ORFS Makefile"; exit 1; }
	rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	TIMEFORMAT='ORFS wall %R s, user %U s, system %S s'; \
	{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/flow/orfs/config.mk WORK_HOME=$(CURDIR)/$(FLOW_DIR) NUM_CORES=2 \
	    finish drc > $(FLOW_DIR)/orfs.log 2>&1 || { tail -30 $(FLOW_DIR)/orfs.log; exit 1; }; } 2> $(FLOW_DIR)/time.log
	@cat $(FLOW_DIR)/time.log
	sha256sum $(FLOW_INPUTS) > $@

build/logic/tia_ctrl_routed.v: $(FLOW_DIR)/inputs.sha256
	@mkdir -p $(@D)
	cp $(FLOW_RES)/6_final.v $@

# The SPICE subcircuit that every analog bench simulates: the converter writes the routed netlist
# with the kit's port order of each cell and the RTL's port order of the block (a generated file,
# never committed).
build/logic/tia_ctrl.spice: build/logic/tia_ctrl_routed.v rtl/tia_ctrl.sv flow/vlog2spice.py
	$(PYTHON) flow/vlog2spice.py $< $(KITCELLS) $@ --ports rtl/tia_ctrl.sv

# The drawn core. Magic draws it from the one script into .mag files, and a fresh Magic writes
# the GDS from them (written in the drawing session, the rppd lost its pSD). Magic writes rppd
# without EXTBlock (111/0), which flow/extblock.py adds over each rppd. The LVS
# schematic is the two leaves and the hand-written level above them in one file.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/tia_core.gds build/netlists/tia_core.spice build/extracted/tia_core.merged.spice

# The netlist that the benches simulate: Magic's capacitance-only extraction (signoff extract, which
# also runs the match against the schematic), with the parallel fingers merged into devices with m by
# flow/merge_parallel.py (a generated file; the sign-off compares it with the schematic and with
# Magic's capacitance again before any bench uses it).
build/extracted/tia_core.merged.spice: build/layout/tia_core.gds build/netlists/tia_core.spice flow/merge_parallel.py
	signoff extract signoff/core.toml tia_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) flow/merge_parallel.py build/extracted/tia_core.spice $@

build/layout/tia_core.gds: layout/tia_core.tcl flow/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -q '^CONFLICTS 0$$' build/layout/magic.log || { grep CONFLICT build/layout/magic.log; exit 1; }
	@grep -E '^(AREA|MAGIC_DRC)' build/layout/magic.log
	cd $(@D) && echo 'load tia_core; gds write tia_core.gds; quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) > gds.log 2>&1
	$(PYTHON_EXE) flow/extblock.py $@

build/netlists/tia_core.spice: build/netlists/tia_preamp.spice build/netlists/tia_ch.spice netlist/tia_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^) > $@
	cat netlist/tia_core.spice >> $@

# Every bench at the typical corner, one table of figures (no mismatch samples here).
# signoff sim exits 1 when a row is missed as well as when a run fails, so its status is kept
# aside; the table script fails when any bench printed no figures (a run that failed).
table: netlists layout
	signoff sim signoff/tia.toml $(BENCHES) --corner tt --samples 0 --out build/table > build/table.log || echo "signoff sim exit status $$?" >> build/table.log
	$(PYTHON) benches/table.py build/table.log build/table/spec/table.md

# The crossings that the specification's ranges allow and the five locked corners leave out, each
# a locked corner with its temperature and both supplies set (--at vdd alone would leave VDDO at the
# corner's value): fast and hot at low supply, slow and cold at high supply, typical at both
# temperature ends, passives against transistors (ff with res and cap wcs, hot; ss with bcs, cold),
# and the two split supplies. Every bench prints both supplies. Run by hand, once, outside CI; the
# results, failures too, go in the design notes with the run. One log a case in build/crossings/.
CROSS_JOBS    ?= 2
CROSS_BENCHES := preamp zt rin headroom testmode loops startup
CROSSINGS := ff_hot_low:ff_cold_lowrc:85:1.08:1.08 ss_cold_high:ss_cold_highrc:-40:1.32:1.32 \
             tt_cold:tt:-40:1.2:1.2 tt_hot:tt:85:1.2:1.2 \
             ff_wcs_hot:ff_cold_highrc:85:1.32:1.32 ss_bcs_cold:ss_hot_lowrc:-40:1.08:1.08 \
             tt_vdda_low:tt:27:1.08:1.32 tt_vddo_low:tt:27:1.32:1.08
crossings: netlists layout
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  IFS=: read name corner temp vdda vddo <<< "$$c"; \
	  echo "crossing $$name: $$corner at $$temp C, VDDA $$vdda V, VDDO $$vddo V"; \
	  signoff sim signoff/tia.toml $(CROSS_BENCHES) --corner $$corner --samples 0 -j $(CROSS_JOBS) \
	    --at temp=$$temp --at vdd=$$vdda --at vddo=$$vddo --out build/crossings/$$name \
	    > build/crossings/$$name.log 2>&1 || true; \
	  grep -E "^[a-z_]+ $$corner|^row" build/crossings/$$name.log; \
	done

# The whole sign-off: every bench at the five corners, the mismatch runs, the lock.
# Its last line is the verdict; only SIGNOFF PASS is signed off. Then the open items.
test: deps netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/tia.toml
	@echo; echo "Open items (signoff/pending):"; cat signoff/pending

# The datasheet: doc/datasheet.md and its PNGs, written by the model from one named sign-off run
# (RUN: build/signoff/tia after `make test`, or a `signoff sim ... --out DIR` folder while working) and
# the model's records in it. Its own runs go to build/datasheet/: the trim sweep (zt and power at tt
# and ss_hot_lowrc, five coarse codes: 20 runs, about 200 s of CPU) always, and 50 mismatch samples at
# tt only for a folder that holds none (DATASHEET_FLAGS=--partial). Not part of `make test`: it is run
# after the sign-off, on that run. It refuses to print while the amplitude loop's words (ALC_WORDS in
# model/datasheet.py) are empty, and once signoff/tia.toml lists the alc bench it needs its logs.
RUN ?= build/signoff/tia
DATASHEET_FLAGS ?=
datasheet: deps netlists layout
	$(PYTHON) -m model.datasheet $(RUN) -j 2 $(DATASHEET_FLAGS)

# The closed loop at transistor level (issue of the amplitude loop, part 6): the alc bench at tt gives the
# envelope model's equilibrium (A0 and VCTL at Rx 140 kOhm); benches/oscillate.py closes tia_top with the
# resonator's bench model there and follows it for OSC_US microseconds (default 4) at OSC_STEPS steps a
# period (default 64), against a bare RLC branch at the same step. Outside CI: the README names the run.
# signoff sim exits 1 when an alc row misses, which does not void its figures: the oscillate bench reads
# them and fails itself if any it needs is missing.
OSC_US    ?= 4
OSC_STEPS ?= 64
oscillate: deps netlists layout
	@mkdir -p build/oscillate
	signoff sim signoff/tia.toml alc --corner tt --samples 0 --out build/oscillate/alc > build/oscillate/alc.log 2>&1 || true
	OSC_FROM=build/oscillate/alc OSC_US=$(OSC_US) OSC_STEPS=$(OSC_STEPS) \
	  signoff sim signoff/oscillate.toml oscillate --corner tt --samples 0 --out build/oscillate/run
	@grep -h "= " build/oscillate/run/spec/oscillate/tt/command.log

clean:
	rm -rf build

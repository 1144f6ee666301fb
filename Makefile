# limber-disc: sustaining TIA for a 149.3 MHz MEMS disc resonator, IHP SG13G2.
#   make            deps, netlists, logic, then every bench at tt: the results table
#   make netlists   leaf schematics and the synthesised logic into build/ (nothing else)
#   make layout     the drawn core: build/layout/tia_core.gds (and .mag), and its LVS schematic
#   make test       the known-answer tests (pytest), the drawn core's sign-off (signoff/core.toml), the
#                   whole sign-off (signoff run signoff/tia.toml),
#                   then the pending list
#   make crossings  the blocks' shortest benches at the crossings the locked corners leave out (not in CI)
# Tools on PATH: xschem, yosys (read_slang built in), ngspice, signoff. PDK_ROOT holds ihp-sg13g2.

SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
PYTHON     ?= python3
PYTHON_EXE ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KITCELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LEAVES     := tia_preamp tia_ch tia_buf tia_bias tia_testpath
NETLISTS   := $(LEAVES:%=build/netlists/%.spice) build/logic/tia_ctrl.spice
BENCHES    := zt sweep rin noise testmode power kick startup loops headroom preamp coupling

.PHONY: all deps netlists layout table test crossings clean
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

# The trim and mode logic: Yosys maps the SystemVerilog onto the kit's cells, then the
# converter writes a SPICE subcircuit in the kit's port order (a generated file, never committed).
build/logic/tia_ctrl.spice: rtl/tia_ctrl.sv flow/tia_ctrl.tcl flow/vlog2spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/tia_ctrl.yosys.log -c flow/tia_ctrl.tcl
	$(PYTHON) flow/vlog2spice.py build/logic/tia_ctrl.v $(KITCELLS) $@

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

clean:
	rm -rf build

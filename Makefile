# limber-disc: sustaining TIA for a 149.3 MHz MEMS disc resonator, IHP SG13G2.
#   make            deps, netlists, logic, then every bench at tt: the results table
#   make netlists   leaf schematics and the synthesised logic into build/ (nothing else)
#   make layout     the drawn core: build/layout/tia_core.gds (and .mag), and its LVS schematic
#   make test       the whole sign-off (signoff run signoff/tia.toml), then the pending list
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
BENCHES    := zt rin noise testmode power kick headroom preamp coupling

.PHONY: all deps netlists layout table test clean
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
layout: build/layout/tia_core.gds build/netlists/tia_core.spice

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

# The whole sign-off: every bench at the five corners, the mismatch runs, the lock.
# Its last line is the verdict; only SIGNOFF PASS is signed off. Then the open items.
test: deps netlists layout
	signoff run signoff/tia.toml
	@echo; echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

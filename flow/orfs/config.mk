# ORFS design configuration of tia_ctrl, the trim decoder and mode logic (rtl/tia_ctrl.sv), on
# the kit's stock ihp-sg13g2 platform. Read by ORFS's own Makefile through DESIGN_CONFIG; the
# project's `make flow` passes it with WORK_HOME under build/flow, so every result, log and
# report lands there. Only what this block needs differs from the platform's defaults.

export DESIGN_NAME     = tia_ctrl
export DESIGN_NICKNAME = tia_ctrl
export PLATFORM        = ihp-sg13g2

# This folder and the project's root, from this file's own path (DESIGN_CONFIG is absolute).
export TIA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TIA_ROOT            := $(abspath $(TIA_FLOW_DIR)/../..)

# The RTL is SystemVerilog (logic, size casts): the slang front end reads it, as the project's
# own synthesis script does.
export VERILOG_FILES       = $(TIA_ROOT)/rtl/tia_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(TIA_FLOW_DIR)/constraint.sdc

# Liberty: the kit's own corners (libs.ref/sg13g2_stdcell/lib), the ones the final STA and the
# analog benches' supply range stand on; the platform's copies are an older revision of the same
# files. The flow repairs both extremes (CORNERS), synthesis maps on the typical corner.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
# Hold repair aims 50 ps past zero, so that the sign-off's 5 % derate, one corner at a time,
# does not eat the last picoseconds.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# No port buffers (ORFS's buffer_ports put a buf_1 on every port: 43 of the block's 94 cells, 172
# of its 414 transistors): the inputs come from register outputs and the outputs hold static
# levels on gate loads of 10 to 50 fF (constraint.sdc), which the decoding gates drive within the
# 10 ns budget. Every analog bench simulates the routed logic at transistor level, so those
# transistors cost every run of the sign-off (design notes, Benches).
export DONT_BUFFER_PORTS = 1
# Synthesis puts a buffer on each output that equals an input or another output (SYNTH_INSBUF:
# CTH[7] = TC[3], FTH[7] = TF[3], NRMB = TST = TEST, TSTB = NRM), so that each such output has a
# driver of its own and is no bare wire from pin to pin. Timing-driven placement would first
# remove every buffer of synthesis, these among them; a block of 58 cells with a 10 ns budget
# needs no timing-driven placement.
export GPL_TIMING_DRIVEN = 0

# Floorplan: 58 cells (270 transistors), 511 um2 after placement, synthesis's two buf_8 kept. The
# platform's power ring needs its CORE_MARGIN (17.5 um) around the core, and its TopMetal1 strap
# (pitch 75.6 um, offset 13.6 um) a core wider than 40.3 um (PDN-0185 at 40.32). A 61.4 x 56.7 um
# core (15 rows of 3.78 um) holds the cells at 15 % and gives the 39 pins 380 um of edge. Values
# on the site grid (0.48 x 3.78 um).
export DIE_AREA  = 0 0 96.00 94.50
export CORE_AREA = 17.28 18.90 78.72 75.60
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5,
# with a global-routing adjustment of 0.3 (the closing notes of the sign-off tool, ihp-sg13g2).
export MAKE_TRACKS   = $(TIA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TIA_FLOW_DIR)/fastroute.tcl

# Fill: the plain fill cells only. Decap cells placed after detailed routing are not clean
# (same notes); the block has no supply to decouple that the analog top does not already hold.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# A combinational block has no clock tree; no density (metal) fill inside a block this small.
export USE_FILL = 0

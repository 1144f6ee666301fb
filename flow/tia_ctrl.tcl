# Synthesis of rtl/tia_ctrl.sv onto the IHP sg13g2 standard cells (typical Liberty).
# Run from the repository root with PDK_ROOT set:
#   yosys -q -l build/logic/tia_ctrl.yosys.log -c flow/tia_ctrl.tcl
# Output: build/logic/tia_ctrl.v (gate-level Verilog, scalar ports), the logic bench's
# gate-level view. The analog benches simulate the routed netlist of the OpenROAD flow
# instead (flow/orfs, `make flow`), which flow/vlog2spice.py turns into SPICE.
# The logic is combinational: no dfflibmap.

yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Cell views (blackboxes) so that later passes know each pin's direction.
read_liberty -lib $lib
read_slang rtl/tia_ctrl.sv
hierarchy -check -top tia_ctrl
synth -flatten -top tia_ctrl
# Map onto the typical-corner cells (1.20 V, 25 C); the logic has no timing to close.
abc -liberty $lib
opt_clean -purge
# Outputs equal to an input (TST, NRMB = TEST) or to each other (NRM, TSTB = !TEST) would
# be bare wires, which a SPICE subcircuit cannot hold without an element: a buffer drives each.
insbuf -buf sg13g2_buf_1 A X
# A constant would need a tie cell; none is expected, hilomap guards against surprises.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format __
opt_clean -purge
check -assert
tee -o build/logic/tia_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr build/logic/tia_ctrl.v

# Timing constraints of tia_ctrl, the trim decoder and mode logic (rtl/tia_ctrl.sv).
# Read by the ORFS flow (flow/orfs/config.mk) and by the final STA of the flow bench
# (flow/orfs/sta.tcl), one Liberty corner at a time. Units: ns and pF, as the kit's Liberty.
#
# Why a virtual clock. The block is combinational: TC[3:0], TF[3:0] and TEST come from the
# controller's configuration registers, and its outputs drive static analog switches (the bias
# legs of tia_bias, the gate drivers of tia_testpath), with no register after them. The clock
# below is the register clock that launches the inputs; it reaches no pin of this block.
#
# Why 10 ns. The trim code is static in operation: written once at start-up or calibration, it
# has microseconds to settle before the TIA does (the startup bench allows 50 us). The test mode
# switch is the path with a stated time: after the register write that changes TEST, the four
# mode outputs (and the thermometer codes) must be at their new values within one cycle of a
# 100 MHz register clock, so that the test path's gate drivers start to switch in the cycle that
# wrote TEST and a tester's next access sees the new mode in progress. 10 ns is loose for a few
# gates (about 1 ns at the slow corner), so the constraint never asks for upsizing, yet a broken
# mapping (a long chain, an overloaded output) shows as negative slack.
set clk_period 10.0
create_clock -name vclk -period $clk_period

# Input and output delays as shares of the period: 20 % before the inputs for the register's
# clock-to-output and the route to the block, 20 % after the outputs for the route to the
# switches and their drivers' threshold. The logic keeps 60 %: 6 ns. The early (hold) values are
# zero: a register's output never changes before its clock edge, and nothing captures the outputs
# after one, so hold slack is the shortest path's own delay and stays positive.
set io_share 0.2
set_input_delay  -max [expr {$clk_period * $io_share}] -clock vclk [all_inputs]
set_input_delay  -min 0.0                               -clock vclk [all_inputs]
set_output_delay -max [expr {$clk_period * $io_share}] -clock vclk [all_outputs]
set_output_delay -min 0.0                               -clock vclk [all_outputs]

# The register file drives the inputs through a small buffer of the kit.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Loads. Each thermometer bit drives one leg switch of tia_bias (4 um / 0.13 um, about 5 fF of
# gate) on about 2 fF of wire (the schematic's estimate): 10 fF. Each mode output drives two
# long-channel gate drivers of tia_testpath (about 15 fF each) on 13 fF of wire to both sides of
# the test path: 50 fF.
set_load 0.010 [get_ports {CTH[*] FTH[*]}]
set_load 0.050 [get_ports {NRM NRMB TST TSTB}]
# HOLD drives the amplitude loop's preset switch and its integrator reset in tia_alc (two small
# gates and a local inverter, about 10 fF) on about 10 fF of wire: 20 fF.
set_load 0.020 [get_ports HOLD]

# A 5 % on-chip variation derate on cells and wires, late paths slower and early paths faster,
# at each corner.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

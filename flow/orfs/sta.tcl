# Final static timing of the routed tia_ctrl at one Liberty corner, in OpenSTA:
#   TIA_CORNER=slow TIA_LIB=... TIA_NETLIST=6_final.v TIA_SPEF=6_final.spef \
#   TIA_SDC=flow/orfs/constraint.sdc sta -no_init -no_splash -exit flow/orfs/sta.tcl
# One corner's Liberty is loaded alone, the routed netlist and its extracted parasitics (OpenRCX,
# written by the flow's final step), and the project's SDC with its 5 % derate. The bench
# (benches/flow.py) runs it once for each corner and reads the lines tagged STA below; a missing
# tag fails the bench.

foreach var {TIA_CORNER TIA_LIB TIA_NETLIST TIA_SPEF TIA_SDC} {
  if { ![info exists ::env($var)] } {
    puts "STA error: $var not set"
    exit 1
  }
}
set corner $::env(TIA_CORNER)

read_liberty $::env(TIA_LIB)
read_verilog $::env(TIA_NETLIST)
link_design tia_ctrl
read_sdc $::env(TIA_SDC)
read_spef $::env(TIA_SPEF)

# Every driver must carry the routed parasitics; the bench requires both counts to be 0.
puts "STA annotation begin"
report_parasitic_annotation -report_unannotated
puts "STA annotation end"

# Setup problems (unconstrained endpoints, unclocked inputs, loops) void the run.
puts "STA check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "STA check_setup end"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4

# Every output's own setup and hold slack: each must be a number (a constrained endpoint).
# The worst slacks below are the least of these (in ns, the Liberty's unit).
set n 0
set worst_setup ""
set worst_hold ""
foreach port [get_ports -quiet [all_outputs]] {
  set name [get_full_name $port]
  set smax [get_property $port slack_max]
  set smin [get_property $port slack_min]
  if { ![string is double -strict $smax] || ![string is double -strict $smin] } {
    puts "STA error: output $name has no setup or hold slack (unconstrained)"
    exit 1
  }
  puts [format "STA endpoint %s setup %.4f hold %.4f" $name $smax $smin]
  if { $worst_setup eq "" || $smax < $worst_setup } { set worst_setup $smax }
  if { $worst_hold eq "" || $smin < $worst_hold } { set worst_hold $smin }
  incr n
}
puts "STA endpoints $n"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Electrical rules of the cells (slew, capacitance, fanout) at this corner.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
               + [sta::max_fanout_violation_count]}]
puts "STA corner $corner"
puts [format "STA worst_setup_ns %.4f" $worst_setup]
puts [format "STA worst_hold_ns %.4f" $worst_hold]
puts "STA drv $drv"
puts "STA done"

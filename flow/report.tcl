# peahold_seq timing and power, one Liberty corner a session

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set out $::env(FLOW_OUT)
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $out/hold.rpt

puts "setup_ns = [sta::worst_slack -max]"
puts "hold_ns = [sta::worst_slack -min]"

# power from the simulated activity
if {$::env(FLOW_CORNER) eq "typical"} {
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  report_power > $out/power.rpt
  report_activity_annotation -report_unannotated > $out/activity.rpt
  set power [sta::design_power [sta::cmd_scene]]
  foreach {group offset} {total 0 sequential 4 combinational 8 clock 12} {
    lassign [lrange $power $offset [expr {$offset + 3}]] internal switching leakage sum
    puts "${group}_dynamic_w = [expr {$internal + $switching}]"
    puts "${group}_leakage_w = $leakage"
  }
}

# antennas on the routed nets
if {$::env(FLOW_CORNER) eq "typical"} {
  puts "antenna_violations = [check_antennas]"
}

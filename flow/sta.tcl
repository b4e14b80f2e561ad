# Sign-off timing of the routed decoder at one corner, read by scripts/flow.py
# Environment: LIBERTY, NETLIST, SPEF, SDC

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design trim_decoder
read_spef $::env(SPEF)
read_sdc $::env(SDC)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every output must be timed, or a worst slack means little
set timed 0
set untimed {}
foreach port [get_ports {sel[*] sel_n[*]}] {
  set late [get_property $port slack_max]
  set early [get_property $port slack_min]
  if {[string is double -strict $late] && [string is double -strict $early]
      && abs($late) < 1e6 && abs($early) < 1e6} {
    incr timed
  } else {
    lappend untimed [get_full_name $port]
  }
}
puts "timed_outputs = $timed"
if {[llength $untimed] > 0} {
  puts "untimed outputs: $untimed"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

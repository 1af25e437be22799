# Sign-off timing of the routed wake sequencer at one corner, 5% derate
foreach name {STA_LIBERTY STA_NETLIST STA_SDC STA_SPEF STA_PATHS} {
  if {![info exists ::env($name)]} {
    puts "hoist_sta error: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design wake_sequencer
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics must cover every net that reaches a load. An unused output and
# the clock tree's dummy loads drive nothing, so they may stay unannotated.
proc load_count {pin_name} {
  set loads 0
  foreach net [get_nets -quiet -of_objects [get_pins $pin_name]] {
    if {$net eq "NULL"} continue
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_full_name $pin] ne $pin_name} { incr loads }
    }
    incr loads [llength [get_ports -quiet -of_objects $net]]
  }
  return $loads
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> pin_name] && [load_count $pin_name] > 0} {
    puts "hoist_sta unannotated driver $pin_name"
    incr unannotated
  }
}
puts "hoist_sta unannotated_nets $unannotated"

check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks

report_checks -path_delay min_max -format end -group_path_count 1 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# worst paths of each group in full, for reading
sta::redirect_file_begin $::env(STA_PATHS)
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
sta::redirect_file_end

puts "hoist_sta done"

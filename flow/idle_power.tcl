# Power of the routed sequencer in power-down: clock running, wake low, state clock stopped
foreach name {STA_LIBERTY STA_NETLIST STA_SDC STA_SPEF} {
  if {![info exists ::env($name)]} {
    puts "hoist_power error: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design wake_sequencer
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Quiet inputs and a closed gate. The gate latch is held through its activity,
# because case analysis on its output pin crashed OpenSTA here.
set_power_activity -input -activity 0
set_power_activity -pins [get_pins {gate_latched*/Q}] -activity 0 -duty 0
set_case_analysis 0 [get_ports wake]
set_case_analysis 1 [get_ports rst_n]

report_power
puts "hoist_power done"

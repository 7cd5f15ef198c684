# Corner timing of a routed logic block
foreach name {FIGURES_CORNER FIGURES_LIBERTY FIGURES_ODB FIGURES_SDC FIGURES_SPEF} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# Load one corner
read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_ODB)
read_sdc $::env(FIGURES_SDC)

# Set the derate here too, so that the figures never rest on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_propagated_clock [all_clocks]
read_spef $::env(FIGURES_SPEF)

# Report
puts "figures: corner $::env(FIGURES_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 6
puts "figures: annotation"
report_parasitic_annotation
puts "figures: check_setup"
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Pin requirements against clk
# Every input is set to change at the clk edge itself, so each worst slack gives the
# pin's own requirement. pd and rst_n lose their release bound and hold exception here,
# after the slacks above, so that their recovery and removal are timed as well. The
# comparator decision of the calibration engine loses its bound in the same way.
puts "figures: pins"
puts "clock period [format %.4f [get_property [get_clocks clk] period]]"
unset_path_exceptions -from [get_ports {pd rst_n}] -to [all_registers -async_pins]
unset_path_exceptions -hold -from [get_ports {pd rst_n}]
set decision [get_ports -quiet cmp_out]
if {[llength $decision] > 0} {
  unset_path_exceptions -from $decision
  unset_path_exceptions -hold -from $decision
}
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set async_pins {}
foreach pin [all_registers -async_pins] {
  lappend async_pins [get_full_name $pin]
}
foreach port [all_inputs -no_clocks] {
  foreach delay {max min} {
    foreach path [find_timing_paths -from $port -path_delay $delay] {
      set endpoint [get_full_name [get_property $path endpoint]]
      set kind [expr {[lsearch -exact $async_pins $endpoint] >= 0 ? "async" : "data"}]
      puts "pin [get_full_name $port] $delay [format %.4f [get_property $path slack]] $kind $endpoint"
    }
  }
}
puts "figures: end"

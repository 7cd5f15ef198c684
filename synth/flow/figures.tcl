# Corner timing of the routed front end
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
puts "figures: end"

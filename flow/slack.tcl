# ----------------------------------------------------------------------------
# slack.tcl : worst slack of the routed block at one corner
# ----------------------------------------------------------------------------

foreach name {ODB SDC SPEF LIB} {
  if {![info exists ::env($name)] || [llength $::env($name)] == 0} {
    error "slack.tcl: $name is not set"
  }
}

# ---- Design and one corner --------------------------------------------------

read_db $::env(ODB)
foreach lib $::env(LIB) {
  read_liberty $lib
}
read_sdc  $::env(SDC)
read_spef $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# ---- Constraint checks ------------------------------------------------------

# rst_n, cal_en and pd have no input delay on purpose (false paths), so that
# check is left out
if {![check_setup -verbose -no_clock -unconstrained_endpoints -loops \
        -generated_clocks -no_output_delay]} {
  error "slack.tcl: the constraints leave part of the design untimed"
}

# ---- Slacks -----------------------------------------------------------------

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]

# ==========================================================================
# slack.tcl    worst slack of the routed decimator at one corner
# ==========================================================================

set corner  $::env(DECIMATOR_CORNER)
set liberty $::env(DECIMATOR_LIBERTY)
set results $::env(DECIMATOR_RESULTS)
set sdc     $::env(DECIMATOR_SDC)

# --------------------------------------------------------------------------
# Routed database and parasitics
# --------------------------------------------------------------------------
read_db     $results/6_final.odb
read_liberty $liberty
read_sdc    $sdc
read_spef   $results/6_final.spef
set_propagated_clock [all_clocks]

# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------
puts "corner $corner"
puts "liberty [file tail $liberty]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

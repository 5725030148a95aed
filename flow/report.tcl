# Doolga control logic, routed figures

# load the routed design at both corners
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# check that every path is constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# antenna violations
set antennas [check_antennas]
puts "report antennas = $antennas"

# worst slack at each corner
foreach corner {slow fast} {
  puts "report setup_$corner = [format %.4f [worst_slack -max -corner $corner]]"
  puts "report hold_$corner = [format %.4f [worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

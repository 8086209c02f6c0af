# Worst setup and hold slack of the routed sequencer at one Liberty corner
read_db $::env(STA_ODB)
foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
source $::env(STA_SDC)

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# the worst of setup, hold, recovery and removal
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"

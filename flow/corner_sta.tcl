# the routed design at one corner alone: RX_CTRL_RESULTS, RX_CTRL_LIBERTY, RX_CTRL_SDC and RX_CTRL_REPORTS
set results $::env(RX_CTRL_RESULTS)
set reports $::env(RX_CTRL_REPORTS)

read_db $results/6_final.odb
foreach liberty $::env(RX_CTRL_LIBERTY) {
  read_liberty $liberty
}

# The parasitics come first so that the mean clock arrival counts the wires, and again after the constraints,
# because the timer misses port loads that are set after them.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(RX_CTRL_SDC)
read_spef $results/6_final.spef

check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 > $reports/hold.rpt
write_sdc -no_timestamp $reports/constraints.sdc

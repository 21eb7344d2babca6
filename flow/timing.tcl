# Routed rotation logic at one Liberty corner, with a 5% derate

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORTS FLOW_CORNER} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set prefix $::env(FLOW_REPORTS)/$::env(FLOW_CORNER)

# unconstrained ports and endpoints, drivers without parasitics
check_setup -verbose > $prefix.check.rpt
report_parasitic_annotation > $prefix.parasitics.rpt

# worst setup and hold path of every group
report_checks -path_delay max -group_path_count 1 -digits 4 -no_line_splits > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 -no_line_splits > $prefix.hold.rpt

# comparator inputs to DAC selects, the worst path to each select
report_checks -path_delay max -from [get_ports {ci[*] cq[*]}] \
  -to [get_ports {sel1[*] sel2[*] swap}] \
  -group_path_count 100 -endpoint_path_count 1 -digits 4 -no_line_splits > $prefix.paths.rpt

# size
tee -file $prefix.cells.rpt -quiet { report_cell_usage }

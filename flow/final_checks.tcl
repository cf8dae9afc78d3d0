# Runs through the flow's own make target "run", which passes the flow's variables.
# flow/read_reports.py reads what it writes; the summary is written last.
source $::env(SCRIPTS_DIR)/util.tcl
set reports $::env(REPORTS_DIR)
read_db $::env(RESULTS_DIR)/6_final.odb

# ANTENNAS AND ROUTING RULES
# Check the rules before anything else touches the block: check_drc run after
# extract_parasitics in one session reported 1562 shorts and spacings on a clean block.
set antenna_nets [check_antennas -report_file $reports/6_final_antennas.rpt]
drt::check_drc -output_file $reports/6_final_drc.rpt
set drc_markers [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]

# CORNERS AND PARASITICS
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated

# TIMING
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -digits 4 > $reports/6_final_${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -digits 4 > $reports/6_final_${corner}_hold.rpt
}

set summary [open $reports/6_final_checks.rpt w]
puts $summary "antenna nets: $antenna_nets"
puts $summary "drc markers: $drc_markers"
close $summary

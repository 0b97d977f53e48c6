#------------------------------------------------------------------------------
# layout_checks.tcl    Routing DRC and antennas of the final sar_ctrl
#------------------------------------------------------------------------------
# This runs before the final report extracts parasitics. check_drc gives
# hundreds of false shorts once OpenRCX has run in the same session.
drt::check_drc -output_file $::env(REPORTS_DIR)/6_drc.rpt -marker_name FINAL_DRC
set markers [[ord::get_db_block] findMarkerCategory FINAL_DRC]
if { $markers eq "NULL" } {
  error "check_drc left no FINAL_DRC markers"
}
utl::metric_int "route__drc_errors" [$markers getMarkerCount]
puts "routing DRC errors: [$markers getMarkerCount]"

check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log

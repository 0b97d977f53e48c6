#------------------------------------------------------------------------------
# corner_slacks.tcl    Worst slack of each corner of the final sar_ctrl
#------------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check path at the $corner corner"
    }
    set slack [sta::format_time [[lindex $ends 0] slack] 4]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts "worst $check slack at $corner: $slack ns"
  }

  # The enable latch of cmp_clk borrows time, so its D pin always shows a
  # setup slack of 0. The log gives the worst of the other endpoints too.
  set ends [find_timing_paths -path_delay max -scenes $corner -sort_by_slack \
              -group_path_count 20 -endpoint_path_count 1]
  foreach end $ends {
    if { ![$end is_latch_check] } {
      puts "worst setup slack at $corner outside latches: [sta::format_time [$end slack] 4] ns"
      break
    }
  }
}

# The kit's clock gates are glitch-free while their enable meets its setup and
# hold at the gate, which the log gives for each corner
set gates {}
foreach cell [get_cells *] {
  if { [string match *dlclkp* [get_property $cell ref_name]] } {
    lappend gates [get_pins -of_objects $cell -filter "name == GATE"]
  }
}
if { [llength $gates] == 0 } {
  error "no clock gate enable found"
}
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -through $gates -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check path to a clock gate enable at the $corner corner"
    }
    puts "worst $check slack at clock gate enables at $corner: [sta::format_time [[lindex $ends 0] slack] 4] ns"
  }
}

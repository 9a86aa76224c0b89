# Worst setup and hold slack at each corner, written beside the final report
set corners_file [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]
set channel [open $corners_file w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts $channel [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        > [file join $::env(REPORTS_DIR) 6_finish_$corner.rpt]
}
close $channel

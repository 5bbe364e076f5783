# Sign-off timing of the routed logic at one corner, with the flow's extracted parasitics
foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SISAL_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set corner $::env(TIMING_CORNER)
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
# A design with nothing timed reports an infinite slack.
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts stderr "no timed path at the $corner corner"
    exit 1
}
puts [format "setup_slack_%s_ps = %.2f" $corner $setup]
puts [format "hold_slack_%s_ps = %.2f" $corner $hold]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# clock periods as the timer holds them
foreach clock {refclk divclk} name {ref_period_ps div_period_ps} {
    set found [get_clocks -quiet $clock]
    if {[llength $found] != 1} {
        puts stderr "clock $clock is not constrained"
        exit 1
    }
    puts [format "%s = %.1f" $name [get_property $found period]]
}

# The derate is read off the worst paths: their arrival with the SDC's derates over the
# arrival with none.
proc arrival {path} {
    return [get_property [lindex [get_property $path points] end] arrival]
}
proc worst_path {delay} {
    set path [lindex [find_timing_paths -path_delay $delay -group_path_count 1] 0]
    if {$path eq ""} {
        puts stderr "no $delay path to read the derate from"
        exit 1
    }
    return [list [get_property $path endpoint] [arrival $path]]
}
lassign [worst_path max] late_end late_derated
lassign [worst_path min] early_end early_derated
unset_timing_derate
set late_plain [arrival [lindex [find_timing_paths -to $late_end -path_delay max] 0]]
set early_plain [arrival [lindex [find_timing_paths -to $early_end -path_delay min] 0]]
puts "derate read at [get_full_name $late_end] and [get_full_name $early_end]: $late_derated over $late_plain, $early_derated over $early_plain"
set late_pct [expr {100.0 * ($late_derated / $late_plain - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early_derated / $early_plain)}]
puts [format "derate_pct = %.2f" [expr {min($late_pct, $early_pct)}]]

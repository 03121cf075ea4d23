# ONE CORNER
foreach file $::env(STA_LIBERTY) { read_liberty $file }
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# The SPEF is read after the SDC, because a load set later is timed wrongly until the parasitics are read again.
read_spef $::env(STA_RESULTS)/6_final.spef

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# WORST SLACK
foreach {check side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} { error "no $check path is constrained" }
    set worst [lindex $ends 0]
    set slack [sta::time_sta_ui [$worst slack]]
    set from [get_full_name [get_property $worst startpoint]]
    set to [get_full_name [get_property $worst endpoint]]
    puts [format "worst %s %.4f ns from %s to %s (%s)" $check $slack $from $to [$worst check_role]]
}

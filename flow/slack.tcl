# Worst slack at each corner, the derate in force and the antenna count on a block's final database
set results $::env(FLOW_RESULTS)
set libs $::env(PLATFORM_DIR)/lib
set out [open $::env(FLOW_SLACK) w]

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# The flow's own reports give one slack over both corners, so each corner is asked here.
foreach corner {slow fast} {
    puts $out "setup_slack $corner [worst_slack -corner $corner -max]"
    puts $out "hold_slack $corner [worst_slack -corner $corner -min]"
}

# worst paths, as start, end and the number of cells in between
proc describe {kind corner side} {
    set path_end [lindex [find_timing_paths -path_delay $side -corner $corner] 0]
    if {$path_end eq ""} { return "$kind $corner none" }
    set path [$path_end path]
    set start [[$path start_path] pin]
    set cells {}
    foreach pin [$path pins] {
        set instance [get_full_name [$pin instance]]
        if {$instance ne "" && $instance ni $cells} { lappend cells $instance }
        if {$pin eq $start} break
    }
    return "$kind $corner [get_full_name $start] [get_full_name [$path_end pin]] [llength $cells]"
}
foreach corner {slow fast} {
    puts $out "path [describe setup $corner max]"
    puts $out "path [describe hold $corner min]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -corner fast -format full_clock_expanded -fields {slew cap fanout}

# The derate is measured, not read back from the SDC. The data part of the worst register
# path (from the launching register's output on, so that no port driver is in it) is timed
# with the constraints as written and again with the derate removed. A register output wired
# straight to a reset pin has no data part to derate, so the worst path with at least 1 ps of
# one is taken.
proc data_delay {corner side {from ""} {to ""}} {
    set ends [list -from [all_registers -clock_pins] -group_path_count 100]
    if {$from ne ""} { set ends [list -from $from -to $to] }
    foreach path_end [find_timing_paths -path_delay $side -corner $corner {*}$ends] {
        set path [$path_end path]
        set start [$path start_path]
        set delay [expr {[$path arrival] - [$start arrival]}]
        if {$delay >= 1e-12} { return [list $delay [$start pin] [$path_end pin]] }
    }
    error "no register path with a data delay at the $corner corner"
}
lassign [data_delay slow max] late_derated late_from late_to
lassign [data_delay fast min] early_derated early_from early_to
unset_timing_derate
set late_plain [lindex [data_delay slow max $late_from $late_to] 0]
set early_plain [lindex [data_delay fast min $early_from $early_to] 0]
# The ratio comes out a few parts in a million short of the derate, so it is given to 0.01%.
puts $out "derate late [format %.2f [expr {100.0 * ($late_derated / $late_plain - 1.0)}]]"
puts $out "derate early [format %.2f [expr {100.0 * (1.0 - $early_derated / $early_plain)}]]"

# nets that break the antenna rule
puts $out "antenna_nets [check_antennas]"
close $out

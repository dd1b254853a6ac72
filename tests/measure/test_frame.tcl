# ----------------------------------------------------------------------------
# test_frame.tcl  tests of the frame error count
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root measure frame.tcl]
source [file join $here common.tcl]

# Gen2 preamble from 4 us: delimiter, data-0, RTcal, with 2 us low pulses.
set lows {{4.0 16.5} {20.75 22.75} {37.95 39.95}}

proc low_at {t lows} {
    foreach pulse $lows {
        if {$t >= [lindex $pulse 0] && $t < [lindex $pulse 1]} {
            return 1
        }
    }
    return 0
}

# options: delay (us), stuck, por_dip (us), clock_stop (us), glitch (us)
proc table {lows args} {
    set options [dict merge {delay 0.3 stuck 0 por_dip -1 clock_stop 1e9 glitch -1 release 1.5} $args]
    set columns {time vdd env por_n clk dout}
    foreach name $columns { set $name {} }
    for {set k 0} {$k <= 4200} {incr k} {
        set t [expr {$k * 0.01}]
        set v [expr {1.2 - 0.1 * [low_at $t $lows]}]
        set e [expr {[low_at $t $lows] ? 0.2 : 1.0}]
        set p [expr {$t >= [dict get $options release] ? $v : 0.0}]
        if {abs($t - [dict get $options por_dip]) < 0.2} { set p 0.0 }
        set c [expr {$t < [dict get $options clock_stop] && fmod($t * 2.0, 1.0) < 0.5 ? $v : 0.0}]
        set d [expr {[low_at [expr {$t - [dict get $options delay]}] $lows] ? 0.0 : $v}]
        if {[dict get $options stuck]} { set d $v }
        if {abs($t - [dict get $options glitch]) < 0.05} { set d 0.0 }
        lappend time [expr {$t * 1e-6}]
        lappend vdd $v
        lappend env $e
        lappend por_n $p
        lappend clk $c
        lappend dout $d
    }
    set table [dict create]
    foreach name $columns { dict set table $name [set $name] }
    return $table
}

proc errors {lows args} {
    return [frame::measure [table $lows {*}$args] 4.0e-6 0.5e-6 2.0e-6]
}

set result [errors $lows]
check clean_frame [expr {[dict get $result frame_errors] == 0}] $result
check clean_edges [expr {[dict get $result expected_edges] == 6}] $result
check clean_delay [expr {abs([dict get $result delay_max_us] - 0.3) < 0.02}] $result
check clean_rail [expr {abs([dict get $result vrail_min_v] - 1.1) < 1e-6}] $result

set result [errors $lows delay 0.7]
check late_edges [expr {[dict get $result missing_edges] == 6}] $result
set result [errors $lows stuck 1]
check stuck_dout [expr {[dict get $result missing_edges] == 6 && [dict get $result frame_errors] == 6}] $result
set result [errors $lows glitch 30.0]
check glitch [expr {[dict get $result extra_edges] == 2 && [dict get $result frame_errors] == 2}] $result
set result [errors $lows por_dip 25.0]
check por_fall [expr {[dict get $result por_falls] == 1}] $result
set result [errors $lows clock_stop 30.0]
check clock_stop [expr {[dict get $result clock_stops] == 1}] $result
set result [errors $lows release 5.0]
check late_release [expr {[dict get $result reset_errors] == 1}] $result

expect_error missing_column {frame::measure [dict create time {0 1} vdd {1 1}] 4e-6 0.5e-6 2e-6} "*"

finish frame

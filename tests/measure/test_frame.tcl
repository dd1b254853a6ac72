# ----------------------------------------------------------------------------
# test_frame.tcl  tests of the frame error count
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root measure frame.tcl]
source [file join $here common.tcl]

# ---- Gen2 preamble from 4 us: delimiter, data-0, RTcal, TRcal ------------------
# Times in us; each symbol ends in a 2 us low.
set lows {{4.0 16.5} {20.75 22.75} {36.35 38.35} {53.55 55.55}}
set run_end 57.6

proc low_at {t intervals} {
    foreach pulse $intervals {
        if {$t >= [lindex $pulse 0] && $t < [lindex $pulse 1]} {
            return 1
        }
    }
    return 0
}

# CLK rises every 0.5 us, with one gap of gap_length from gap_at.
proc clock_high {t gap_at gap_length} {
    if {$t < $gap_at} {
        return [expr {fmod($t, 0.5) < 0.25}]
    }
    if {$t < $gap_at + $gap_length} {
        return [expr {$t - $gap_at < 0.25}]
    }
    return [expr {fmod($t - $gap_at - $gap_length, 0.5) < 0.25}]
}

# Rail: steady, with a small dip in each low; "recover" falls to 0.9 V in the
# delimiter and climbs back at 20 mV/us to 1.3 V; "stuck" stays at 0.9 V.
proc rail_at {t shape intervals} {
    switch -- $shape {
        steady  { return [expr {1.2 - 0.1 * [low_at $t $intervals]}] }
        recover {
            if {$t < 4.0}  { return 1.2 }
            if {$t < 16.5} { return [expr {1.2 - 0.3 * ($t - 4.0) / 12.5}] }
            return [expr {min(1.3, 0.9 + 0.02 * ($t - 16.5))}]
        }
        stuck {
            if {$t < 4.0}  { return 1.2 }
            if {$t < 16.5} { return [expr {1.2 - 0.3 * ($t - 4.0) / 12.5}] }
            return 0.9
        }
    }
}

# DOUT lows: each envelope low moved by its delays, less the dropped ones,
# plus any added lows; invert swaps DOUT's sense.
proc dout_lows {intervals options} {
    set result {}
    set i 0
    foreach pulse $intervals {
        set fall [expr {[lindex $pulse 0] + [dict get $options delay]}]
        set rise [expr {[lindex $pulse 1] + [dict get $options delay]}]
        if {[dict exists $options late_fall $i]} {
            set fall [expr {[lindex $pulse 0] + [dict get $options late_fall $i]}]
        }
        if {$i ni [dict get $options drop]} {
            lappend result [list $fall $rise]
        }
        incr i
    }
    return [concat $result [dict get $options add]]
}

proc table {intervals args} {
    global run_end
    set options [dict merge {
        delay 0.3 stuck 0 invert 0 por_dip -1 clock_stop 1e9 gap_at 1e9 gap_length 0
        release 1.5 ref_release 2.0 bypass_return -1 rail steady
        late_fall {} drop {} add {}
    } $args]
    set dlows [dout_lows $intervals $options]
    set columns {time vdd env por_n clk dout bypass}
    foreach name $columns { set $name {} }
    set steps [expr {int(round($run_end * 100))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * 0.01}]
        set v [rail_at $t [dict get $options rail] $intervals]
        set e [expr {[low_at $t $intervals] ? 0.2 : 1.0}]
        set p [expr {$t >= [dict get $options release] ? $v : 0.0}]
        if {abs($t - [dict get $options por_dip]) < 0.2} { set p 0.0 }
        set c 0.0
        if {$t < [dict get $options clock_stop] && [clock_high $t [dict get $options gap_at] [dict get $options gap_length]]} {
            set c $v
        }
        set d [expr {[low_at $t $dlows] ? 0.0 : $v}]
        if {[dict get $options stuck]} { set d $v }
        if {[dict get $options invert]} { set d [expr {$v - $d}] }
        set b [expr {$t < [dict get $options ref_release] ? $v : 0.0}]
        if {abs($t - [dict get $options bypass_return]) < 0.2} { set b $v }
        lappend time [expr {$t * 1e-6}]
        lappend vdd $v
        lappend env $e
        lappend por_n $p
        lappend clk $c
        lappend dout $d
        lappend bypass $b
    }
    set table [dict create]
    foreach name $columns { dict set table $name [set $name] }
    return $table
}

proc errors {intervals args} {
    return [frame::measure [table $intervals {*}$args] 0.5e-6 1.5e-6]
}

proc near {result name value tolerance} {
    return [expr {[dict exists $result $name] && abs([dict get $result $name] - $value) < $tolerance}]
}

# ---- clean frame -------------------------------------------------------------
set result [errors $lows]
check clean_frame [expr {[dict get $result frame_errors] == 0}] $result
check clean_edges [expr {[dict get $result expected_edges] == 8}] $result
check clean_delay [near $result delay_max_us 0.3 0.02] $result
check clean_each_delay [expr {[near $result delay_fall_1_us 0.3 0.02] && [near $result delay_rise_4_us 0.3 0.02]}] $result
check clean_rail [near $result vrail_min_v 1.1 1e-6] $result
check clean_ref_release [near $result t_ref_release_us 2.0 0.02] $result
check clean_return [near $result vrail_return_mv 0 1e-6] $result

# ---- DOUT errors -------------------------------------------------------------
set result [errors $lows delay 0.7]
check late_edges [expr {[dict get $result late_edges] == 8 && [dict get $result missing_edges] == 0}] $result
check late_edges_delay [near $result delay_max_us 0.7 0.02] $result
set result [errors $lows late_fall {1 0.7}]
check one_late_edge [expr {[dict get $result late_edges] == 1 && [dict get $result frame_errors] == 1}] $result
check one_late_edge_delay [near $result delay_fall_2_us 0.7 0.02] $result
set result [errors $lows late_fall {0 0.45}]
set first [dict get $result delay_max_us]
set result [errors $lows late_fall {3 0.45}]
check worst_either_order [expr {abs($first - 0.45) < 0.02 && [near $result delay_max_us 0.45 0.02]}] "$first, $result"
set result [errors $lows late_fall {2 0.5}]
check late_at_limit [expr {[dict get $result late_edges] == 0}] $result
set result [errors $lows drop 1]
check missing_pulse [expr {[dict get $result missing_edges] == 2 && [dict get $result frame_errors] == 2}] $result
check missing_no_delay [expr {![dict exists $result delay_fall_2_us] && [dict exists $result delay_fall_3_us]}] $result
set result [errors $lows stuck 1]
check stuck_dout [expr {[dict get $result missing_edges] == 8 && [dict get $result frame_errors] == 8}] $result
set result [errors $lows invert 1]
check swapped_sense [expr {[dict get $result missing_edges] == 8 && [dict get $result extra_edges] == 8}] $result
set result [errors $lows add {{30.0 30.1}}]
check glitch [expr {[dict get $result extra_edges] == 2 && [dict get $result frame_errors] == 2}] $result

# DOUT edges count from REF's release, not from the frame's start.
set result [errors $lows add {{3.0 3.1}}]
check early_glitch [expr {[dict get $result extra_edges] == 2}] $result
set result [errors $lows add {{1.7 1.8}}]
check glitch_in_bypass [expr {[dict get $result frame_errors] == 0}] $result
set result [errors $lows add {{3.0 4.5}}]
check early_fall [expr {[dict get $result extra_edges] == 1 && [dict get $result missing_edges] == 1 && [dict get $result idle_errors] == 1}] $result

# ---- reset, bypass and clock -------------------------------------------------
set result [errors $lows por_dip 25.0]
check por_fall [expr {[dict get $result por_falls] == 1}] $result
set result [errors $lows release 5.0]
check late_release [expr {[dict get $result reset_errors] == 1}] $result
set result [errors $lows ref_release 4.5]
check late_ref_release [expr {[dict get $result reset_errors] == 1}] $result
set result [errors $lows bypass_return 30.0]
check bypass_return [expr {[dict get $result bypass_returns] == 1}] $result
set result [errors $lows clock_stop 30.0]
check clock_stop [expr {[dict get $result clock_stops] == 1}] $result
foreach {gap_length count} {1.4 0 1.5 0 1.6 1} {
    set result [errors $lows gap_at 30.0 gap_length $gap_length]
    check clock_gap_$gap_length [expr {[dict get $result clock_stops] == $count}] $result
}

# ---- rail recovery -----------------------------------------------------------
set result [errors $lows rail recover]
check recover_return [near $result vrail_return_mv 100 0.5] $result
check recover_time [near $result t_return_us 15.0 0.02] $result
check recover_lowest [near $result vrail_min_v 0.9 1e-3] $result
set result [errors $lows rail stuck]
check stuck_return [expr {[near $result vrail_return_mv -300 0.5] && ![dict exists $result t_return_us]}] $result

# ---- bad input ---------------------------------------------------------------
expect_error missing_column {frame::measure [dict create time {0 1} vdd {1 1}] 0.5e-6 1.5e-6} "*"
set flat [table $lows]
dict set flat env [lrepeat [llength [dict get $flat time]] 1.0]
expect_error no_envelope_edge {frame::measure $flat 0.5e-6 1.5e-6} "*no edge*"
expect_error garbled_file {wave::read_table [file join $root tests cases measure garbled.dat] $frame::columns} "wave:*"
expect_error no_file {frame::main [list [file join $root tests cases measure absent.dat]]} "wave: cannot read*"
expect_error bad_option {frame::main [list -gap x [file join $root tests cases measure garbled.dat]]} "usage:*"

finish frame

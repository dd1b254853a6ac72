# ----------------------------------------------------------------------------
# startup.tcl  start-up time and ring clock swing
# ----------------------------------------------------------------------------
#
#   t_1v0_us        first time the rail reaches the level (1.0 V)
#   ring_swing_pct  swing of CLK / VDD over the first whole clock period that
#                   swings at least the share (90%), if it ends by the
#                   deadline; otherwise the largest swing of the whole periods
#                   that end by then, 0 when none did
#
# CLK is taken against the instantaneous rail, so a clock buffer that rests
# high and follows a rising rail has no period and scores 0. An edge is a
# crossing of CLK/VDD through 90% upward or 10% downward, alternating. A
# whole period is three edges, each within the gap of the one before.

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable columns {time vdd clk}

    # no crossing counts on a rail under the floor (V), and two edges more
    # than the gap (s) apart belong to no running clock: the slowest clock
    # at the 0.8 V floor of the bias chain has a half period of about 0.5 us
    variable floor 0.2
    variable gap   1.0e-6
}

# Edges as {time rise|fall}, alternating.
proc startup::edges {times ratio rail} {
    variable floor
    set events {}
    foreach t [wave::rising $times $ratio 0.9] {
        lappend events [list $t rise]
    }
    foreach t [wave::falling $times $ratio 0.1] {
        lappend events [list $t fall]
    }
    set chain {}
    foreach event [lsort -real -index 0 $events] {
        if {[wave::at $times $rail [lindex $event 0]] < $floor} {
            continue
        }
        # a repeat of the same kind replaces the older
        if {[llength $chain] && [lindex $chain end 1] eq [lindex $event 1]} {
            set chain [lreplace $chain end end $event]
        } else {
            lappend chain $event
        }
    }
    return $chain
}

proc startup::swing {times rail clock deadline share} {
    variable gap
    set ratio {}
    foreach v $rail c $clock {
        lappend ratio [expr {$c / max($v, 0.05)}]
    }
    set chain [startup::edges $times $ratio $rail]

    # whole periods: three edges with no gap over the limit between them
    set best 0.0
    for {set k 0} {$k + 2 < [llength $chain]} {incr k} {
        set start [lindex $chain $k 0]
        set middle [lindex $chain $k+1 0]
        set stop [lindex $chain $k+2 0]
        if {$middle - $start > $gap || $stop - $middle > $gap} {
            continue
        }
        if {$stop > $deadline} {
            break
        }
        set low Inf
        set high -Inf
        foreach t $times r $ratio {
            if {$t < $start || $t > $stop} {
                continue
            }
            set low  [expr {min($low, $r)}]
            set high [expr {max($high, $r)}]
        }
        set swing [expr {100.0 * (min(1.0, $high) - max(0.0, $low))}]
        if {$swing >= $share} {
            return $swing
        }
        set best [expr {max($best, $swing)}]
    }
    return $best
}

proc startup::measure {table level deadline {share 90.0}} {
    set times [dict get $table time]
    set rail  [dict get $table vdd]
    set reach [wave::rising $times $rail $level]
    if {![llength $reach]} {
        error "startup: the rail never reached $level V (highest [tcl::mathfunc::max {*}$rail] V)"
    }
    return [dict create \
        t_1v0_us       [expr {1e6 * [lindex $reach 0]}] \
        ring_swing_pct [startup::swing $times $rail [dict get $table clk] $deadline $share]]
}

proc startup::main {arguments} {
    set level 1.0
    set deadline 2.0e-6
    set share 90.0
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -level { set arguments [lassign $arguments level] }
            -by    { set arguments [lassign $arguments deadline] }
            -share { set arguments [lassign $arguments share] }
            default { set path $word }
        }
    }
    if {$path eq "" || ![string is double -strict $level] || ![string is double -strict $deadline]
            || ![string is double -strict $share]} {
        error "usage: tclsh startup.tcl ?-level VOLT? ?-by SECONDS? ?-share PERCENT? FILE"
    }
    variable columns
    set result [startup::measure [wave::read_table $path $columns] $level $deadline $share]
    dict for {name value} $result {
        puts [format "%-15s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

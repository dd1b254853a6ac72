# ----------------------------------------------------------------------------
# startup.tcl  start-up time and ring clock swing
# ----------------------------------------------------------------------------
#
#   t_1v0_us        first time the rail reaches the level (1.0 V)
#   ring_swing_pct  swing of CLK / VDD over the last whole clock period that
#                   ends by the deadline; a period is three crossings of
#                   CLK/VDD (10% and 90%, alternating); 0 when none ended
#
# CLK is taken against the instantaneous rail, so a clock buffer that rests
# high and follows a rising rail has no period and scores 0.

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable columns {time vdd clk}
}

proc startup::swing {times rail clock deadline} {
    set ratio {}
    foreach v $rail c $clock {
        lappend ratio [expr {$c / max($v, 0.05)}]
    }
    set events {}
    foreach t [wave::rising $times $ratio 0.9] {
        lappend events [list $t rise]
    }
    foreach t [wave::falling $times $ratio 0.1] {
        lappend events [list $t fall]
    }
    set events [lsort -real -index 0 $events]

    # alternating crossings only: a repeat of the same kind replaces the older
    set chain {}
    foreach event $events {
        if {[lindex $event 0] > $deadline} {
            break
        }
        if {[llength $chain] && [lindex $chain end 1] eq [lindex $event 1]} {
            set chain [lreplace $chain end end $event]
        } else {
            lappend chain $event
        }
    }
    if {[llength $chain] < 3} {
        return 0.0
    }
    set start [lindex $chain end-2 0]
    set stop  [lindex $chain end 0]
    set low Inf
    set high -Inf
    foreach t $times r $ratio {
        if {$t < $start || $t > $stop} {
            continue
        }
        set low  [expr {min($low, $r)}]
        set high [expr {max($high, $r)}]
    }
    return [expr {100.0 * (min(1.0, $high) - max(0.0, $low))}]
}

proc startup::measure {table level deadline} {
    set times [dict get $table time]
    set rail  [dict get $table vdd]
    set reach [wave::rising $times $rail $level]
    if {![llength $reach]} {
        error "startup: the rail never reached $level V (highest [tcl::mathfunc::max {*}$rail] V)"
    }
    return [dict create \
        t_1v0_us       [expr {1e6 * [lindex $reach 0]}] \
        ring_swing_pct [startup::swing $times $rail [dict get $table clk] $deadline]]
}

proc startup::main {arguments} {
    set level 1.0
    set deadline 2.0e-6
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -level { set arguments [lassign $arguments level] }
            -by    { set arguments [lassign $arguments deadline] }
            default { set path $word }
        }
    }
    if {$path eq "" || ![string is double -strict $level] || ![string is double -strict $deadline]} {
        error "usage: tclsh startup.tcl ?-level VOLT? ?-by SECONDS? FILE"
    }
    variable columns
    set result [startup::measure [wave::read_table $path $columns] $level $deadline]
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

# ----------------------------------------------------------------------------
# frame.tcl  frame errors of the received preamble
# ----------------------------------------------------------------------------
#
# Logic levels are taken at half the instantaneous rail. Errors counted:
#   reset      POR_N or REF never released, or released after the frame starts
#   por_fall   each fall of POR_N after its release
#   bypass     each return of REF's bypass after its release
#   clock      each gap of more than -gap between CLK rises after POR_N
#   idle       DOUT low when the frame starts
#   missing    each envelope edge with no DOUT edge of its sense before the next
#   late       each DOUT edge later than -late after its envelope edge
#   extra      each DOUT edge after REF's release that answers no envelope edge
# The frame starts at the envelope's first fall. The envelope (node env,
# 1 = carrier, 0.2 = ASK low) is cut at 0.6.

source [file join [file dirname [info script]] wave.tcl]

namespace eval frame {
    variable columns {time vdd env por_n clk dout bypass}

    # Sampled times carry rounding, so a gap equal to the limit stays a pass.
    variable resolution 1e-12
}

proc frame::ratio {rail signal} {
    set result {}
    foreach v $rail s $signal {
        lappend result [expr {$s / max($v, 0.05)}]
    }
    return $result
}

# First crossing after a time at which the rail is up, or "" if none.
proc frame::first_after {edges times rail after} {
    foreach t $edges {
        if {$t > $after && [wave::at $times $rail $t] > 0.5} {
            return $t
        }
    }
    return ""
}

proc frame::edges {times values level after} {
    set result {}
    foreach t [wave::falling $times $values $level] {
        if {$t > $after} { lappend result [list $t fall] }
    }
    foreach t [wave::rising $times $values $level] {
        if {$t > $after} { lappend result [list $t rise] }
    }
    return [lsort -real -index 0 $result]
}

proc frame::measure {table late gap} {
    variable resolution
    set times [dict get $table time]
    set rail  [dict get $table vdd]
    set stop  [lindex $times end]
    set errors [dict create reset 0 por_fall 0 bypass 0 clock 0 idle 0 missing 0 late 0 extra 0]

    # ---- frame ---------------------------------------------------------------
    set envelope [dict get $table env]
    set expected [frame::edges $times $envelope 0.6 -Inf]
    if {![llength $expected]} {
        error "frame: the envelope has no edge"
    }
    set start [lindex $expected 0 0]
    if {[lindex $expected 0 1] ne "fall"} {
        error "frame: the envelope rises before it falls"
    }

    # ---- reset and REF release -----------------------------------------------
    set por [frame::ratio $rail [dict get $table por_n]]
    set release [frame::first_after [wave::rising $times $por 0.5] $times $rail -Inf]
    if {$release eq ""} {
        set release $stop
    }
    foreach t [wave::falling $times $por 0.5] {
        if {$t > $release} {
            dict incr errors por_fall
        }
    }
    set bypass [frame::ratio $rail [dict get $table bypass]]
    set free [frame::first_after [wave::falling $times $bypass 0.5] $times $rail $release]
    if {$free eq ""} {
        set free $stop
    }
    foreach t [wave::rising $times $bypass 0.5] {
        if {$t > $free} {
            dict incr errors bypass
        }
    }
    if {$release > $start || $free > $start} {
        dict incr errors reset
    }

    # ---- clock ---------------------------------------------------------------
    set previous $release
    foreach t [concat [wave::rising $times [frame::ratio $rail [dict get $table clk]] 0.5] [list $stop]] {
        if {$t <= $release} {
            continue
        }
        if {$t - $previous > $gap + $resolution} {
            dict incr errors clock
        }
        set previous $t
    }

    # ---- data ----------------------------------------------------------------
    # Each envelope edge takes the first DOUT edge of its sense before the
    # next envelope edge; a late answer is matched, so it is not also missing.
    set dout [frame::ratio $rail [dict get $table dout]]
    if {[wave::at $times $dout $start] < 0.5} {
        dict incr errors idle
    }
    set seen [frame::edges $times $dout 0.5 $free]
    set delays {}
    set worst 0.0
    set count [llength $expected]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $expected $i] te sense
        set next [expr {$i + 1 < $count ? [lindex $expected [expr {$i + 1}] 0] : $stop + 1.0}]
        set match -1
        for {set k 0} {$k < [llength $seen]} {incr k} {
            lassign [lindex $seen $k] td kind
            if {$kind eq $sense && $td >= $te && $td < $next} {
                set match $k
                break
            }
        }
        if {$match < 0} {
            dict incr errors missing
            lappend delays [list $sense ""]
            continue
        }
        set delay [expr {[lindex $seen $match 0] - $te}]
        if {$delay > $late} {
            dict incr errors late
        }
        set worst [expr {max($worst, $delay)}]
        lappend delays [list $sense $delay]
        set seen [lreplace $seen $match $match]
    }
    dict set errors extra [llength $seen]

    # ---- rail ----------------------------------------------------------------
    set lowest Inf
    foreach t $times v $rail {
        if {$t >= $release} {
            set lowest [expr {min($lowest, $v)}]
        }
    }
    if {$lowest == Inf} {
        set lowest [lindex $rail end]
    }

    # Recovery compares the rail at the last fall, the end of the preamble's
    # last CW, with the rail at the delimiter's fall.
    set before [wave::at $times $rail $start]
    set after  [wave::at $times $rail [lindex $expected end-1 0]]
    set back ""
    set delimiter_end [lindex $expected 1 0]
    foreach t $times v $rail {
        if {$t > $delimiter_end && $v >= $before} {
            set back [expr {$t - $delimiter_end}]
            break
        }
    }

    set total 0
    dict for {name number} $errors {
        incr total $number
    }
    set result [dict create \
        frame_errors     $total \
        reset_errors     [dict get $errors reset] \
        por_falls        [dict get $errors por_fall] \
        bypass_returns   [dict get $errors bypass] \
        clock_stops      [dict get $errors clock] \
        idle_errors      [dict get $errors idle] \
        missing_edges    [dict get $errors missing] \
        late_edges       [dict get $errors late] \
        extra_edges      [dict get $errors extra] \
        expected_edges   $count \
        t_release_us     [expr {1e6 * $release}] \
        t_ref_release_us [expr {1e6 * $free}] \
        delay_max_us     [expr {1e6 * $worst}] \
        vrail_min_v      $lowest \
        vrail_frame_v    $before \
        vrail_return_mv  [expr {1e3 * ($after - $before)}]]
    if {$back ne ""} {
        dict set result t_return_us [expr {1e6 * $back}]
    }

    # One delay for each envelope edge that was answered, numbered by sense.
    set number [dict create fall 0 rise 0]
    foreach entry $delays {
        lassign $entry sense delay
        dict incr number $sense
        if {$delay ne ""} {
            dict set result delay_${sense}_[dict get $number $sense]_us [expr {1e6 * $delay}]
        }
    }
    return $result
}

proc frame::main {arguments} {
    set late 0.5e-6
    set gap 1.5e-6
    set path ""
    set usage "usage: tclsh frame.tcl ?-late SECONDS? ?-gap SECONDS? FILE"
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -late   { set arguments [lassign $arguments late] }
            -gap    { set arguments [lassign $arguments gap] }
            default {
                if {[string match -* $word]} {
                    error $usage
                }
                set path $word
            }
        }
    }
    foreach value [list $late $gap] {
        if {![string is double -strict $value] || $value <= 0} {
            error $usage
        }
    }
    if {$path eq ""} {
        error $usage
    }
    variable columns
    set result [frame::measure [wave::read_table $path $columns] $late $gap]
    dict for {name value} $result {
        puts [format "%-18s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {frame::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

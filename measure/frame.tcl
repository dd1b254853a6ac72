# ----------------------------------------------------------------------------
# frame.tcl  frame errors of the received preamble
# ----------------------------------------------------------------------------
#
# Logic levels are taken at half the instantaneous rail. Errors counted:
#   reset      POR_N never released, or released after the frame starts
#   por_fall   each fall of POR_N after its release
#   clock      each gap of more than -gap between CLK rises after release
#   idle       DOUT low when the frame starts
#   missing    each envelope edge with no DOUT edge of its sense within -late
#   extra      each DOUT edge that matches none
# Edges count from 1 us before the frame start.
# The envelope (node env, 1 = carrier, 0.2 = ASK low) is cut at 0.6.

source [file join [file dirname [info script]] wave.tcl]

namespace eval frame {
    variable columns {time vdd env por_n clk dout}
}

proc frame::ratio {rail signal} {
    set result {}
    foreach v $rail s $signal {
        lappend result [expr {$s / max($v, 0.05)}]
    }
    return $result
}

proc frame::measure {table start late gap} {
    set times [dict get $table time]
    set rail  [dict get $table vdd]
    set stop  [lindex $times end]
    set errors [dict create reset 0 por_fall 0 clock 0 idle 0 missing 0 extra 0]

    # reset
    set por [frame::ratio $rail [dict get $table por_n]]
    set release ""
    foreach t [wave::rising $times $por 0.5] {
        if {[wave::at $times $rail $t] > 0.5} {
            set release $t
            break
        }
    }
    if {$release eq "" || $release > $start} {
        dict incr errors reset
        if {$release eq ""} {
            set release $stop
        }
    }
    foreach t [wave::falling $times $por 0.5] {
        if {$t > $release} {
            dict incr errors por_fall
        }
    }

    # clock
    set previous $release
    foreach t [concat [wave::rising $times [frame::ratio $rail [dict get $table clk]] 0.5] [list $stop]] {
        if {$t <= $release} {
            continue
        }
        if {$t - $previous > $gap} {
            dict incr errors clock
        }
        set previous $t
    }

    # data
    set dout [frame::ratio $rail [dict get $table dout]]
    if {[wave::at $times $dout $start] < 0.5} {
        dict incr errors idle
    }
    set envelope [dict get $table env]
    set expected {}
    foreach t [wave::falling $times $envelope 0.6] {
        if {$t >= $start - 1e-6} { lappend expected [list $t fall] }
    }
    foreach t [wave::rising $times $envelope 0.6] {
        if {$t >= $start - 1e-6} { lappend expected [list $t rise] }
    }
    set seen {}
    foreach t [wave::falling $times $dout 0.5] {
        if {$t >= $start - 1e-6} { lappend seen [list $t fall] }
    }
    foreach t [wave::rising $times $dout 0.5] {
        if {$t >= $start - 1e-6} { lappend seen [list $t rise] }
    }
    set worst 0.0
    foreach edge [lsort -real -index 0 $expected] {
        lassign $edge te sense
        set match -1
        for {set k 0} {$k < [llength $seen]} {incr k} {
            lassign [lindex $seen $k] td kind
            if {$kind eq $sense && $td >= $te && $td <= $te + $late} {
                set match $k
                break
            }
        }
        if {$match < 0} {
            dict incr errors missing
            continue
        }
        set worst [expr {max($worst, [lindex $seen $match 0] - $te)}]
        set seen [lreplace $seen $match $match]
    }
    dict set errors extra [llength $seen]

    # rail after release
    set lowest Inf
    foreach t $times v $rail {
        if {$t >= $release} {
            set lowest [expr {min($lowest, $v)}]
        }
    }
    if {$lowest == Inf} {
        set lowest [lindex $rail end]
    }

    set total 0
    dict for {name count} $errors {
        incr total $count
    }
    return [dict create \
        frame_errors   $total \
        reset_errors   [dict get $errors reset] \
        por_falls      [dict get $errors por_fall] \
        clock_stops    [dict get $errors clock] \
        idle_errors    [dict get $errors idle] \
        missing_edges  [dict get $errors missing] \
        extra_edges    [dict get $errors extra] \
        expected_edges [llength $expected] \
        t_release_us   [expr {1e6 * $release}] \
        delay_max_us   [expr {1e6 * $worst}] \
        vrail_min_v    $lowest]
}

proc frame::main {arguments} {
    set start ""
    set late 0.5e-6
    set gap 2.0e-6
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -start { set arguments [lassign $arguments start] }
            -late  { set arguments [lassign $arguments late] }
            -gap   { set arguments [lassign $arguments gap] }
            default { set path $word }
        }
    }
    foreach value [list $start $late $gap] {
        if {![string is double -strict $value]} {
            error "usage: tclsh frame.tcl -start SECONDS ?-late SECONDS? ?-gap SECONDS? FILE"
        }
    }
    if {$path eq ""} {
        error "usage: tclsh frame.tcl -start SECONDS ?-late SECONDS? ?-gap SECONDS? FILE"
    }
    variable columns
    set result [frame::measure [wave::read_table $path $columns] $start $late $gap]
    dict for {name value} $result {
        puts [format "%-15s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {frame::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

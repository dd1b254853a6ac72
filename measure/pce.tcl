# ----------------------------------------------------------------------------
# pce.tcl  power conversion efficiency over whole clock periods
# ----------------------------------------------------------------------------
#
#   P_avail = <src^2> / (4 Rs)        src: open-circuit source voltage
#   P_out   = <vout * iout>           iout: load current, into the load
#   PCE     = P_out / P_avail
#
# <x> is the time average over the whole periods of clk that start after
# -from, or over the last -periods of them. Drift is the change of vout from
# the first clock rise of the window to the last, each taken as the mean over
# one RF-ripple window (-ripple) after the rise, so that the clock's own ripple
# cancels. A battery's drift is the change of its mean from the window's first
# whole period to its last, over the time between their middles; it needs two
# periods. settle is the largest drift of the rail and the batteries.

source [file join [file dirname [info script]] wave.tcl]

namespace eval pce {
    variable columns {time src vout iout clk}
}

proc pce::read_table {path} {
    variable columns
    return [wave::read_table $path $columns]
}

# ---- measurement -------------------------------------------------------------

proc pce::measure {table rsource from {ripple 20e-9} {count 0}} {
    set times [dict get $table time]
    set clock [dict get $table clk]

    # clock threshold from its own swing after the start
    set low Inf
    set high -Inf
    foreach t $times c $clock {
        if {$t < $from} {
            continue
        }
        set low  [expr {min($low, $c)}]
        set high [expr {max($high, $c)}]
    }
    if {$high <= $low} {
        error "pce: clock is flat after $from s"
    }
    set edges {}
    foreach edge [wave::rising $times $clock [expr {0.5 * ($low + $high)}]] {
        if {$edge >= $from} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "pce: no whole clock period after $from s"
    }
    if {$count > 0 && [llength $edges] > $count + 1} {
        set edges [lrange $edges end-$count end]
    }
    set start [lindex $edges 0]
    set stop  [lindex $edges end]

    set source [dict get $table src]
    set vout   [dict get $table vout]
    set iout   [dict get $table iout]

    set src_mean [wave::average $times $source $start $stop]
    set src_ms   [wave::average $times [wave::product $source $source] $start $stop]
    if {$src_ms <= 0.0} {
        error "pce: source is zero"
    }
    if {abs($src_mean) > 0.05 * sqrt($src_ms)} {
        error "pce: source has a mean of $src_mean V: not an RF source (source and load swapped?)"
    }
    set pavail [expr {$src_ms / (4.0 * $rsource)}]
    set pout   [wave::average $times [wave::product $vout $iout] $start $stop]
    if {$pout <= 0.0} {
        error "pce: output power $pout W is not positive (load current sign or columns wrong?)"
    }
    set efficiency [expr {$pout / $pavail}]
    if {$efficiency > 1.0} {
        error "pce: output power exceeds the available power ([format %.1f [expr {100 * $efficiency}]]%)"
    }

    set first [wave::average $times $vout $start [expr {$start + $ripple}]]
    set last  [wave::average $times $vout $stop [expr {min($stop + $ripple, [lindex $times end])}]]
    set drift [expr {1e-3 * ($last - $first) / ($stop - $start)}]
    set period [expr {($stop - $start) / ([llength $edges] - 1)}]

    return [dict create \
        pce_pct         [expr {100.0 * $efficiency}] \
        vout_v          [wave::average $times $vout $start $stop] \
        pout_uw         [expr {1e6 * $pout}] \
        pavail_uw       [expr {1e6 * $pavail}] \
        drift_mv_us     $drift \
        drift_abs_mv_us [expr {abs($drift)}] \
        fph1_khz        [expr {1e-3 / $period}] \
        periods         [expr {[llength $edges] - 1}] \
        edges           $edges]
}

# ---- batteries -----------------------------------------------------------------

# Each column of the battery table but time: its mean over the window and its
# drift from the first whole period to the last. edges are the window's clock
# rises, as pce::measure returns them.
proc pce::batteries {table edges} {
    if {[llength $edges] < 3} {
        error "pce: battery drift needs two whole clock periods, the window has [expr {[llength $edges] - 1}]"
    }
    set times [dict get $table time]
    if {[lindex $times 0] > [lindex $edges 0] || [lindex $times end] < [lindex $edges end]} {
        error "pce: the battery table does not span the window"
    }
    set first_start [lindex $edges 0]
    set first_stop  [lindex $edges 1]
    set last_start  [lindex $edges end-1]
    set last_stop   [lindex $edges end]
    set span [expr {0.5 * ($last_start + $last_stop - $first_start - $first_stop)}]

    set result [dict create]
    set worst 0.0
    set worst_name ""
    foreach name [dict keys $table] {
        if {$name eq "time"} {
            continue
        }
        set values [dict get $table $name]
        set mean  [wave::average $times $values $first_start $last_stop]
        set early [wave::average $times $values $first_start $first_stop]
        set late  [wave::average $times $values $last_start $last_stop]
        set drift [expr {1e-3 * ($late - $early) / $span}]
        dict set result $name [list $mean $drift]
        if {[string match b_* $name] && abs($drift) >= $worst} {
            set worst [expr {abs($drift)}]
            set worst_name $name
        }
    }
    if {$worst_name eq ""} {
        error "pce: the battery table has no b_ column"
    }
    return [list $result $worst $worst_name]
}

proc pce::read_batteries {path} {
    if {![file readable $path]} {
        error "pce: cannot read battery table $path"
    }
    set stream [open $path r]
    set header [regexp -all -inline {\S+} [gets $stream]]
    close $stream
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        error "pce: $path has no battery columns"
    }
    # ngspice names a probed node v(name)
    set table [dict create]
    dict for {column values} [wave::read_table $path $header] {
        regexp {^v\((.*)\)$} $column -> column
        dict set table $column $values
    }
    return $table
}

# ---- command line ------------------------------------------------------------

proc pce::main {arguments} {
    set rsource 50.0
    set from 0.0
    set count 0
    set batteries ""
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -rsrc      { set arguments [lassign $arguments rsource] }
            -from      { set arguments [lassign $arguments from] }
            -periods   { set arguments [lassign $arguments count] }
            -batteries { set arguments [lassign $arguments batteries] }
            default    { set path $word }
        }
    }
    if {$path eq "" || ![string is double -strict $rsource] || ![string is double -strict $from]
            || ![string is integer -strict $count] || $count < 0} {
        error "usage: tclsh pce.tcl ?-rsrc OHM? ?-from SECONDS? ?-periods N? ?-batteries FILE? FILE"
    }
    set result [pce::measure [pce::read_table $path] $rsource $from 20e-9 $count]
    set edges [dict get $result edges]
    dict unset result edges

    # the battery table lies beside the main one unless a path is given
    if {$batteries ne ""} {
        if {[file pathtype $batteries] eq "relative"} {
            set batteries [file join [file dirname $path] $batteries]
        }
        lassign [pce::batteries [pce::read_batteries $batteries] $edges] levels worst worst_column
        dict for {column figures} $levels {
            lassign $figures mean drift
            dict set result ${column}_v $mean
        }
        dict set result bat_drift_mv_us $worst
        dict set result settle_mv_us [expr {max($worst, [dict get $result drift_abs_mv_us])}]
    }
    dict for {name value} $result {
        puts [format "%-16s = %.6g" $name $value]
    }
    if {$batteries ne ""} {
        puts "largest battery drift: $worst_column"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pce::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

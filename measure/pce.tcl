# ----------------------------------------------------------------------------
# pce.tcl  power conversion efficiency over whole clock periods
# ----------------------------------------------------------------------------
#
#   P_avail = <src^2> / (4 Rs)        src: open-circuit source voltage
#   P_out   = <vout * iout>           iout: load current, into the load
#   PCE     = P_out / P_avail
#
# <x> is the time average over the whole periods of clk that start after
# -from. Drift is the change of vout from the first clock rise of the window to
# the last, each taken as the mean over one RF-ripple window (-ripple) after
# the rise, so that the clock's own ripple cancels.

source [file join [file dirname [info script]] wave.tcl]

namespace eval pce {
    variable columns {time src vout iout clk}
}

proc pce::read_table {path} {
    variable columns
    return [wave::read_table $path $columns]
}

# ---- measurement -------------------------------------------------------------

proc pce::measure {table rsource from {ripple 20e-9}} {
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
        pce_pct     [expr {100.0 * $efficiency}] \
        vout_v      [wave::average $times $vout $start $stop] \
        pout_uw     [expr {1e6 * $pout}] \
        pavail_uw   [expr {1e6 * $pavail}] \
        drift_mv_us $drift \
        fph1_khz    [expr {1e-3 / $period}] \
        periods     [expr {[llength $edges] - 1}]]
}

# ---- command line ------------------------------------------------------------

proc pce::main {arguments} {
    set rsource 50.0
    set from 0.0
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -rsrc { set arguments [lassign $arguments rsource] }
            -from { set arguments [lassign $arguments from] }
            default { set path $word }
        }
    }
    if {$path eq "" || ![string is double -strict $rsource] || ![string is double -strict $from]} {
        error "usage: tclsh pce.tcl ?-rsrc OHM? ?-from SECONDS? FILE"
    }
    set result [pce::measure [pce::read_table $path] $rsource $from]
    dict for {name value} $result {
        puts [format "%-12s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pce::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

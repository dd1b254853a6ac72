# ----------------------------------------------------------------------------
# feed.tcl  charge that each PH2 transfer adds to each battery
# ----------------------------------------------------------------------------
#
#   bump = <b> just after PH2 falls - <b> just before PH2 rises
#
# <b> is the mean over a window of -window seconds that starts -gap seconds
# from the edge, away from the edge's own feedthrough. The last -pulses whole
# PH2 pulses are taken, and feed_bump_min_mv is the least bump of any b_
# column in any of them: a live feed makes it positive, a dead feed lets the
# clamp pull the battery down across the pulse.

source [file join [file dirname [info script]] wave.tcl]

namespace eval feed {}

proc feed::read_table {path} {
    if {![file readable $path]} {
        error "feed: cannot read $path"
    }
    set stream [open $path r]
    set header [regexp -all -inline {\S+} [gets $stream]]
    close $stream
    set table [dict create]
    dict for {column values} [wave::read_table $path $header] {
        regexp {^v\((.*)\)$} $column -> column
        dict set table $column $values
    }
    foreach name {time ph2} {
        if {![dict exists $table $name]} {
            error "feed: column $name missing in $path"
        }
    }
    return $table
}

# ---- measurement -------------------------------------------------------------

proc feed::measure {table {pulses 2} {gap 20e-9} {window 40e-9}} {
    set times [dict get $table time]
    set phase [dict get $table ph2]
    set low  [tcl::mathfunc::min {*}$phase]
    set high [tcl::mathfunc::max {*}$phase]
    if {$high - $low < 0.1} {
        error "feed: PH2 does not switch"
    }
    set level [expr {0.5 * ($low + $high)}]
    set rises [wave::rising $times $phase $level]
    set falls [wave::falling $times $phase $level]

    # whole pulses whose windows lie inside the run
    set first [lindex $times 0]
    set last  [lindex $times end]
    set whole {}
    foreach rise $rises {
        if {$rise - $gap - $window < $first} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                if {$fall + $gap + $window <= $last} {
                    lappend whole [list $rise $fall]
                }
                break
            }
        }
    }
    if {[llength $whole] < $pulses} {
        error "feed: [llength $whole] whole PH2 pulses, $pulses needed"
    }
    set whole [lrange $whole end-[expr {$pulses - 1}] end]

    set least Inf
    set least_name ""
    foreach name [dict keys $table] {
        if {![string match b_* $name]} {
            continue
        }
        set values [dict get $table $name]
        foreach pulse $whole {
            lassign $pulse rise fall
            set before [wave::average $times $values [expr {$rise - $gap - $window}] [expr {$rise - $gap}]]
            set after  [wave::average $times $values [expr {$fall + $gap}] [expr {$fall + $gap + $window}]]
            set bump [expr {1e3 * ($after - $before)}]
            if {$bump < $least} {
                set least $bump
                set least_name $name
            }
        }
    }
    if {$least_name eq ""} {
        error "feed: no b_ column"
    }
    return [list $least $least_name [llength $whole]]
}

# ---- command line ------------------------------------------------------------

proc feed::main {arguments} {
    set pulses 2
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -pulses { set arguments [lassign $arguments pulses] }
            default { set path $word }
        }
    }
    if {$path eq "" || ![string is integer -strict $pulses] || $pulses < 1} {
        error "usage: tclsh feed.tcl ?-pulses N? FILE"
    }
    lassign [feed::measure [feed::read_table $path] $pulses] least name count
    puts [format "%-16s = %.6g" feed_bump_min_mv $least]
    puts "least bump: $name"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {feed::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

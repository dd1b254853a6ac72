# ----------------------------------------------------------------------------
# wave.tcl  waveform tables from ngspice wrdata files
# ----------------------------------------------------------------------------

namespace eval wave {}

# ---- input table -------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc wave::read_table {path columns} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index {}
    foreach name $columns {
        set at [lsearch -exact $header $name]
        if {$at < 0} {
            error "wave: column $name missing in $path"
        }
        dict set index $name $at
    }

    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "wave: line $row of $path has [llength $fields] fields, header has [llength $header]"
        }
        foreach name $columns {
            set value [lindex $fields [dict get $index $name]]
            if {![string is double -strict $value]} {
                error "wave: line $row of $path: '$value' is no number"
            }
            dict lappend table $name $value
        }
    }

    set previous -Inf
    foreach t [dict get $table time] {
        if {$t < $previous} {
            error "wave: time runs backwards in $path"
        }
        set previous $t
    }
    return $table
}

# ---- waveform helpers --------------------------------------------------------

# Times at which y rises through level, linearly interpolated.
proc wave::rising {times values level} {
    set edges {}
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        if {$y0 < $level && $y >= $level} {
            lappend edges [expr {$t0 + ($level - $y0) * ($t - $t0) / ($y - $y0)}]
        }
        set t0 $t
        set y0 $y
    }
    return $edges
}

# Times at which y falls through level.
proc wave::falling {times values level} {
    set edges {}
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        if {$y0 > $level && $y <= $level} {
            lappend edges [expr {$t0 + ($level - $y0) * ($t - $t0) / ($y - $y0)}]
        }
        set t0 $t
        set y0 $y
    }
    return $edges
}

# Value of the piecewise-linear waveform at time t.
proc wave::at {times values t} {
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $y0
}

# Trapezoidal time average of the samples over [start, stop].
proc wave::average {times values start stop} {
    set area 0.0
    set t0 $start
    set y0 [wave::at $times $values $start]
    foreach t $times y $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $y0) * ($t - $t0)}]
        set t0 $t
        set y0 $y
    }
    set y [wave::at $times $values $stop]
    set area [expr {$area + 0.5 * ($y + $y0) * ($stop - $t0)}]
    return [expr {$area / ($stop - $start)}]
}

proc wave::product {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x * $y}]
    }
    return $result
}

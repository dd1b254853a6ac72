# ----------------------------------------------------------------------------
# stress.tcl  terminal-pair voltages of every 1.8 V MOSFET
# ----------------------------------------------------------------------------
# Usage: tclsh measure/stress.tcl DECK INSTANCE
#   DECK      the run's deck (run.sp), with its .include files
#   INSTANCE  the IP's instance in the deck (xdut)
# Writes stress_meas.ctl, to be sourced after the run with every net saved:
# it prints vstress_max_v, the largest voltage across any two terminals of
# any 1.8 V MOSFET, and names the device and the pair in a plain line.
# Sourcing a file switches ngspice to an empty circuit, so it comes last.

namespace eval stress {
    variable device_pattern {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}
}

# ---- netlist reading ---------------------------------------------------------
proc stress::lines {file} {
    if {![file readable $file]} {
        error "stress: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result {}
    foreach raw [split $text \n] {
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "stress: continuation with no line in $file"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)} [string trim $raw] -> name]} {
            set name [string trim $name {"'}]
            if {[file pathtype $name] eq "relative"} {
                set name [file join [file dirname $file] $name]
            }
            # the kit's files hold device models only
            if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT) $name] == 0} {
                continue
            }
            lappend result {*}[stress::lines $name]
            continue
        }
        lappend result $line
    }
    return $result
}

# subcircuits: name -> {ports body}; top: the deck's own element lines
proc stress::parse {lines} {
    set subckts [dict create]
    set top {}
    set current ""
    set control 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$control} {
            set control [expr {[lindex $words 0] ne ".endc"}]
            continue
        }
        switch -- [lindex $words 0] {
            .control {
                set control 1
            }
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} { break }
                    lappend ports $word
                }
                dict set subckts $current [list $ports {}]
            }
            .ends {
                set current ""
            }
            default {
                if {[string index $line 0] eq "."} {
                    continue
                }
                if {$current eq ""} {
                    lappend top $line
                } else {
                    set entry [dict get $subckts $current]
                    dict set subckts $current [list [lindex $entry 0] [concat [lindex $entry 1] [list $line]]]
                }
            }
        }
    }
    return [list $subckts $top]
}

# nodes and subcircuit of an X line, parameters dropped
proc stress::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} { break }
        lappend words $word
    }
    if {[llength $words] < 3} {
        error "stress: unreadable instance '$line'"
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

proc stress::net {prefix map node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return "$prefix$node"
}

# every 1.8 V MOSFET below an instance: {name {d g s b}} with full net names
proc stress::flatten {subckts line prefix map} {
    variable device_pattern
    lassign [stress::instance $line] name nodes model
    set nets {}
    foreach node $nodes {
        lappend nets [stress::net $prefix $map $node]
    }
    if {[regexp $device_pattern $model]} {
        if {[llength $nets] != 4} {
            error "stress: $name of $model has [llength $nets] terminals"
        }
        return [list [list "$prefix$name" $nets]]
    }
    if {![dict exists $subckts $model]} {
        return {}
    }
    lassign [dict get $subckts $model] ports body
    if {[llength $ports] != [llength $nets]} {
        error "stress: $name has [llength $nets] nodes, $model has [llength $ports] ports"
    }
    set inner [dict create]
    foreach port $ports net $nets {
        dict set inner $port $net
    }
    set devices {}
    foreach child $body {
        if {[string index $child 0] eq "x"} {
            lappend devices {*}[stress::flatten $subckts $child "$prefix$name." $inner]
        }
    }
    return $devices
}

proc stress::devices {deck instance} {
    lassign [stress::parse [stress::lines $deck]] subckts top
    foreach line $top {
        if {[lindex [stress::instance $line] 0] eq [string tolower $instance]} {
            set devices [stress::flatten $subckts $line "" [dict create]]
            if {[llength $devices] == 0} {
                error "stress: no 1.8 V MOSFET below $instance"
            }
            return $devices
        }
    }
    error "stress: no instance $instance in $deck"
}

# distinct net pairs, each with the first device that has it
proc stress::pairs {devices} {
    set pairs [dict create]
    foreach device $devices {
        lassign $device name nets
        set labels {d g s b}
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $nets $i]
                set b [lindex $nets $j]
                if {$a eq $b} {
                    continue
                }
                set key [lsort [list $a $b]]
                if {![dict exists $pairs $key]} {
                    dict set pairs $key "$name [lindex $labels $i]-[lindex $labels $j]"
                }
            }
        }
    }
    return $pairs
}

# ---- control scripts -------------------------------------------------------
proc stress::voltage {net} {
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

proc stress::write {pairs folder} {
    set channel [open [file join $folder stress_meas.ctl] w]
    puts $channel "* largest terminal-pair voltage\n.control"
    puts $channel "let vstress_max_v = 0"
    puts $channel "set stress_at = none"
    dict for {key where} $pairs {
        lassign $key a b
        puts $channel "let stress_pair = vecmax(abs([stress::voltage $a] - [stress::voltage $b]))"
        puts $channel "if stress_pair > vstress_max_v"
        puts $channel "  let vstress_max_v = stress_pair"
        puts $channel "  set stress_at = \"[string map {. _} $where]\""
        puts $channel "end"
    }
    puts $channel "echo \"vstress_max_v = \$&vstress_max_v\""
    puts $channel "echo \"worst pair: \$stress_at\""
    puts $channel ".endc"
    close $channel
}

proc stress::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh measure/stress.tcl DECK INSTANCE"
    }
    lassign $arguments deck instance
    set pairs [stress::pairs [stress::devices $deck $instance]]
    stress::write $pairs [file dirname [file normalize $deck]]
    return [dict size $pairs]
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[catch {stress::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

# ----------------------------------------------------------------------------
# test_stress.tcl  tests of the device stress list
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases measure]
source [file join $root measure stress.tcl]
source [file join $here common.tcl]

set work [file join $root build tests stress]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---- device list -------------------------------------------------------------

file copy -force [file join $cases stress_deck.sp] [file join $work run.sp]
set devices [stress::devices [file join $work run.sp] xdut]
set names {}
foreach device $devices { lappend names [lindex $device 0] }
check list_names [expr {[lsort $names] eq {xdut.xa.xn2 xdut.xa.xp1}}] "devices $names"
check list_nets [expr {[lindex [lsearch -index 0 -inline $devices xdut.xa.xn2] 1] eq {vb xdut.inner vb vb}}] \
    "nets of xn2 [lindex [lsearch -index 0 -inline $devices xdut.xa.xn2] 1]"

# ---- known answer in ngspice ---------------------------------------------------

# Divider: vt 2.75 V, vb -0.25 V, inner at 2.477 V: xn2 g-s 2.727 V,
# xp1 d-s 0.273 V. The 5 V device sees 3 V and is not counted.
stress::write [stress::pairs $devices] $work
set log [file join $work run.log]
if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]} {
    check stress_ngspice 0 "ngspice failed: $message"
} else {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp {vstress_max_v = ([-0-9.e+]+)} $text -> value]} {
        check stress_value [expr {abs($value - 2.7273) < 0.005}] "vstress_max_v $value, 2.727 expected"
    } else {
        check stress_value 0 "no vstress_max_v in $log"
    }
    check stress_where [regexp {worst pair: xdut_xa_xn2 (d-g|g-s|g-b)} $text] "worst pair not xn2's gate"
}

# ---- inputs that must fail -----------------------------------------------------

expect_error missing_instance {stress::devices [file join $work run.sp] xnone} "*no instance xnone*"
expect_error missing_deck {stress::devices [file join $work absent.sp] xdut} "*cannot read*"

set broken [file join $work broken.sp]
write_file $broken "* broken\n.subckt cell a b\nXN1 a b a sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\nXdut n1 n2 cell\n.end\n"
expect_error three_terminals {stress::devices $broken xdut} "*has 3 terminals*"

write_file $broken "* broken\n.subckt cell a b\nXN1 a b a b sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\nXdut n1 cell\n.end\n"
expect_error port_count {stress::devices $broken xdut} "*has 1 nodes, cell has 2 ports*"

write_file $broken "* broken\n+ W=1\n"
expect_error lone_continuation {stress::devices $broken xdut} "*continuation with no line*"

finish stress

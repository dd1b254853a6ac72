# ----------------------------------------------------------------------------
# test_feed.tcl  tests of the battery feed measurement
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases measure]
source [file join $root measure feed.tcl]
source [file join $here common.tcl]

set work [file join $root build tests feed]
file delete -force $work
file mkdir $work

# ---- synthetic tables ----------------------------------------------------------

# PH2 high for 0.3 us of every 2 us from 1.0 us; each battery decays at 5 mV/us
# and gains its step, spread over the pulse, during each PH2 high.
proc pulses {path stop columns} {
    set stream [open $path w]
    puts $stream "time v(ph2) [dict keys $columns]"
    set count [expr {int($stop / 1e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 1e-9}]
        set cycle [expr {fmod($t - 1.0e-6 + 2.0e-6, 2.0e-6)}]
        set done  [expr {$t < 1.0e-6 ? 0 : int(($t - 1.0e-6) / 2.0e-6)}]
        set within [expr {$t < 1.0e-6 ? 0.0 : min($cycle / 0.3e-6, 1.0)}]
        set ph2 [expr {$t >= 1.0e-6 && $cycle < 0.3e-6 ? 1.2 : 0.0}]
        set line [format "%.6e %.3f" $t $ph2]
        dict for {name step} $columns {
            set b [expr {0.5 - 5e3 * $t + $step * ($done + $within)}]
            append line [format " %.6e" $b]
        }
        puts $stream $line
    }
    close $stream
}

# ---- known answers -------------------------------------------------------------

# A 12 mV step less 5 mV/us over the 0.38 us between the windows: 10.1 mV.
set path [file join $work live.dat]
pulses $path 6.0e-6 {v(b_n1) 0.012}
lassign [feed::measure [feed::read_table $path]] least name count
check live_bump [expr {abs($least - 10.1) < 0.05 && $name eq "b_n1" && $count == 2}] "bump $least on $name, 10.1 expected"

# A dead feed reads the decay across the pulse, -1.9 mV, whichever column comes first.
set path [file join $work dead1.dat]
pulses $path 6.0e-6 {v(b_n1) 0.012 v(b_p1) 0.0}
lassign [feed::measure [feed::read_table $path]] least name
check dead_second [expr {abs($least + 1.9) < 0.05 && $name eq "b_p1"}] "bump $least on $name"
set path [file join $work dead2.dat]
pulses $path 6.0e-6 {v(b_p1) 0.0 v(b_n1) 0.012}
lassign [feed::measure [feed::read_table $path]] least name
check dead_first [expr {abs($least + 1.9) < 0.05 && $name eq "b_p1"}] "bump $least on $name"

# Twice the step reads twice the charge, less the same decay: 22.1 mV.
set path [file join $work double.dat]
pulses $path 6.0e-6 {v(b_n1) 0.024 v(bus_n) -0.5}
lassign [feed::measure [feed::read_table $path]] least name
check double_bump [expr {abs($least - 22.1) < 0.05 && $name eq "b_n1"}] "bump $least on $name, the bus is not judged"

# ---- inputs that must fail -----------------------------------------------------

set path [file join $work one_pulse.dat]
pulses $path 3.2e-6 {v(b_n1) 0.012}
expect_error one_pulse {feed::measure [feed::read_table $path]} "*1 whole PH2 pulses, 2 needed*"

set table [feed::read_table [file join $work live.dat]]
set flat [dict replace $table ph2 [lmap v [dict get $table ph2] {expr {0.6}}]]
expect_error flat_phase {feed::measure $flat} "*does not switch*"
set none [dict remove $table b_n1]
expect_error no_battery {feed::measure $none} "*no b_ column*"

expect_error missing_file {feed::read_table [file join $cases absent.dat]} "*cannot read*"
expect_error missing_phase {feed::read_table [file join $cases no_iout.dat]} "*column ph2 missing*"
expect_error garbled_value {feed::read_table [file join $cases garbled.dat]} "*no number*"

# ---- command line --------------------------------------------------------------

set status [catch {exec tclsh [file join $root measure feed.tcl] [file join $work live.dat]} output]
check command_line [expr {$status == 0 && [regexp {feed_bump_min_mv\s+=\s+(\S+)} $output -> bump] && abs($bump - 10.1) < 0.05}] "output: $output"
set status [catch {exec tclsh [file join $root measure feed.tcl] [file join $cases garbled.dat]} output]
check command_line_fails [expr {$status != 0}] "exit status 0 on a garbled file"

finish feed

# ----------------------------------------------------------------------------
# test_startup.tcl  tests of the start-up and clock swing measurement
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root measure startup.tcl]
source [file join $here common.tcl]

# Rail rising linearly to 1.2 V at tramp; clock of period, first edge at t0.
proc table {tramp period t0 kind} {
    set times {}
    set rail {}
    set clock {}
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {$k * 5e-9}]
        set v [expr {min(1.2, 1.2 * $t / $tramp)}]
        switch -- $kind {
            square {
                set c [expr {$t >= $t0 && fmod(($t - $t0) / $period, 1.0) < 0.5 ? $v : 0.0}]
            }
            high   { set c $v }
            half   { set c [expr {$t >= $t0 && fmod(($t - $t0) / $period, 1.0) < 0.5 ? 0.8 * $v : 0.2 * $v}] }
            rest_high - rest_low {
                # unbiased rest at 22% of the rail, after a wiggle of the
                # ratio through 10% on a rail of a few millivolts
                if {$t < $t0} {
                    set c [expr {($k == 1 ? 0.15 : $k == 2 ? 0.05 : 0.22) * max($v, 0.05)}]
                } else {
                    set first [expr {$kind eq "rest_high" ? $v : 0.0}]
                    set second [expr {$kind eq "rest_high" ? 0.0 : $v}]
                    set c [expr {fmod(($t - $t0) / $period, 1.0) < 0.5 ? $first : $second}]
                }
            }
            drift {
                # rest level sliding under 10% long before the ring runs
                if {$t < $t0} {
                    set c [expr {max(0.05, 0.22 - 0.3 * $t / 1e-6) * $v}]
                } else {
                    set c [expr {fmod(($t - $t0) / $period, 1.0) < 0.5 ? $v : 0.0}]
                }
            }
            narrow { set c [expr {$t >= $t0 && fmod(($t - $t0) / $period, 1.0) < 0.5 ? 0.95 * $v : 0.08 * $v}] }
        }
        lappend times $t
        lappend rail $v
        lappend clock $c
    }
    return [dict create time $times vdd $rail clk $clock]
}

# rail reaches 1.0 V at 1.0/1.2 of a 1.5 us ramp: 1.25 us
set result [startup::measure [table 1.5e-6 0.4e-6 0.5e-6 square] 1.0 2.0e-6]
check t_1v0 [expr {abs([dict get $result t_1v0_us] - 1.25) < 0.01}] "t_1v0_us [dict get $result t_1v0_us]"
check swing_full [expr {[dict get $result ring_swing_pct] > 99}] "ring_swing_pct [dict get $result ring_swing_pct]"

# a buffer resting high follows the rail: no period, 0
set result [startup::measure [table 1.5e-6 0.4e-6 0.5e-6 high] 1.0 2.0e-6]
check swing_stuck_high [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# first edge at 1.9 us: no whole period by 2.0 us, 0
set result [startup::measure [table 1.5e-6 0.4e-6 1.9e-6 square] 1.0 2.0e-6]
check swing_late [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# a clock between 20% and 80% of the rail never crosses 10% and 90%
set result [startup::measure [table 1.5e-6 0.4e-6 0.5e-6 half] 1.0 2.0e-6]
check swing_partial [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# From the 22% rest, the first edges at 1.75 (rise), 1.95 and 2.15 us: the
# first whole period ends after 2.0 us. The wiggle at the start is no edge.
set result [startup::measure [table 1.5e-6 0.4e-6 1.75e-6 rest_high] 1.0 2.0e-6]
check swing_rest_late_rise [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# the same from a first fall: 1.65, 1.85 and 2.05 us
set result [startup::measure [table 1.5e-6 0.4e-6 1.65e-6 rest_low] 1.0 2.0e-6]
check swing_rest_late_fall [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# in time from the rest: 1.55, 1.75 and 1.95 us, and 1.50, 1.70 and 1.90 us
set result [startup::measure [table 1.5e-6 0.4e-6 1.55e-6 rest_low] 1.0 2.0e-6]
check swing_rest_fall [expr {[dict get $result ring_swing_pct] > 99}] "ring_swing_pct [dict get $result ring_swing_pct]"
set result [startup::measure [table 1.5e-6 0.4e-6 1.5e-6 rest_high] 1.0 2.0e-6]
check swing_rest_rise [expr {[dict get $result ring_swing_pct] > 99}] "ring_swing_pct [dict get $result ring_swing_pct]"

# a rest level sliding under 10% at 0.47 us is 1.28 us before the ring's
# first rise at 1.75 us, so no whole period ends by 2.0 us
set result [startup::measure [table 1.5e-6 0.4e-6 1.75e-6 drift] 1.0 2.0e-6]
check swing_drift [expr {[dict get $result ring_swing_pct] == 0}] "ring_swing_pct [dict get $result ring_swing_pct]"

# 8% to 95% of the rail crosses both levels but swings 87%, under the share
set result [startup::measure [table 1.5e-6 0.4e-6 0.5e-6 narrow] 1.0 2.0e-6]
check swing_narrow [expr {abs([dict get $result ring_swing_pct] - 87) < 0.5}] "ring_swing_pct [dict get $result ring_swing_pct]"

# a rail that stops short of 1.0 V must fail, not print a time
set short [dict create time {0 1e-6 2e-6} vdd {0 0.5 0.9} clk {0 0 0}]
expect_error rail_short {startup::measure $short 1.0 2.0e-6} "*never reached*"

# a share that is no number must stop the measure
expect_error share_garbled {startup::main {-share ninety startup.dat}} "usage*"

finish startup

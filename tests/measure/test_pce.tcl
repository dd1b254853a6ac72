# ----------------------------------------------------------------------------
# test_pce.tcl  tests of the PCE and power measurement
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases measure]
source [file join $root measure pce.tcl]
source [file join $here common.tcl]

set work [file join $root build tests measure]
file delete -force $work
file mkdir $work

# ---- synthetic tables ----------------------------------------------------------

# Sine source of peak amplitude, DC output with a ramp, square clock at fclk.
proc synthetic {path amplitude vout slope iout fclk stop} {
    set stream [open $path w]
    puts $stream "time src vout iout clk"
    set step 50e-12
    set count [expr {int($stop / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set src [expr {$amplitude * sin(6.283185307 * 915e6 * $t)}]
        set clk [expr {fmod($t * $fclk, 1.0) < 0.5 ? 1.2 : 0.0}]
        puts $stream [format "%.6e %.6e %.6e %.6e %.3f" $t $src [expr {$vout + $slope * $t}] $iout $clk]
    }
    close $stream
}

# ---- known answers -------------------------------------------------------------

# 1.0 V into 20 kOhm is 50 uW; A = 0.2828 V gives 200 uW available: 25%.
set path [file join $work dc_load.dat]
synthetic $path 0.28284271 1.0 0.0 50e-6 2e6 2.2e-6
set result [pce::measure [pce::read_table $path] 50.0 0.1e-6]
check dc_load_pce [expr {abs([dict get $result pce_pct] - 25.0) < 0.25}] "pce_pct [dict get $result pce_pct], 25 expected"
check dc_load_vout [expr {abs([dict get $result vout_v] - 1.0) < 1e-6}] "vout_v [dict get $result vout_v]"
check dc_load_clock [expr {abs([dict get $result fph1_khz] - 2000.0) < 1.0}] "fph1_khz [dict get $result fph1_khz]"
check dc_load_drift [expr {abs([dict get $result drift_mv_us]) < 1e-6}] "drift [dict get $result drift_mv_us]"

# A ramp of 2 mV/us on the output reads as 2 mV/us of drift, not 1 or 4.
set path [file join $work ramp.dat]
synthetic $path 0.28284271 1.0 2000.0 50e-6 2e6 2.2e-6
set result [pce::measure [pce::read_table $path] 50.0 0.1e-6]
check ramp_drift [expr {abs([dict get $result drift_mv_us] - 2.0) < 0.02}] "drift [dict get $result drift_mv_us], 2 expected"

# A falling output reads with its sign: -1.5 mV/us, not +1.5. Clock rises at
# 0.5, 1.0, 1.5 and 2.0 us lie after 0.1 us, so three whole periods.
set path [file join $work ramp_down.dat]
synthetic $path 0.28284271 1.2 -1500.0 50e-6 2e6 2.2e-6
set result [pce::measure [pce::read_table $path] 50.0 0.1e-6]
check ramp_down_drift [expr {abs([dict get $result drift_mv_us] + 1.5) < 0.02}] "drift [dict get $result drift_mv_us], -1.5 expected"
check ramp_down_periods [expr {[dict get $result periods] == 3}] "periods [dict get $result periods], 3 expected"

# A real resistive load in ngspice: 150 ohm on a 50 ohm source takes 75%.
set deck [file join $cases resistor.sp]
set log [file join $work resistor.log]
if {[catch {exec sh -c "cd '$work' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
    check resistor_ngspice 0 "ngspice failed: $message"
} else {
    set table [pce::read_table [file join $work resistor.dat]]
    set result [pce::measure $table 50.0 0.1e-6]
    check resistor_pce [expr {abs([dict get $result pce_pct] - 75.0) < 0.5}] "pce_pct [dict get $result pce_pct], 75 expected"

    # Source and load swapped: the load's voltage taken as the source.
    set swapped [dict create time [dict get $table time] src [dict get $table vout] \
        vout [dict get $table src] iout [dict get $table iout] clk [dict get $table clk]]
    expect_error resistor_swapped {pce::measure $swapped 50.0 0.1e-6} "*exceeds the available power*"
}

# ---- inputs that must fail -----------------------------------------------------

# Rectifier output taken as the source: a DC source is no RF source.
set table [pce::read_table [file join $work dc_load.dat]]
set swapped [dict create time [dict get $table time] src [dict get $table vout] \
    vout [dict get $table src] iout [dict get $table iout] clk [dict get $table clk]]
expect_error dc_load_swapped {pce::measure $swapped 50.0 0.1e-6} "*not an RF source*"

set reversed [dict replace $table iout [lmap i [dict get $table iout] {expr {-$i}}]]
expect_error reversed_current {pce::measure $reversed 50.0 0.1e-6} "*not positive*"

set path [file join $work short.dat]
synthetic $path 0.28284271 1.0 0.0 50e-6 2e6 0.55e-6
expect_error too_short {pce::measure [pce::read_table $path] 50.0 0.1e-6} "*no whole clock period*"

# one whole period is enough, and its drift still reads true
set path [file join $work one_period.dat]
synthetic $path 0.28284271 1.0 2000.0 50e-6 2e6 1.05e-6
set result [pce::measure [pce::read_table $path] 50.0 0.1e-6]
check one_period [expr {[dict get $result periods] == 1 && abs([dict get $result drift_mv_us] - 2.0) < 0.02}] $result

set flat [dict replace $table clk [lmap c [dict get $table clk] {expr {0.0}}]]
expect_error flat_clock {pce::measure $flat 50.0 0.1e-6} "*clock is flat*"

expect_error missing_file {pce::read_table [file join $cases absent.dat]} "*cannot read*"
expect_error missing_column {pce::read_table [file join $cases no_iout.dat]} "*column iout missing*"
expect_error garbled_value {pce::read_table [file join $cases garbled.dat]} "*no number*"
expect_error short_line {pce::read_table [file join $cases short_line.dat]} "*fields*"

# ---- command line --------------------------------------------------------------

set status [catch {exec tclsh [file join $root measure pce.tcl] -from 0.1e-6 [file join $work dc_load.dat]} output]
check command_line [expr {$status == 0 && [regexp {pce_pct\s+=\s+25(\.0*)?\s} $output]}] "output: $output"
set status [catch {exec tclsh [file join $root measure pce.tcl] [file join $cases garbled.dat]} output]
check command_line_fails [expr {$status != 0}] "exit status 0 on a garbled file"

finish pce

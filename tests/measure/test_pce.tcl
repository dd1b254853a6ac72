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


# ---- window of the last whole periods ------------------------------------------

# Clock rises at 0.5, 1.0, 1.5 and 2.0 us: the last two periods are 1.0 to 2.0 us,
# and a ramp of 2 mV/us on 1.0 V reads 1.003 V over them, not 1.0025 V.
set path [file join $work ramp_last.dat]
synthetic $path 0.28284271 1.0 2000.0 50e-6 2e6 2.2e-6
set result [pce::measure [pce::read_table $path] 50.0 0.1e-6 20e-9 2]
check last_periods_count [expr {[dict get $result periods] == 2}] "periods [dict get $result periods], 2 expected"
check last_periods_mean [expr {abs([dict get $result vout_v] - 1.003) < 1e-5}] "vout_v [dict get $result vout_v], 1.003 expected"
check last_periods_drift [expr {abs([dict get $result drift_abs_mv_us] - 2.0) < 0.02}] "drift_abs [dict get $result drift_abs_mv_us]"
set falling [pce::measure [pce::read_table [file join $work ramp_down.dat]] 50.0 0.1e-6 20e-9 2]
check abs_drift_sign [expr {abs([dict get $falling drift_abs_mv_us] - 1.5) < 0.02 && [dict get $falling drift_mv_us] < 0}] $falling

# ---- battery drift -------------------------------------------------------------

# Battery columns on a 1 ns grid: a level, a ramp in mV/us and a sawtooth of
# 20 mV at the clock, which whole periods must cancel.
proc battery_table {path stop fclk columns} {
    set stream [open $path w]
    puts $stream "time [dict keys $columns]"
    set count [expr {int($stop / 1e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 1e-9}]
        set saw [expr {0.02 * fmod($t * $fclk, 1.0)}]
        set line [format %.6e $t]
        dict for {name shape} $columns {
            lassign $shape level slope
            append line [format " %.6e" [expr {$level + 1e3 * $slope * $t + $saw}]]
        }
        puts $stream $line
    }
    close $stream
}

set edges {1.0e-6 1.5e-6 2.0e-6}
set path [file join $work bat_ramp.dat]
battery_table $path 2.2e-6 2e6 {b_n1 {0.5 3.0} b_p1 {0.3 0.0} bus_n {0.55 9.0}}
lassign [pce::batteries [pce::read_batteries $path] $edges] levels worst name
check battery_drift [expr {abs($worst - 3.0) < 0.01 && $name eq "b_n1"}] "worst $worst on $name, 3 mV/us on b_n1 expected"
check battery_flat [expr {abs([lindex [dict get $levels b_p1] 1]) < 0.01}] "b_p1 [dict get $levels b_p1]"
check battery_level [expr {abs([lindex [dict get $levels b_p1] 0] - 0.31) < 1e-4}] "b_p1 mean [dict get $levels b_p1], 0.31 expected"
check battery_bus_ignored [expr {abs([lindex [dict get $levels bus_n] 1] - 9.0) < 0.02 && $worst < 4.0}] "bus_n drift is printed but not judged"

# the larger of two unequal drifts, in both orders, falling ones by size
set path [file join $work bat_order1.dat]
battery_table $path 2.2e-6 2e6 {b_n1 {0.5 1.0} b_p1 {0.3 -4.0}}
lassign [pce::batteries [pce::read_batteries $path] $edges] levels worst name
check battery_worst_second [expr {abs($worst - 4.0) < 0.01 && $name eq "b_p1"}] "worst $worst on $name"
set path [file join $work bat_order2.dat]
battery_table $path 2.2e-6 2e6 {b_p1 {0.3 -4.0} b_n1 {0.5 1.0}}
lassign [pce::batteries [pce::read_batteries $path] $edges] levels worst name
check battery_worst_first [expr {abs($worst - 4.0) < 0.01 && $name eq "b_p1"}] "worst $worst on $name"

expect_error battery_one_period {pce::batteries [pce::read_batteries $path] {1.5e-6 2.0e-6}} "*two whole clock periods*"
expect_error battery_short_table {pce::batteries [pce::read_batteries $path] {1.5e-6 2.0e-6 2.5e-6}} "*does not span*"
expect_error battery_missing {pce::read_batteries [file join $work absent_bat.dat]} "*cannot read*"
expect_error battery_garbled {pce::read_batteries [file join $cases garbled.dat]} "*no number*"
# probe names as ngspice writes them, v(b_n1)
set path [file join $work bat_probes.dat]
battery_table $path 2.2e-6 2e6 {v(b_n1) {0.5 -2.5} v(bus_n) {0.55 0.0}}
lassign [pce::batteries [pce::read_batteries $path] $edges] levels worst name
check battery_probe_names [expr {abs($worst - 2.5) < 0.01 && $name eq "b_n1" && [dict exists $levels bus_n]}] "worst $worst on $name"

set path [file join $work bat_none.dat]
battery_table $path 2.2e-6 2e6 {bus_n {0.55 0.0}}
expect_error battery_no_column {pce::batteries [pce::read_batteries $path] $edges} "*no b_ column*"

# ---- command line --------------------------------------------------------------

set status [catch {exec tclsh [file join $root measure pce.tcl] -from 0.1e-6 [file join $work dc_load.dat]} output]
check command_line [expr {$status == 0 && [regexp {pce_pct\s+=\s+25(\.0*)?\s} $output]}] "output: $output"
set status [catch {exec tclsh [file join $root measure pce.tcl] [file join $cases garbled.dat]} output]
check command_line_fails [expr {$status != 0}] "exit status 0 on a garbled file"
file copy -force [file join $work bat_ramp.dat] [file join $work bat.dat]
set status [catch {exec tclsh [file join $root measure pce.tcl] -from 0.1e-6 -periods 2 -batteries bat.dat [file join $work ramp_last.dat]} output]
check command_line_batteries [expr {$status == 0 && [regexp {bat_drift_mv_us\s+=\s+3(\.0*)?\s} $output] && [regexp {b_n1_v\s+=} $output]
    && [regexp {settle_mv_us\s+=\s+3(\.0*)?\s} $output]}] "output: $output"

# the rail's drift of 2 mV/us outweighs a battery's 1 mV/us in settle
battery_table [file join $work bat.dat] 2.2e-6 2e6 {b_n1 {0.5 1.0}}
set status [catch {exec tclsh [file join $root measure pce.tcl] -from 0.1e-6 -periods 2 -batteries bat.dat [file join $work ramp_last.dat]} output]
check command_line_settle_rail [expr {$status == 0 && [regexp {settle_mv_us\s+=\s+(\S+)} $output -> settle] && abs($settle - 2.0) < 0.02}] "output: $output"
set status [catch {exec tclsh [file join $root measure pce.tcl] -periods 2 -batteries absent.dat [file join $work ramp_last.dat]} output]
check command_line_no_batteries [expr {$status != 0}] "exit status 0 with the battery table missing"

finish pce

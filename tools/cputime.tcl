# ----------------------------------------------------------------------------
# cputime.tcl  time of each bench run of a signoff run
# ----------------------------------------------------------------------------
# Each run is one single-thread ngspice job in its own folder, so the span from
# its deck (run.sp) to the last write of its log (run.log) is its CPU time,
# within the load of the machine. Usage: tclsh tools/cputime.tcl OUT_FOLDER

set out [lindex $argv 0]
set spec [file join $out spec]
if {$out eq "" || ![file isdirectory $spec]} {
    puts stderr "cputime: no signoff runs under '$out'"
    exit 1
}

set total 0
set count 0
puts [format "%-12s %6s %10s %10s" bench runs "sum (s)" "max (s)"]
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set sum 0
    set longest 0
    set runs 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set deck [file join $run run.sp]
        set log  [file join $run run.log]
        if {![file exists $deck] || ![file exists $log]} {
            continue
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        incr sum $seconds
        set longest [expr {max($longest, $seconds)}]
        incr runs
    }
    if {$runs == 0} {
        continue
    }
    puts [format "%-12s %6d %10d %10d" [file tail $bench] $runs $sum $longest]
    incr total $sum
    incr count $runs
}
if {$count == 0} {
    puts stderr "cputime: no finished runs under $spec"
    exit 1
}
puts [format "%-12s %6d %10d   (%.1f CPU-min)" total $count $total [expr {$total / 60.0}]]

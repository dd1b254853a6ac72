# ----------------------------------------------------------------------------
# cputime.tcl  ngspice user time of each bench run
# ----------------------------------------------------------------------------
# Every deck ends by writing its own ngspice user time to ngspice.cpu in its
# run folder (tools/ngspice_cpu.sh). A run folder without it is reported and
# fails the script. Usage: tclsh tools/cputime.tcl OUT_FOLDER

set out  [lindex $argv 0]
set spec [file join $out spec]
if {$out eq "" || ![file isdirectory $spec]} {
    puts stderr "cputime: no signoff runs under '$out'"
    exit 1
}

proc read_seconds {file} {
    set channel [open $file]
    set text [string trim [read $channel]]
    close $channel
    if {![string is double -strict $text] || $text < 0} {
        error "unreadable CPU time '$text' in $file"
    }
    return $text
}

set total   0.0
set count   0
set missing {}
puts [format "%-12s %6s %12s %12s" bench runs "user (s)" "longest (s)"]
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set sum     0.0
    set longest 0.0
    set runs    0
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        if {![file exists [file join $run run.sp]]} {
            continue
        }
        set record [file join $run ngspice.cpu]
        if {![file exists $record]} {
            lappend missing $run
            continue
        }
        set seconds [read_seconds $record]
        set sum     [expr {$sum + $seconds}]
        set longest [expr {max($longest, $seconds)}]
        incr runs
    }
    if {$runs == 0} {
        continue
    }
    puts [format "%-12s %6d %12.0f %12.0f" [file tail $bench] $runs $sum $longest]
    set total [expr {$total + $sum}]
    incr count $runs
}
foreach run $missing {
    puts "no CPU record: $run"
}
if {$count == 0} {
    puts stderr "cputime: no CPU records under $spec"
    exit 1
}
puts [format "%-12s %6d %12.0f   (%.1f CPU-min)" total $count $total [expr {$total / 60.0}]]
if {[llength $missing] > 0} {
    puts stderr "cputime: [llength $missing] runs have no CPU record"
    exit 1
}

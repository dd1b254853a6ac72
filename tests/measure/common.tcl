# ----------------------------------------------------------------------------
# common.tcl  pass and fail bookkeeping for the measurement tests
# ----------------------------------------------------------------------------

set failures 0

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "PASS  $name"
    } else {
        puts "FAIL  $name: $detail"
        incr failures
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] "wrong error: $message"
    } else {
        check $name 0 "no error"
    }
}

proc finish {suite} {
    global failures
    puts "$suite tests: $failures failed"
    exit [expr {$failures > 0}]
}

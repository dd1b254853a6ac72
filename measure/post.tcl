# ----------------------------------------------------------------------------
# post.tcl  bench post-processing from the run folder
# ----------------------------------------------------------------------------
# Usage: tclsh measure/post.tcl KIND ?options?  (KIND: pce, startup, frame, feed)
# reads KIND.dat, which the deck wrote in $SIGNOFF_DIR.

set kind [lindex $argv 0]
if {$kind ni {pce startup frame feed}} {
    puts stderr "post: unknown kind '$kind'"
    exit 1
}
source [file join [file dirname [info script]] $kind.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "post: SIGNOFF_DIR is not set"
    exit 1
}
set data [file join $env(SIGNOFF_DIR) $kind.dat]
if {[catch {${kind}::main [concat [lrange $argv 1 end] [list $data]]} message]} {
    puts stderr $message
    exit 1
}

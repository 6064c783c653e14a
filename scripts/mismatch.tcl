#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "mismatch: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: mismatch.tcl LOG VALUES"
}
lassign $argv log values

# SIGNOFF VERDICTS
# A row whose samples did not all run has no values, and its reason is only in the log
set verdicts {}
if {![catch {open $log r} channel]} {
    foreach line [split [read $channel] \n] {
        if {[regexp {^row (\S+), ([^:]+):} $line -> row verdict]} {
            dict set verdicts $row $verdict
        }
    }
    close $channel
}

# SAMPLES
if {[catch {open $values r} channel]} {
    fail "$values: cannot open, see $log"
}
gets $channel
set samples {}
while {[gets $channel line] >= 0} {
    lassign [split $line ,] row where value
    if {![regexp {sample (\d+)$} $where -> sample] || ![string is double -strict $value]} {
        fail "$values: cannot read '$line'"
    }
    dict lappend samples $row [list $sample $value]
}
close $channel

# WORST SAMPLES
set status 0
foreach {row figure} {settling_mismatch settling_error_mv offset offset_mv} {
    set found [expr {[dict exists $samples $row] ? [dict get $samples $row] : {}}]
    set verdict [expr {[dict exists $verdicts $row] ? [dict get $verdicts $row] : "no verdict in $log"}]
    if {[llength $found] != 30} {
        puts "$figure: [llength $found] of 30 samples ($verdict)"
        set status 1
        continue
    }
    set worst [lindex [lsort -real -decreasing -index 1 [lmap pair $found {list [lindex $pair 0] [expr {abs([lindex $pair 1])}]}]] 0]
    puts [format "%s worst = %.4f mV at sample %d (%s)" $figure [lindex $worst 1] [lindex $worst 0] $verdict]
}
exit $status

# PASS AND FAIL COUNTS
set passed 0
set failed 0

proc check {label condition {detail {}}} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $label $detail"
    }
}

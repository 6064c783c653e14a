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

# SCRIPT RUNS
# The script under test is $::script, run by this tclsh

proc run {args} {
    lassign [chan pipe] error_reader error_writer
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@ $error_writer] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} reason options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    close $error_writer
    set message [read $error_reader]
    close $error_reader
    return [dict create code $code output $output message $message]
}

# Every line of a good run must be a figure
proc figures {label result} {
    set values {}
    check "$label exit code" {[dict get $result code] == 0} [dict get $result message]
    foreach line [split [string trim [dict get $result output]] \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+(?:e[-+][0-9]+)?)$} $line -> name value]} {
            dict set values $name $value
        } else {
            check "$label figure line" 0 "'$line'"
        }
    }
    return $values
}

proc check_figure {label values name expected tolerance} {
    if {![dict exists $values $name]} {
        check "$label $name" 0 "missing"
        return
    }
    set value [dict get $values $name]
    check "$label $name" {abs($value - $expected) <= $tolerance} "is $value, expected $expected"
}

proc check_refused {label result location} {
    set message [string trim [dict get $result message]]
    check "$label exit code" {[dict get $result code] != 0}
    check "$label output" {[string trim [dict get $result output]] eq ""} [dict get $result output]
    check "$label message" {[string first $location $message] >= 0 && [llength [split $message \n]] == 1} "'$message'"
}


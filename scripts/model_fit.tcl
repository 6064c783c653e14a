#!/usr/bin/env tclsh

source [file join [file dirname [info script]] least_squares.tcl]
source [file join [file dirname [info script]] measure_support.tcl]

# MESSAGES

proc fail {message {status 1}} {
    puts stderr "model_fit: $message"
    exit $status
}

proc usage {} {
    fail "usage: model_fit.tcl static FILE | settle FILE | switch FILE" 2
}

proc print_parameter {name value} {
    puts [format "%s = %.6e" $name $value]
}

# INPUT


# Rows of exactly columns numbers, comments and blank lines skipped, at least least rows
proc read_rows {path columns least} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set rows {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] in {* #}} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != $columns} {
            close $channel
            fail "$path:$line_number: expected $columns numbers, got '$text'"
        }
        foreach word $words {
            if {![is_number $word]} {
                close $channel
                fail "$path:$line_number: '$word' is not a number"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    close $channel
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] rows, at least $least needed"
    }
    return $rows
}

proc solved {path solution} {
    if {[llength $solution] == 0} {
        fail "$path: the fit is singular"
    }
    return $solution
}

# STATIC TRANSFER
# Held output y against sampled input u, as a polynomial to the fifth order
proc fit_static {path} {
    set rows [read_rows $path 2 8]
    set basis {}
    set values {}
    foreach row $rows {
        lassign $row input output
        lappend basis [list 1.0 $input [expr {$input ** 2}] [expr {$input ** 3}] \
            [expr {$input ** 4}] [expr {$input ** 5}]]
        lappend values $output
    }
    set names {OFFSET GAIN NONLINEAR_2 NONLINEAR_3 NONLINEAR_4 NONLINEAR_5}
    foreach name $names value [solved $path [least_squares $basis $values]] {
        print_parameter $name $value
    }
}

# SETTLING
# One hold from the clk fall, measured against its last level. The slew rate is the mean slope
# between 20% and 60% of that level, and the move starts where the slewing line crosses zero.
# The time constant comes from the 90% and 99% crossings, which lie in the exponential part
# as long as the slew ends before 90%.
proc crossing {rows level} {
    set before {}
    foreach row $rows {
        lassign $row time value
        if {$value >= $level} {
            if {$before eq ""} {
                return $time
            }
            lassign $before time_before value_before
            return [expr {$time_before + ($time - $time_before) * ($level - $value_before) / ($value - $value_before)}]
        }
        set before $row
    }
    return {}
}

proc fit_settle {path} {
    set rows [read_rows $path 2 8]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 0] <= [lindex $rows [expr {$k - 1}] 0]} {
            fail "$path: times do not rise at row [expr {$k + 1}]"
        }
    }
    set final [lindex $rows end 1]
    if {$final == 0.0} {
        fail "$path: the output ends at zero"
    }

    # A negative step is mirrored, so both signs cross rising levels
    set sign [expr {$final < 0.0 ? -1.0 : 1.0}]
    set rows [lmap row $rows {list [lindex $row 0] [expr {$sign * [lindex $row 1]}]}]
    set final [expr {abs($final)}]

    set times {}
    foreach fraction {0.2 0.6 0.9 0.99} {
        set time [crossing $rows [expr {$fraction * $final}]]
        if {$time eq ""} {
            fail "$path: the output never reaches [expr {round($fraction * 100)}]% of its last level"
        }
        lappend times $time
    }
    lassign $times time_20 time_60 time_90 time_99
    if {$time_60 <= $time_20 || $time_99 <= $time_90} {
        fail "$path: crossings out of order"
    }

    set slew_rate [expr {0.4 * $final / ($time_60 - $time_20)}]
    print_parameter SETTLE_TAU [expr {($time_99 - $time_90) / log(10.0)}]
    print_parameter SLEW_RATE $slew_rate
    print_parameter HOLD_DELAY [expr {$time_20 - 0.2 * $final / $slew_rate}]
}

# SAMPLING SWITCH
# Tracking error against input and slope, err = slope (tau + tau_1 v + tau_2 v^2)
proc fit_switch {path} {
    set rows [read_rows $path 3 8]
    set basis {}
    set values {}
    foreach row $rows {
        lassign $row level slope error
        lappend basis [list $slope [expr {$slope * $level}] [expr {$slope * $level * $level}]]
        lappend values $error
    }
    set names {TRACK_TAU TRACK_TAU_1 TRACK_TAU_2}
    foreach name $names value [solved $path [least_squares $basis $values]] {
        print_parameter $name $value
    }
}

# MAIN

set mode [lindex $argv 0]
set path [lindex $argv 1]
if {$path eq ""} {
    usage
}
switch -- $mode {
    static {
        if {[llength $argv] != 2} { usage }
        fit_static $path
    }
    settle {
        if {[llength $argv] != 2} { usage }
        fit_settle $path
    }
    switch {
        if {[llength $argv] != 2} { usage }
        fit_switch $path
    }
    default {
        usage
    }
}

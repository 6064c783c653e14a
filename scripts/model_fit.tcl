#!/usr/bin/env tclsh

source [file join [file dirname [info script]] least_squares.tcl]
source [file join [file dirname [info script]] measure_support.tcl]

# MESSAGES

proc fail {message {status 1}} {
    puts stderr "model_fit: $message"
    exit $status
}

proc usage {} {
    fail "usage: model_fit.tcl held FILE | settle FILE" 2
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

# HELD VALUE
# The held value against its own level u, the previous levels, the input's level at the start
# of the track phase, and its slope s at the sampling instant. The steps are taken from the
# previous level, to the sampled level (d) and to the track-start level (g).
set held_terms {
    OFFSET          {1.0}
    GAIN            {$u}
    NONLINEAR_2     {$u ** 2}
    NONLINEAR_3     {$u ** 3}
    NONLINEAR_4     {$u ** 4}
    NONLINEAR_5     {$u ** 5}
    PREVIOUS_1      {$previous}
    PREVIOUS_2      {$earlier}
    STEP_3          {$d ** 3}
    SLOPE_1         {$s}
    SLOPE_LEVEL_2   {$s * $u ** 2}
    SLOPE_3         {$s ** 3}
    START_SLOPE     {$start * $g * $s}
}

# At slow_cold these terms leave 3 to 5 uV rms of the fit deck's held values, about 3 uV of
# it the deck's own numerical error at its 0.25 ns step, so a fit that leaves more than
# 10 uV lacks a mechanism. A term whose singular value lies below 1e-3 of the largest (the
# columns scaled to unit length) takes more than a thousand times the noise of the held
# values into its coefficient.
set residual_limit 10.0e-6
set condition_limit 1.0e-3

proc fit_held {path} {
    global held_terms residual_limit condition_limit
    set names [dict keys $held_terms]
    set rows [read_rows $path 6 [expr {2 * [llength $names]}]]
    set basis {}
    set values {}
    foreach row $rows {
        lassign $row u previous earlier start s held
        set d [expr {$u - $previous}]
        set g [expr {$start - $previous}]
        lappend basis [lmap {name term} $held_terms {expr $term}]
        lappend values $held
    }

    set solution [least_squares_svd $basis $values]
    if {[dict get $solution ratio] < $condition_limit} {
        set weak {}
        foreach name $names weight [dict get $solution weakest] {
            if {$weight >= 0.3} {
                lappend weak $name
            }
        }
        fail [format "%s: the fit is singular, %s undetermined (singular value ratio %.1e)" \
            $path [join $weak {, }] [dict get $solution ratio]]
    }
    set coefficients [dict get $solution coefficients]

    set sum 0.0
    foreach terms $basis value $values {
        set model 0.0
        foreach term $terms coefficient $coefficients {
            set model [expr {$model + $term * $coefficient}]
        }
        set sum [expr {$sum + ($value - $model) ** 2}]
    }
    set residual [expr {sqrt($sum / [llength $values])}]
    if {$residual > $residual_limit} {
        fail [format "%s: the fit leaves %.2f uV rms, more than %.2f uV" \
            $path [expr {$residual * 1e6}] [expr {$residual_limit * 1e6}]]
    }

    foreach name $names coefficient $coefficients {
        print_parameter $name $coefficient
    }
    print_parameter RESIDUAL_RMS $residual
    print_parameter SINGULAR_RATIO [dict get $solution ratio]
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

set sample_delay 0.2e-9                 ;# SAMPLE_DELAY of the model

proc fit_settle {path} {
    global sample_delay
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

    # The model starts the move after it has sampled, so it cannot begin earlier
    set slew_rate [expr {0.4 * $final / ($time_60 - $time_20)}]
    set hold_delay [expr {$time_20 - 0.2 * $final / $slew_rate}]
    if {$hold_delay < $sample_delay} {
        fail [format "%s: the move starts %.3f ns after the clk fall, before the sampling edge at %.3f ns" \
            $path [expr {$hold_delay * 1e9}] [expr {$sample_delay * 1e9}]]
    }
    print_parameter SETTLE_TAU [expr {($time_99 - $time_90) / log(10.0)}]
    print_parameter SLEW_RATE $slew_rate
    print_parameter HOLD_DELAY $hold_delay
}

# MAIN

set mode [lindex $argv 0]
set path [lindex $argv 1]
if {$path eq ""} {
    usage
}
switch -- $mode {
    held {
        if {[llength $argv] != 2} { usage }
        fit_held $path
    }
    settle {
        if {[llength $argv] != 2} { usage }
        fit_settle $path
    }
    default {
        usage
    }
}

#!/usr/bin/env tclsh
# Writes the model fit's test cases into this folder: tclsh tests/cases/model_fit/make_cases.tcl

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

proc write_case {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel "# Written by tests/cases/model_fit/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# STATIC TRANSFER
proc static_case {offset gain second third fifth} {
    set lines {}
    for {set k 0} {$k <= 20} {incr k} {
        set input [expr {-0.5 + 0.05 * $k}]
        set output [expr {$offset + $gain * $input + $second * $input ** 2 + $third * $input ** 3
                          + $fifth * $input ** 5}]
        lappend lines [format "%.9f %.12e" $input $output]
    }
    return $lines
}

write_case static_cubic.txt [static_case 2.0e-3 0.9990 0.0 -8.0e-4 0.0]
write_case static_even.txt [static_case -1.0e-3 1.0005 -1.2e-3 3.0e-4 5.0e-4]

# SETTLING
# Slew from the start of the move, then an exponential with a continuous slope
proc settle_case {delay slew tau target} {
    set knee [expr {$slew * $tau}]
    set magnitude [expr {abs($target)}]
    set sign [expr {$target < 0.0 ? -1.0 : 1.0}]
    set slew_time [expr {($magnitude - $knee) / $slew}]
    set lines {}
    for {set k 0} {$k <= 1200} {incr k} {
        set time [expr {20.0e-12 * $k}]
        set elapsed [expr {$time - $delay}]
        if {$elapsed <= 0.0} {
            set level 0.0
        } elseif {$elapsed <= $slew_time} {
            set level [expr {$sign * $slew * $elapsed}]
        } else {
            set level [expr {$target - $sign * $knee * exp(-($elapsed - $slew_time) / $tau)}]
        }
        lappend lines [format "%.6e %.12e" $time $level]
    }
    return $lines
}

write_case settle_positive.txt [settle_case 0.4e-9 0.3e9 0.4e-9 0.5]
write_case settle_negative.txt [settle_case 0.6e-9 0.4e9 0.3e-9 -0.45]

# An output that never moves, and one whose times run backwards
write_case settle_flat.txt [lrepeat 20 "1.0e-9 0.0"]
set lines {}
for {set k 0} {$k <= 20} {incr k} {
    lappend lines [format "%.6e %.6e" [expr {(10 - abs($k - 10)) * 1.0e-9}] [expr {0.025 * $k}]]
}
write_case settle_backwards.txt $lines

# SAMPLING SWITCH
proc switch_case {tau tau_1 tau_2} {
    set frequency 9.6875e6
    set lines {}
    for {set k 0} {$k < 400} {incr k} {
        set time [expr {0.5e-9 * $k}]
        set level [expr {0.4456 * sin(2.0 * $::pi * $frequency * $time)}]
        set slope [expr {0.4456 * 2.0 * $::pi * $frequency * cos(2.0 * $::pi * $frequency * $time)}]
        set error [expr {$slope * ($tau + $tau_1 * $level + $tau_2 * $level * $level)}]
        lappend lines [format "%.9e %.9e %.9e" $level $slope $error]
    }
    return $lines
}

write_case switch_known.txt [switch_case 170.0e-12 4.0e-12 -9.0e-12]

# BAD INPUTS
write_case garbled.txt {"0.1 0.2" "0.2 abc" "0.3 0.4"}
write_case short.txt {"0.1 0.1" "0.2 0.2" "0.3 0.3"}
write_case three_columns.txt [lrepeat 10 "0.1 0.2 0.3"]

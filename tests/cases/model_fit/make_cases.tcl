#!/usr/bin/env tclsh
# Writes the model fit's test cases into this folder: tclsh tests/cases/model_fit/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

proc write_case {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel "# Written by tests/cases/model_fit/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# HELD VALUE
# Levels, slopes and track-start levels drawn as the model bench draws them, with 50 nV of
# noise on the held value. Each row is level, previous level, the one before, track-start
# level, slope and held value.
set full_slope 27.1e6
set state 4099

proc uniform {} {
    set ::state [expr {(16807 * $::state) % 2147483647}]
    return [expr {double($::state) / 2147483647.0}]
}

proc held_case {coefficients {levels {}} {slopes {-1.0 -0.5 0.0 0.5 1.0}} {extra 0.0}} {
    set ::state 4099
    set history {0.0 0.0}
    set lines {}
    for {set k 0} {$k < 96} {incr k} {
        set slope [expr {[lindex $slopes [expr {int([llength $slopes] * [uniform])}]] * $::full_slope}]
        set low [expr {-0.5 + max($slope * 10.0e-9, -$slope * 3.0e-9)}]
        set high [expr {0.5 - max($slope * 3.0e-9, -$slope * 10.0e-9)}]
        set u [expr {$low + ($high - $low) * [uniform]}]
        if {[llength $levels] > 0} {
            set u [lindex $levels [expr {int([llength $levels] * [uniform])}]]
        }
        set ramp_start [expr {$u - $slope * 10.0e-9}]
        set low [expr {max(-0.5, $ramp_start - 0.35)}]
        set high [expr {min(0.5, $ramp_start + 0.35)}]
        set start [expr {$low + ($high - $low) * [uniform]}]
        lassign $history previous earlier
        set terms [list 1.0 $u [expr {$u ** 2}] [expr {$u ** 3}] [expr {$u ** 4}] [expr {$u ** 5}] \
            $previous $earlier [expr {($u - $previous) ** 3}] \
            $slope [expr {$slope * $u ** 2}] [expr {$slope ** 3}] [expr {$slope * $start * ($start - $previous)}]]
        set held [expr {(2.0 * [uniform] - 1.0) * 50.0e-9 * sqrt(3.0)}]
        foreach term $terms coefficient $coefficients {
            set held [expr {$held + $term * $coefficient}]
        }
        set held [expr {$held + $extra * $u * $previous ** 2}]
        lappend lines [format "%.9e %.9e %.9e %.9e %.9e %.12e" $u $previous $earlier $start $slope $held]
        set history [list $u $previous]
    }
    return $lines
}

# OFFSET GAIN NONLINEAR_2..5 PREVIOUS_1 PREVIOUS_2 STEP_3 SLOPE_1 SLOPE_LEVEL_2 SLOPE_3 START_SLOPE
set positive {1.5e-3 0.9985 2.0e-4 6.0e-4 3.0e-4 8.0e-4 1.2e-2 3.0e-4 1.5e-4 1.8e-10 4.0e-11 5.0e-28 4.0e-12}
set negative [lreplace [lmap value $positive {expr {-$value}}] 1 1 1.0012]

write_case held_positive.txt [held_case $positive]
write_case held_negative.txt [held_case $negative]

# No slope, a slope of one size, five levels, and a product term the fit does not carry
write_case held_no_slope.txt [held_case $positive {} {0.0}]
write_case held_one_slope.txt [held_case $positive {} {-1.0 1.0}]
write_case held_five_levels.txt [held_case $positive {-0.4 -0.2 0.0 0.2 0.4}]
write_case held_unmodelled.txt [held_case $positive {} {-1.0 -0.5 0.0 0.5 1.0} {5.0e-3}]

# Parameters of the Icarus model for the third harmonic: a static cubic and a step cube
# that add, and the same pair with the step's sign turned
proc harmonic_case {name third step} {
    file mkdir [file join $::folder $name]
    set channel [open [file join $::folder $name model_parameters.svh] w]
    puts $channel "// Written by tests/cases/model_fit/make_cases.tcl"
    foreach {parameter value} [list OFFSET 0.0 GAIN 1.0 NONLINEAR_2 0.0 NONLINEAR_3 $third \
            NONLINEAR_4 0.0 NONLINEAR_5 0.0 PREVIOUS_1 0.0 PREVIOUS_2 0.0 STEP_3 $step \
            SLOPE_1 0.0 SLOPE_LEVEL_2 0.0 SLOPE_3 0.0 START_SLOPE 0.0 HOLD_DELAY 0.3e-9 SETTLE_TAU 0.5e-9 \
            SLEW_RATE 0.5e9 NOISE_RMS 0.0] {
        puts $channel "localparam real $parameter = $value;"
    }
    close $channel
}

harmonic_case harmonic_adding 1.0e-3 6.0e-5
harmonic_case harmonic_opposed 1.0e-3 -6.0e-5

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
write_case settle_early.txt [settle_case 0.1e-9 0.3e9 0.4e-9 0.5]

# An output that never moves, and one whose times run backwards
write_case settle_flat.txt [lrepeat 20 "1.0e-9 0.0"]
set lines {}
for {set k 0} {$k <= 20} {incr k} {
    lappend lines [format "%.6e %.6e" [expr {(10 - abs($k - 10)) * 1.0e-9}] [expr {0.025 * $k}]]
}
write_case settle_backwards.txt $lines

# BAD INPUTS
write_case garbled.txt {"0.1 0.2" "0.2 abc" "0.3 0.4"}
write_case held_garbled.txt [lreplace [held_case $positive] 40 40 "0.1 0.2 0.3 0.1 nan 0.1"]
write_case held_short.txt [lrange [held_case $positive] 0 19]
write_case held_five_columns.txt [lmap line [held_case $positive] {lrange $line 0 4}]

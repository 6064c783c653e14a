set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases model_fit]
source [file join $root tests harness.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Relative tolerance, so a factor of 2 or a wrong sign fails
proc check_near {label values name expected fraction} {
    check_figure $label $values $name $expected [expr {abs($expected) * $fraction}]
}

# STATIC TRANSFER
set values [figures static_cubic [run static [case static_cubic.txt]]]
check_near static_cubic $values OFFSET 2.0e-3 0.01
check_near static_cubic $values GAIN 0.9990 1.0e-6
check_near static_cubic $values NONLINEAR_3 -8.0e-4 0.02
check_figure static_cubic $values NONLINEAR_2 0.0 1.0e-6
check_figure static_cubic $values NONLINEAR_5 0.0 1.0e-6

set values [figures static_even [run static [case static_even.txt]]]
check_near static_even $values OFFSET -1.0e-3 0.01
check_near static_even $values GAIN 1.0005 1.0e-6
check_near static_even $values NONLINEAR_2 -1.2e-3 0.02
check_near static_even $values NONLINEAR_3 3.0e-4 0.02
check_figure static_even $values NONLINEAR_4 0.0 1.0e-6
check_near static_even $values NONLINEAR_5 5.0e-4 0.02

# SETTLING
set values [figures settle_positive [run settle [case settle_positive.txt]]]
check_near settle_positive $values SETTLE_TAU 0.4e-9 0.03
check_near settle_positive $values SLEW_RATE 0.3e9 0.03
check_figure settle_positive $values HOLD_DELAY 0.4e-9 0.05e-9

set values [figures settle_negative [run settle [case settle_negative.txt]]]
check_near settle_negative $values SETTLE_TAU 0.3e-9 0.03
check_near settle_negative $values SLEW_RATE 0.4e9 0.03
check_figure settle_negative $values HOLD_DELAY 0.6e-9 0.05e-9

# SAMPLING SWITCH
set values [figures switch_known [run switch [case switch_known.txt]]]
check_near switch_known $values TRACK_TAU 170.0e-12 0.02
check_near switch_known $values TRACK_TAU_1 4.0e-12 0.05
check_near switch_known $values TRACK_TAU_2 -9.0e-12 0.05

# BAD INPUTS
check_refused "static missing" [run static [case no_such_file.txt]] no_such_file.txt
check_refused "static garbled" [run static [case garbled.txt]] abc
check_refused "static short" [run static [case short.txt]] "at least 8"
check_refused "static columns" [run static [case three_columns.txt]] "expected 2 numbers"
check_refused "settle garbled" [run settle [case garbled.txt]] abc
check_refused "settle flat" [run settle [case settle_flat.txt]] "times do not rise"
check_refused "settle backwards" [run settle [case settle_backwards.txt]] "times do not rise"
check_refused "settle extra argument" [run settle [case settle_positive.txt] -from 0] usage
check_refused "switch columns" [run switch [case static_cubic.txt]] "expected 3 numbers"
check_refused "switch missing" [run switch [case no_such_file.txt]] no_such_file.txt
check_refused "no mode" [run fit [case static_cubic.txt]] usage

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

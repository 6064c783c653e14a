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

# HELD VALUE
# The coefficients of tests/cases/model_fit/make_cases.tcl, in both signs
set names {OFFSET GAIN NONLINEAR_2 NONLINEAR_3 NONLINEAR_4 NONLINEAR_5 PREVIOUS_1 PREVIOUS_2
           STEP_3 SLOPE_1 SLOPE_LEVEL_2 SLOPE_3 START_SLOPE}
set positive {1.5e-3 0.9985 2.0e-4 6.0e-4 3.0e-4 8.0e-4 1.2e-2 3.0e-4 1.5e-4 1.8e-10 4.0e-11 5.0e-28 4.0e-12}
set negative [lreplace [lmap value $positive {expr {-$value}}] 1 1 1.0012]

foreach label {held_positive held_negative} coefficients [list $positive $negative] {
    set values [figures $label [run held [case $label.txt]]]
    foreach name $names coefficient $coefficients {
        check_near $label $values $name $coefficient 0.02
    }
    check_figure $label $values RESIDUAL_RMS 50.0e-9 20.0e-9
}

# Undetermined terms, first among the late columns and then among the early ones
check_refused "held no slope" [run held [case held_no_slope.txt]] "singular, SLOPE_1, SLOPE_LEVEL_2, SLOPE_3, START_SLOPE undetermined"
check_refused "held one slope" [run held [case held_one_slope.txt]] "singular, SLOPE_1, SLOPE_3 undetermined"
check_refused "held five levels" [run held [case held_five_levels.txt]] "singular, NONLINEAR_3, NONLINEAR_5 undetermined"
check_refused "held unmodelled" [run held [case held_unmodelled.txt]] "more than 10.00 uV"

# SETTLING
set values [figures settle_positive [run settle [case settle_positive.txt]]]
check_near settle_positive $values SETTLE_TAU 0.4e-9 0.03
check_near settle_positive $values SLEW_RATE 0.3e9 0.03
check_figure settle_positive $values HOLD_DELAY 0.4e-9 0.05e-9

set values [figures settle_negative [run settle [case settle_negative.txt]]]
check_near settle_negative $values SETTLE_TAU 0.3e-9 0.03
check_near settle_negative $values SLEW_RATE 0.4e9 0.03
check_figure settle_negative $values HOLD_DELAY 0.6e-9 0.05e-9

check_refused "settle early" [run settle [case settle_early.txt]] "before the sampling edge at 0.200 ns"

# BAD INPUTS
check_refused "held missing" [run held [case no_such_file.txt]] no_such_file.txt
check_refused "held garbled" [run held [case held_garbled.txt]] "'nan' is not a number"
check_refused "held short" [run held [case held_short.txt]] "at least 26"
check_refused "held columns" [run held [case held_five_columns.txt]] "expected 6 numbers"
check_refused "held settle record" [run held [case settle_positive.txt]] "expected 6 numbers"
check_refused "settle garbled" [run settle [case garbled.txt]] abc
check_refused "settle missing" [run settle [case no_such_file.txt]] no_such_file.txt
check_refused "settle flat" [run settle [case settle_flat.txt]] "times do not rise"
check_refused "settle backwards" [run settle [case settle_backwards.txt]] "times do not rise"
check_refused "settle extra argument" [run settle [case settle_positive.txt] -from 0] usage
check_refused "no mode" [run fit [case held_positive.txt]] usage

# THIRD HARMONIC OF THE MODEL
# The model bench's 64-point record in Icarus. With u = A sin x and a step d = u - u_prior
# = D sin(x + phi), phi = pi/2 - theta/2, the fundamental and the third harmonic are
#   F = A + 3/4 (c3 A^3 + s3 D^3 e^(j phi)),  H = 1/4 (c3 A^3 + s3 D^3 e^(j 3 phi))
proc expected_sfdr {third step} {
    set pi [expr {acos(-1.0)}]
    set amplitude 0.4456
    set theta [expr {2.0 * $pi * 31.0 / 64.0}]
    set swing [expr {2.0 * $amplitude * sin($theta / 2.0)}]
    set phase [expr {$pi / 2.0 - $theta / 2.0}]
    set static [expr {$third * $amplitude ** 3}]
    set moving [expr {$step * $swing ** 3}]
    set fundamental [expr {hypot($amplitude + 0.75 * ($static + $moving * cos($phase)),
                                 0.75 * $moving * sin($phase))}]
    set harmonic [expr {0.25 * hypot($static + $moving * cos(3.0 * $phase), $moving * sin(3.0 * $phase))}]
    return [expr {20.0 * log10($fundamental / $harmonic)}]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc model_sfdr {name} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy [file join $::cases $name model_parameters.svh] $folder
    set sources [list [file join $root model jh_sha_model.sv] [file join $root benches model jh_sha_model_tb.sv]]
    if {[catch {
        exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] {*}$sources 2>@1
        exec sh -c "cd '$folder' && vvp -n model.vvp" 2>@1
    } message]} {
        check "$name model run" 0 $message
        return {}
    }
    set ::script [file join $root scripts spectrum.tcl]
    set result [run sfdr [file join $folder model_record.txt] -bin 31]
    set ::script [file join $root scripts model_fit.tcl]
    return [figures $name $result]
}

foreach {name third step} {harmonic_adding 1.0e-3 6.0e-5 harmonic_opposed 1.0e-3 -6.0e-5} {
    set values [model_sfdr $name]
    check_figure $name $values sfdr_db [expected_sfdr $third $step] 0.1
    check_figure $name $values spur_bin 29 0
}

# SFDR BENCH ON BAD SIMULATION OUTPUT
# A stand-in ngspice on PATH crashes, garbles the record or drops its common mode, which voids
# the bench; or it prints no noise figure, or leaves the fit deck's held values missing or
# garbled, which leaves out only the model's figures, after the record's, with the reason
set bench_folder [file join $scratch bench]
file mkdir $bench_folder
foreach name {header.spice cells.spice} {
    close [open [file join $bench_folder $name] w]
}
set saved_path $env(PATH)
array set env [list SIGNOFF_DIR $bench_folder SIGNOFF_CORNER typ \
    SIGNOFF_HEADER [file join $bench_folder header.spice] SIGNOFF_NETLIST [file join $bench_folder cells.spice] \
    PATH "[file join $cases fake_ngspice]:$env(PATH)" \
    FAKE_RECORD [file join $root tests cases spectrum tone_spur70.txt]]
set script [file join $root scripts sfdr_bench.tcl]
foreach {mode location} {
    crash           "simulation failed: record"
    record_garbled  "held.txt:1: 'abc' is not a number"
    no_common       "record.log: no cm_drift_mv"
} {
    set env(FAKE_NGSPICE) $mode
    file delete [file join $bench_folder held_fit.txt] [file join $bench_folder held.txt]
    check_refused "bench $mode" [run] $location
}
foreach {mode location} {
    no_noise    "model figures left out: noise.log: no noise_uv_rms"
    missing     "model figures left out: held_fit.txt: cannot open"
    garbled     "model figures left out: held_fit.txt: 'abc' is not a number"
} {
    set env(FAKE_NGSPICE) $mode
    file delete [file join $bench_folder held_fit.txt] [file join $bench_folder held.txt]
    set result [run]
    set values [figures "bench $mode" $result]
    check_figure "bench $mode" $values sfdr_db 70.0 0.1
    check_figure "bench $mode" $values spur_bin 29 0
    check_figure "bench $mode" $values cm_drift_mv 0.25 0
    check "bench $mode model figures" {![dict exists $values model_error_db] && ![dict exists $values model_sndr_db]}
    set message [string trim [dict get $result message]]
    check "bench $mode message" {[string first $location $message] >= 0 && [llength [split $message \n]] == 1} "'$message'"
}
set env(PATH) $saved_path

file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

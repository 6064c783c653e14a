set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases spectrum]
source [file join $root tests harness.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc check_usage {label result option} {
    check_refused $label $result $option
    check "$label usage exit code" {[dict get $result code] == 2} [dict get $result code]
}

proc power_sum_db {args} {
    set total 0.0
    foreach level $args {
        set total [expr {$total + 10.0 ** ($level / 10.0)}]
    }
    return [expr {10.0 * log10($total)}]
}

# SFDR

set values [figures tone_spur70 [run sfdr [case tone_spur70.txt]]]
check_figure tone_spur70 $values sfdr_db 70.0 0.1
check_figure tone_spur70 $values fundamental_bin 31 0
check_figure tone_spur70 $values spur_bin 29 0
check_figure tone_spur70 $values sndr_db 70.0 0.1

set values [figures "tone_spur70 -bin 29" [run sfdr [case tone_spur70.txt] -bin 29]]
check_figure "tone_spur70 -bin 29" $values sfdr_db -70.0 0.1
check_figure "tone_spur70 -bin 29" $values fundamental_bin 29 0
check_figure "tone_spur70 -bin 29" $values spur_bin 31 0

set values [figures spurs_low_larger [run sfdr [case spurs_low_larger.txt]]]
check_figure spurs_low_larger $values sfdr_db 75.0 0.1
check_figure spurs_low_larger $values spur_bin 5 0

set values [figures spurs_high_larger [run sfdr [case spurs_high_larger.txt] -points 64 -bin 31]]
check_figure spurs_high_larger $values sfdr_db 75.0 0.1
check_figure spurs_high_larger $values spur_bin 29 0
check_figure spurs_high_larger $values sndr_db [expr {-[power_sum_db -75 -80]}] 0.01

# SNDR

# The Nyquist term counts twice, so it outweighs the spur at bin 29
set values [figures sndr_64 [run sfdr [case sndr_64.txt]]]
check_figure sndr_64 $values sfdr_db [expr {68.0 - 10.0 * log10(2.0)}] 0.01
check_figure sndr_64 $values spur_bin 32 0
check_figure sndr_64 $values sndr_db [expr {-[power_sum_db -66 -70 -68 -68]}] 0.01

set values [figures sndr_4096 [run sfdr [case sndr_4096.txt] -points 4096]]
check_figure sndr_4096 $values fundamental_bin 1021 0
check_figure sndr_4096 $values spur_bin 2042 0
check_figure sndr_4096 $values sfdr_db 70.0 0.01
check_figure sndr_4096 $values sndr_db [expr {-[power_sum_db -70 -72 -70]}] 0.01

# BIN LEVELS

# Level and role of every bin, each line checked for its form
proc bin_levels {label result} {
    set levels {}
    check "$label exit code" {[dict get $result code] == 0} [dict get $result message]
    foreach line [split [string trim [dict get $result output]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^([0-9]+) (-?[0-9]+\.[0-9]+) (fundamental|spur|-)$} $line -> bin level role]} {
            dict set levels $bin [list $level $role]
        } else {
            check "$label bin line" 0 "'$line'"
        }
    }
    return $levels
}

proc check_bin {label levels bin expected_level expected_role tolerance} {
    if {![dict exists $levels $bin]} {
        check "$label bin $bin" 0 "missing"
        return
    }
    lassign [dict get $levels $bin] level role
    check "$label bin $bin level" {abs($level - $expected_level) <= $tolerance} "is $level, expected $expected_level"
    check "$label bin $bin role" {$role eq $expected_role} "is '$role', expected '$expected_role'"
}

proc check_floor {label levels skipped} {
    set raised {}
    dict for {bin entry} $levels {
        if {$bin ni $skipped && [lindex $entry 0] > -200.0} {
            lappend raised $bin
        }
    }
    check "$label other bins" {[llength $raised] == 0} $raised
}

set levels [bin_levels bins_tone [run bins [case bins_tone.txt]]]
set every_bin {}
for {set bin 1} {$bin <= 32} {incr bin} {
    lappend every_bin $bin
}
check "bins_tone bins" {[dict keys $levels] eq $every_bin} [dict keys $levels]
check_bin bins_tone $levels 13 [expr {20.0 * log10(0.25 / 0.5)}] fundamental 0.01
check_bin bins_tone $levels 26 [expr {20.0 * log10(0.0025 / 0.5)}] spur 0.01
check_floor bins_tone $levels {13 26}

# The same judgement as sfdr, also with the fundamental forced
set levels [bin_levels "tone_spur70 bins" [run bins [case tone_spur70.txt]]]
check_bin "tone_spur70 bins" $levels 31 [expr {20.0 * log10(0.445 / 0.5)}] fundamental 0.01
check_bin "tone_spur70 bins" $levels 29 [expr {20.0 * log10(0.445 / 0.5) - 70.0}] spur 0.01

set levels [bin_levels "tone_spur70 bins -bin 29" [run bins [case tone_spur70.txt] -bin 29]]
check_bin "tone_spur70 bins -bin 29" $levels 29 [expr {20.0 * log10(0.445 / 0.5) - 70.0}] fundamental 0.01
check_bin "tone_spur70 bins -bin 29" $levels 31 [expr {20.0 * log10(0.445 / 0.5)}] spur 0.01

# A Nyquist term reads 3.01 dB above a sinusoid of the same amplitude in any other bin
set levels [bin_levels "sndr_64 bins" [run bins [case sndr_64.txt]]]
check_bin "sndr_64 bins" $levels 32 [expr {20.0 * log10(0.445 / 0.5) - 68.0 + 10.0 * log10(2.0)}] spur 0.01

check_refused "bins missing file" [run bins [case absent.txt]] absent.txt
check_refused "bins garbled" [run bins [case garbled.txt]] garbled.txt:11:
check_refused "bins short count" [run bins [case short_count.txt]] short_count.txt:64:
check_usage "bins without a file" [run bins] usage

# TONE LEVEL

set values [figures small_tone [run tone -bin 31 -reference 0.5 -name level_dbc [case small_tone.txt]]]
check_figure small_tone $values small_tone_dbc -60.0 0.001
check_figure small_tone $values level_dbc -60.0 0.001

set values [figures "small_tone above reference" [run tone -bin 31 -reference 0.00025 -name level_dbc [case small_tone.txt]]]
check_figure "small_tone above reference" $values level_dbc [expr {20.0 * log10(2.0)}] 0.001

set values [figures no_tone [run tone -bin 31 -reference 0.5 -name level_dbc [case no_tone.txt]]]
check "no_tone level" {[dict exists $values level_dbc] && [dict get $values level_dbc] < -200.0} $values

set states {ft_plus ft_short ft_minus no_tone}
foreach order [list $states [lreverse $states]] {
    set files {}
    foreach state $order {
        lappend files [case $state.txt]
    }
    set values [figures "feedthrough $order" [run tone -bin 31 -reference 0.5 -name feedthrough_dbc {*}$files]]
    check_figure "feedthrough $order" $values ft_plus_dbc -62.0 0.001
    check_figure "feedthrough $order" $values ft_short_dbc -66.0 0.001
    check_figure "feedthrough $order" $values ft_minus_dbc -70.0 0.001
    check_figure "feedthrough $order" $values feedthrough_dbc -62.0 0.001
}

# TONE FIT

set fit {fit -cycles 31 -period 64}

set values [figures fit_tone [run {*}$fit -reference 0.5 -name level_dbc [case fit_tone.txt]]]
check_figure fit_tone $values fit_tone_dbc -60.0 0.01
check_figure fit_tone $values level_dbc -60.0 0.01

set values [figures "fit_tone above reference" [run {*}$fit -reference 0.00025 -name level_dbc [case fit_tone.txt]]]
check_figure "fit_tone above reference" $values level_dbc [expr {20.0 * log10(2.0)}] 0.01

set values [figures "fit_tone doubled" [run {*}$fit -reference 0.5 -name level_dbc \
    [case fit_tone.txt] [case fit_tone_double.txt]]]
check "fit_tone doubled step" {[dict exists $values fit_tone_dbc] && [dict exists $values fit_tone_double_dbc]
    && abs([dict get $values fit_tone_double_dbc] - [dict get $values fit_tone_dbc] - 20.0 * log10(2.0)) <= 0.01} $values
check_figure "fit_tone doubled" $values level_dbc [expr {-60.0 + 20.0 * log10(2.0)}] 0.01

set values [figures fit_no_tone [run {*}$fit -reference 0.5 -name level_dbc [case fit_no_tone.txt]]]
check "fit_no_tone level" {[dict exists $values level_dbc] && [dict get $values level_dbc] < -200.0} $values

# On a coherent record the fit must agree with the tone mode
set values [figures "small_tone fit" [run {*}$fit -reference 0.5 -name level_dbc [case small_tone.txt]]]
check_figure "small_tone fit" $values level_dbc -60.0 0.001

set states {hold_short hold_pos hold_neg}
foreach order [list $states [lreverse $states]] {
    set files {}
    foreach state $order {
        lappend files [case $state.txt]
    }
    set values [figures "fit $order" [run {*}$fit -reference 0.5 -name feedthrough_dbc {*}$files]]
    check_figure "fit $order" $values hold_short_dbc -66.0 0.01
    check_figure "fit $order" $values hold_pos_dbc -61.0 0.01
    check_figure "fit $order" $values hold_neg_dbc -64.0 0.01
    check_figure "fit $order" $values feedthrough_dbc -61.0 0.01
}

# REFUSED INPUT

check_refused "missing file" [run sfdr [case absent.txt]] absent.txt
check_refused garbled [run sfdr [case garbled.txt]] garbled.txt:11:
check_refused "short count" [run sfdr [case short_count.txt]] short_count.txt:64:
check_refused "long count" [run sfdr [case long_count.txt]] long_count.txt:66:
check_refused "wrong -points" [run sfdr [case tone_spur70.txt] -points 128] tone_spur70.txt:65:
check_refused "tone with one garbled file" \
    [run tone -bin 31 -reference 0.5 -name feedthrough_dbc [case ft_plus.txt] [case garbled.txt]] garbled.txt:11:

check_refused "fit seven samples" [run {*}$fit -reference 0.5 -name level_dbc [case seven_samples.txt]] seven_samples.txt:8:
check_refused "fit with one garbled file" \
    [run {*}$fit -reference 0.5 -name feedthrough_dbc [case hold_pos.txt] [case garbled.txt]] garbled.txt:11:
check_refused "fit missing file" [run {*}$fit -reference 0.5 -name level_dbc [case hold_pos.txt] [case absent.txt]] absent.txt
check_refused "fit singular" \
    [run fit -cycles 1 -period 1000000000 -reference 0.5 -name level_dbc [case fit_tone.txt]] fit_tone.txt
check_usage "fit at Nyquist" [run fit -cycles 32 -period 64 -reference 0.5 -name level_dbc [case fit_tone.txt]] -cycles
check_usage "fit zero cycles" [run fit -cycles 0 -period 64 -reference 0.5 -name level_dbc [case fit_tone.txt]] -cycles

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

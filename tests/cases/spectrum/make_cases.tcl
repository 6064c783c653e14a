set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set full_tone 0.445
set reference 0.5

# SIGNALS

# Each component is a bin, a peak amplitude and a phase in radians. A count below points gives the
# first samples of the record, as one short test state does.
proc record {points offset components {count {}}} {
    if {$count eq ""} {
        set count $points
    }
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {bin amplitude phase} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $bin * $n / $points + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc below {amplitude level} {
    return [expr {$amplitude * 10.0 ** ($level / 20.0)}]
}

# WRITERS

# Styles follow ngspice wrdata (time value), an index column, or a bare column
proc write_case {name style samples {notes {}}} {
    set channel [open [file join $::folder $name] w]
    puts $channel "# Written by tests/cases/spectrum/make_cases.tcl"
    foreach note $notes {
        puts $channel $note
    }
    set n 0
    foreach sample $samples {
        switch -- $style {
            time {
                puts $channel [format " %.8e % .12e" [expr {$n * 50e-9}] $sample]
            }
            index {
                puts $channel [format "%d %.12e" $n $sample]
            }
            column {
                puts $channel [format "%.12e" $sample]
            }
        }
        incr n
    }
    close $channel
}

# SFDR CASES

write_case tone_spur70.txt time [record 64 0.003 [list \
    31 $full_tone 0.4 \
    29 [below $full_tone -70] 1.3]]

write_case spurs_low_larger.txt index [record 64 -0.002 [list \
    31 $full_tone 0.4 \
    5 [below $full_tone -75] 0.2 \
    29 [below $full_tone -80] 2.0]]

write_case spurs_high_larger.txt index [record 64 -0.002 [list \
    31 $full_tone 0.4 \
    5 [below $full_tone -80] 0.2 \
    29 [below $full_tone -75] 2.0]]

# SNDR CASES

# The Nyquist term at -68 dBc in amplitude holds twice the power of a sinusoid of the same amplitude
# elsewhere, so it is the worst spur at -64.99 dBc
write_case sndr_64.txt time [record 64 0.01 [list \
    31 $full_tone 0.4 \
    29 [below $full_tone -66] 1.0 \
    3 [below $full_tone -70] 2.2 \
    32 [below $full_tone -68] [expr {$pi / 2.0}]]]

# Harmonics of bin 1021 land in bins 2042 and 1033, and 100 tones at -90 dBc stand in for noise
set components [list \
    1021 $full_tone 0.4 \
    2042 [below $full_tone -70] 0.9 \
    1033 [below $full_tone -72] 1.7]
for {set index 0} {$index < 100} {incr index} {
    lappend components [expr {7 + 20 * $index}] [below $full_tone -90] [expr {0.7 * $index}]
}
write_case sndr_4096.txt column [record 4096 0.0 $components]

# BIN LEVEL CASES

# -6.02 dBFS at bin 13 and -46.02 dBFS at bin 26, over an offset that must not show
write_case bins_tone.txt index [record 64 0.1 [list \
    13 0.25 0.7 \
    26 0.0025 1.9]]

# TONE CASES

write_case small_tone.txt column [record 64 0.6 [list \
    31 0.0005 1.1 \
    7 0.3 0.5]] [list "" "* 0.5 mV at bin 31 beside 0.3 V at bin 7" ""]

write_case no_tone.txt column [record 64 0.6 [list \
    5 0.4 0.2]]

foreach {name level} {ft_short -66 ft_plus -62 ft_minus -70} {
    write_case $name.txt time [record 64 0.0 [list \
        31 [below $reference $level] 0.8 \
        3 0.001 0.3]]
}

# FIT CASES

write_case fit_tone.txt column [record 64 0.125 [list 31 0.0005 1.1] 16]
write_case fit_tone_double.txt column [record 64 0.125 [list 31 0.001 1.1] 16]
write_case fit_no_tone.txt column [record 64 0.125 {} 16]

# Each test state holds its own level with a different tone phase
foreach {name offset level phase} {hold_short 0.0 -66 0.3 hold_pos 0.125 -61 2.0 hold_neg -0.125 -64 4.4} {
    write_case $name.txt time [record 64 $offset [list \
        31 [below $reference $level] $phase] 16]
}

write_case seven_samples.txt time [record 64 0.125 [list 31 0.0005 1.1] 7]

# BROKEN CASES

set samples [record 64 0.0 [list 31 $full_tone 0.4]]
write_case short_count.txt time [lrange $samples 0 end-1]
write_case long_count.txt time [concat $samples 0.0]

# Sample 9 sits on line 11, after the comment line
write_case garbled.txt time $samples
set channel [open [file join $folder garbled.txt] r]
set lines [split [read -nonewline $channel] \n]
close $channel
set channel [open [file join $folder garbled.txt] w]
puts $channel [join [lreplace $lines 10 10 " 4.50000000e-07  1.2x5e-01"] \n]
close $channel

#!/usr/bin/env tclsh
# Writes the plot test cases into this folder: tclsh tests/cases/plot/make_cases.tcl

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set full_tone 0.445

# SIGNALS

# Each component is a bin, a peak amplitude and a phase in radians
proc record {points offset components} {
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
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

proc write_lines {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel "# Written by tests/cases/plot/make_cases.tcl"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# Styles follow ngspice wrdata (index value) or a bare column
proc write_record {name style samples} {
    set lines {}
    set n 0
    foreach sample $samples {
        switch -- $style {
            index {
                lappend lines [format " %.10e % .10e" $n $sample]
            }
            column {
                lappend lines [format "%.12e" $sample]
            }
        }
        incr n
    }
    write_lines $name $lines
}

# SPECTRUM CASES

write_record tone_spur70.txt index [record 64 0.003 [list \
    31 $full_tone 0.4 \
    29 [below $full_tone -70] 1.3]]

write_record spurs_low_larger.txt column [record 64 -0.002 [list \
    31 $full_tone 0.4 \
    5 [below $full_tone -75] 0.2 \
    29 [below $full_tone -80] 2.0]]

write_record spurs_high_larger.txt column [record 64 -0.002 [list \
    31 $full_tone 0.4 \
    5 [below $full_tone -80] 0.2 \
    29 [below $full_tone -75] 2.0]]

write_record model_spur80.txt column [record 64 0.0 [list \
    31 [below $full_tone -0.5] 0.4 \
    3 [below $full_tone -80] 0.7]]

# The Nyquist term at -68 dBc in amplitude holds twice the power of a sinusoid elsewhere, so it
# stands at -64.99 dBc and outweighs the spur at bin 3
write_record nyquist_256.txt index [record 256 0.01 [list \
    61 $full_tone 0.4 \
    3 [below $full_tone -66] 1.0 \
    128 [below $full_tone -68] [expr {$pi / 2.0}]]]

# STEP CASE

# A 0.5 V step at 100 ns that settles with a 2 ns time constant, sampled every 0.25 ns
set lines {}
for {set n 0} {$n <= 280} {incr n} {
    set time [expr {80e-9 + $n * 0.25e-9}]
    if {$n < 80} {
        set value 0.0
    } else {
        set value [expr {0.5 * (1.0 - exp(-($time - 100e-9) / 2e-9))}]
    }
    lappend lines [format " %.10e % .10e" $time $value]
}
write_lines settle.txt $lines

# Line 31 goes back in time
write_lines settle_backwards.txt [lreplace [lrange $lines 0 39] 29 29 [format " %.10e % .10e" 85.0e-9 0.0]]

# BROKEN CASES

set samples [record 64 0.0 [list 31 $full_tone 0.4]]
write_record short_count.txt column [lrange $samples 0 end-1]

# Sample 9 sits on line 11, after the comment line
write_record garbled.txt index $samples
set channel [open [file join $folder garbled.txt] r]
set lines [split [read -nonewline $channel] \n]
close $channel
write_lines garbled.txt [lreplace [lrange $lines 1 end] 9 9 " 9.0000000000e+00  1.2x5e-01"]

write_record three_columns.txt index $samples
set channel [open [file join $folder three_columns.txt] r]
set lines [split [read -nonewline $channel] \n]
close $channel
write_lines three_columns.txt [lreplace [lrange $lines 1 end] 19 19 " 19.0 0.1 0.2"]

close [open [file join $folder empty.txt] w]

#!/usr/bin/env tclsh

source [file join [file dirname [info script]] least_squares.tcl]
source [file join [file dirname [info script]] measure_support.tcl]

# MESSAGES

proc fail {message {status 1}} {
    puts stderr "spectrum: $message"
    exit $status
}

proc usage {} {
    fail "usage: spectrum.tcl sfdr FILE ?-points N? ?-bin K? | bins FILE ?-points N? ?-bin K? | tone -bin K -reference A -name NAME ?-points N? FILE ?FILE ...? | fit -cycles C -period P -reference A -name NAME FILE ?FILE ...?" 2
}

# NUMBERS


proc positive_integer {option text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
        fail "$option needs a positive integer, got '$text'" 2
    }
    return [scan $text %d]
}


proc print_figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# INPUT

# A file must hold between least and most samples, with no upper bound when most is empty
proc read_samples {path least {most {}}} {
    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        fail "$path: cannot open: [string tolower $reason]"
    }

    set samples {}
    set line_number 0
    if {[catch {
        while {[gets $channel line] >= 0} {
            incr line_number
            set text [string trim $line]
            if {$text eq "" || [string index $text 0] in {* #}} {
                continue
            }

            set fields [regexp -all -inline {\S+} $text]
            foreach field $fields {
                if {![is_number $field]} {
                    fail "$path:$line_number: '$field' is not a number"
                }
            }
            set value [scan [lindex $fields end] %g]
            if {abs($value) > 1.0e300} {
                fail "$path:$line_number: '[lindex $fields end]' is out of range"
            }

            if {$most ne "" && [llength $samples] == $most} {
                fail "$path:$line_number: more than $most samples"
            }
            lappend samples $value
        }
    } reason options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "POSIX"} {
            set reason [string tolower [lindex $errorcode end]]
        }
        fail "$path: cannot read: $reason"
    }
    close $channel

    set count [llength $samples]
    if {$least eq $most} {
        set expected $least
    } else {
        set expected "at least $least"
    }
    if {$count == 0} {
        fail "$path: no samples, expected $expected"
    }
    if {$count < $least} {
        fail "$path:$line_number: file ends after $count samples, expected $expected"
    }
    return $samples
}

# SPECTRUM

# Mean-square value of each listed bin of a coherent record, rectangular window
proc bin_powers {samples bins} {
    set points [llength $samples]
    set mask [expr {$points - 1}]
    set step [expr {2.0 * acos(-1.0) / $points}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $points} {incr n} {
        lappend cosines [expr {cos($step * $n)}]
        lappend sines [expr {sin($step * $n)}]
    }

    set powers {}
    foreach bin $bins {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) & $mask}]
        }

        # The Nyquist bin has no mirror image and carries the whole power of its sinusoid
        if {2 * $bin == $points} {
            set scale 1.0
        } else {
            set scale 2.0
        }
        lappend powers [expr {$scale * ($real * $real + $imaginary * $imaginary) / ($points * $points)}]
    }
    return $powers
}

# Peak amplitude of the sinusoid in one bin
proc bin_amplitude {samples bin} {
    set power [lindex [bin_powers $samples [list $bin]] 0]
    if {2 * $bin == [llength $samples]} {
        return [expr {sqrt($power)}]
    }
    return [expr {sqrt(2.0 * $power)}]
}

# TONE FIT

# Peak amplitude of y = a + b cos(wk) + c sin(wk) fitted by least squares, empty if the fit is singular
proc fit_amplitude {samples cycles period} {
    set step [expr {2.0 * acos(-1.0) * $cycles / $period}]
    set rows {}
    for {set k 0} {$k < [llength $samples]} {incr k} {
        lappend rows [list 1.0 [expr {cos($step * $k)}] [expr {sin($step * $k)}]]
    }

    set solution [least_squares $rows $samples]
    if {[llength $solution] == 0} {
        return {}
    }
    lassign $solution offset cosine sine
    return [expr {hypot($cosine, $sine)}]
}

# ARGUMENTS



proc record_points {options} {
    if {![dict exists $options -points]} {
        return 64
    }
    set points [positive_integer -points [dict get $options -points]]
    if {$points < 4 || ($points & ($points - 1)) != 0} {
        fail "-points must be a power of two of at least 4, got $points" 2
    }
    return $points
}

proc bin_option {options points} {
    set bin [positive_integer -bin [dict get $options -bin]]
    if {$bin > $points / 2} {
        fail "-bin must lie between 1 and [expr {$points / 2}], got $bin" 2
    }
    return $bin
}

proc reference_option {options} {
    set reference [dict get $options -reference]
    if {![is_number $reference] || [scan $reference %g] <= 0.0} {
        fail "-reference needs a positive number, got '$reference'" 2
    }
    return [scan $reference %g]
}

proc name_option {options} {
    set name [dict get $options -name]
    if {![regexp {^\w+$} $name]} {
        fail "-name must be a single word, got '$name'" 2
    }
    return $name
}

# SFDR AND SNDR

# Full scale is 0.5 V differential peak, a mean square of 0.125 V^2
set full_scale_power 0.125

# Powers of bins 1 to N/2 of one record, with its fundamental, its worst spur and the sum of
# every bin but the fundamental
proc judge_record {arguments} {
    lassign [parse_arguments $arguments {-points -bin}] options files
    if {[llength $files] != 1} {
        usage
    }
    set points [record_points $options]
    set samples [read_samples [lindex $files 0] $points $points]

    set bins {}
    for {set bin 1} {$bin <= $points / 2} {incr bin} {
        lappend bins $bin
    }
    set powers [bin_powers $samples $bins]

    if {[dict exists $options -bin]} {
        set fundamental [bin_option $options $points]
        set signal [lindex $powers [expr {$fundamental - 1}]]
    } else {
        set fundamental 0
        set signal -1.0
        foreach bin $bins power $powers {
            if {$power > $signal} {
                set fundamental $bin
                set signal $power
            }
        }
    }

    # Worst spur and total of every other bin
    set spur 0
    set spur_power -1.0
    set others 0.0
    foreach bin $bins power $powers {
        if {$bin == $fundamental} {
            continue
        }
        set others [expr {$others + $power}]
        if {$power > $spur_power} {
            set spur $bin
            set spur_power $power
        }
    }

    return [dict create bins $bins powers $powers fundamental $fundamental signal $signal \
        spur $spur spur_power $spur_power others $others]
}

proc measure_sfdr {arguments} {
    set judged [judge_record $arguments]
    dict with judged {}

    print_figure sfdr_db [decibels $signal $spur_power]
    puts "fundamental_bin = $fundamental"
    puts "spur_bin = $spur"
    print_figure sndr_db [decibels $signal $others]
}

# One line a bin for plotting, with the fundamental and the worst spur that sfdr reports
proc list_bins {arguments} {
    set judged [judge_record $arguments]
    dict with judged {}

    puts "# bin level_dbfs role"
    foreach bin $bins power $powers {
        if {$bin == $fundamental} {
            set role fundamental
        } elseif {$bin == $spur} {
            set role spur
        } else {
            set role -
        }
        puts [format "%d %.4f %s" $bin [decibels $power $::full_scale_power] $role]
    }
}

# TONE LEVEL

proc level_dbc {amplitude reference} {
    return [decibels [expr {$amplitude * $amplitude}] [expr {$reference * $reference}]]
}

proc print_levels {files levels name} {
    foreach path $files level $levels {
        print_figure [file rootname [file tail $path]]_dbc $level
    }
    print_figure $name [tcl::mathfunc::max {*}$levels]
}

proc measure_tone {arguments} {
    lassign [parse_arguments $arguments {-points -bin -reference -name}] options files
    require_options tone $options {-bin -reference -name}
    if {[llength $files] == 0} {
        usage
    }
    set points [record_points $options]
    set bin [bin_option $options $points]
    set reference [reference_option $options]
    set name [name_option $options]

    # Read every file before printing, so that one bad record leaves no figure at all
    set levels {}
    foreach path $files {
        set amplitude [bin_amplitude [read_samples $path $points $points] $bin]
        lappend levels [level_dbc $amplitude $reference]
    }

    print_levels $files $levels $name
}

# Short records that are not coherent, such as one test state of a few held samples
proc measure_fit {arguments} {
    lassign [parse_arguments $arguments {-cycles -period -reference -name}] options files
    require_options fit $options {-cycles -period -reference -name}
    if {[llength $files] == 0} {
        usage
    }
    set cycles [positive_integer -cycles [dict get $options -cycles]]
    set period [positive_integer -period [dict get $options -period]]
    if {2 * $cycles >= $period} {
        fail "-cycles over -period must lie below 1/2, got $cycles/$period" 2
    }
    set reference [reference_option $options]
    set name [name_option $options]

    set levels {}
    foreach path $files {
        set samples [read_samples $path 8]
        set amplitude [fit_amplitude $samples $cycles $period]
        if {$amplitude eq ""} {
            fail "$path: [llength $samples] samples cannot resolve a tone at $cycles/$period of the sample rate"
        }
        lappend levels [level_dbc $amplitude $reference]
    }

    print_levels $files $levels $name
}

# MAIN

switch -- [lindex $argv 0] {
    sfdr {
        measure_sfdr [lrange $argv 1 end]
    }
    bins {
        list_bins [lrange $argv 1 end]
    }
    tone {
        measure_tone [lrange $argv 1 end]
    }
    fit {
        measure_fit [lrange $argv 1 end]
    }
    default {
        usage
    }
}

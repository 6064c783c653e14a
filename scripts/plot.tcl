#!/usr/bin/env tclsh

source [file join [file dirname [info script]] measure_support.tcl]

# MESSAGES

proc fail {message {status 1}} {
    puts stderr "plot: $message"
    exit $status
}

proc usage {} {
    fail "usage: plot.tcl spectrum RECORD OUT.png -caption TEXT | step WAVEFORM OUT.png -from T0 -to T1 ?-mark T? -caption TEXT | compare TRANSISTOR MODEL OUT.png -caption TEXT" 2
}

proc print_figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# NUMBERS


# Seconds, with an optional SPICE scale letter (1280.1n)
proc time_option {option text} {
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number letter] || ![is_number $number]} {
        fail "$option needs a time in seconds, got '$text'" 2
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $letter]
    return [expr {[scan $number %g] * $scale}]
}


# INPUT

# Each row is its line number followed by its numbers, and every row has the same width
proc read_rows {path widths} {
    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        fail "$path: cannot open: [string tolower $reason]"
    }

    set rows {}
    set line_number 0
    set width 0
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
                if {abs([scan $field %g]) > 1.0e300} {
                    fail "$path:$line_number: '$field' is out of range"
                }
            }
            set count [llength $fields]
            if {$count ni $widths} {
                fail "$path:$line_number: $count columns, expected [join $widths { or }]"
            }
            if {$width == 0} {
                set width $count
            } elseif {$count != $width} {
                fail "$path:$line_number: $count columns after $width on the lines above"
            }
            lappend rows [list $line_number {*}[lmap field $fields {scan $field %g}]]
        }
    } reason options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "POSIX"} {
            set reason [string tolower [lindex $errorcode end]]
        }
        fail "$path: cannot read: $reason"
    }
    close $channel

    if {[llength $rows] == 0} {
        fail "$path: no samples"
    }
    return $rows
}

# One column of values, or an index column and a value column
proc read_record {path} {
    set rows [read_rows $path {1 2}]
    set count [llength $rows]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        fail "$path: $count samples, expected a power of two of at least 4"
    }
    return [lmap row $rows {lindex $row end}]
}

# Time and value as ngspice wrdata writes them
proc read_waveform {path} {
    set times {}
    set values {}
    set previous -Inf
    foreach row [read_rows $path {2}] {
        lassign $row line_number time value
        if {$time < $previous} {
            fail "$path:$line_number: time $time lies before the line above"
        }
        lappend times $time
        lappend values $value
        set previous $time
    }
    if {[llength $times] < 2 || [lindex $times 0] == [lindex $times end]} {
        fail "$path: needs two or more distinct times"
    }
    return [list $times $values]
}

# SPECTRUM

# Full scale is 0.5 V differential peak, a mean square of 0.125 V^2
set full_scale_power 0.125

# Mean-square value of bins 0 to N/2 of a coherent record, rectangular window, by a radix-2 FFT
proc bin_powers {samples} {
    set points [llength $samples]
    set pi [expr {acos(-1.0)}]

    # Bit-reversed order
    set bits 0
    while {(1 << $bits) < $points} {
        incr bits
    }
    set real [lrepeat $points 0.0]
    set imaginary [lrepeat $points 0.0]
    for {set n 0} {$n < $points} {incr n} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($n >> $bit) & 1)}]
        }
        lset real $reversed [lindex $samples $n]
    }

    # Butterflies
    for {set size 2} {$size <= $points} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set twiddle_real [expr {cos($angle * $k)}]
            set twiddle_imaginary [expr {sin($angle * $k)}]
            for {set top $k} {$top < $points} {incr top $size} {
                set bottom [expr {$top + $half}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$twiddle_real * $bottom_real - $twiddle_imaginary * $bottom_imaginary}]
                set product_imaginary [expr {$twiddle_real * $bottom_imaginary + $twiddle_imaginary * $bottom_real}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
            }
        }
    }

    # DC and Nyquist have no mirror image
    set powers {}
    for {set bin 0} {2 * $bin <= $points} {incr bin} {
        if {$bin == 0 || 2 * $bin == $points} {
            set scale 1.0
        } else {
            set scale 2.0
        }
        set magnitude [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
        lappend powers [expr {$scale * $magnitude / ($points * $points)}]
    }
    return $powers
}

# Tone is the largest non-DC bin and the spur the largest of the rest, as in spectrum.tcl
proc analyse {samples} {
    set powers [bin_powers $samples]
    set tone 0
    set tone_power -1.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > $tone_power} {
            set tone $bin
            set tone_power [lindex $powers $bin]
        }
    }
    set spur 0
    set spur_power -1.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $tone && [lindex $powers $bin] > $spur_power} {
            set spur $bin
            set spur_power [lindex $powers $bin]
        }
    }

    set levels [lmap power $powers {decibels $power $::full_scale_power}]
    return [dict create points [llength $samples] levels $levels tone $tone spur $spur \
        sfdr [decibels $tone_power $spur_power]]
}

# DRAWING

set width 640
set height 400
set drawing {}

proc draw {args} {
    lappend ::drawing [join $args " "]
}

proc point {x y} {
    return [format "%.1f,%.1f" $x $y]
}

# Backslash and double quote are the only escapes MVG text needs
proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n " "} $text]\""
}

proc text_at {x y text {anchor start} {size 11} {colour black}} {
    draw push graphic-context
    draw fill $colour stroke none font-size $size text-anchor $anchor
    draw text [point $x $y] [quoted $text]
    draw pop graphic-context
}

proc line_between {x1 y1 x2 y2 colour {thickness 1} {dashes {}}} {
    draw push graphic-context
    draw stroke $colour stroke-width $thickness fill none
    if {$dashes ne ""} {
        draw stroke-dasharray {*}$dashes
    }
    draw line [point $x1 $y1] [point $x2 $y2]
    draw pop graphic-context
}

proc dot {x y radius fill {outline none} {thickness 1}} {
    draw push graphic-context
    draw fill $fill stroke $outline stroke-width $thickness
    draw circle [point $x $y] [point [expr {$x + $radius}] $y]
    draw pop graphic-context
}

proc start_drawing {title caption} {
    set ::drawing {}
    draw viewbox 0 0 $::width $::height
    draw font 'DejaVu-Sans'
    draw fill white
    draw rectangle 0,0 [expr {$::width - 1}],[expr {$::height - 1}]
    text_at 72 20 $title start 13

    # DejaVu Sans at 11 px fits about 100 characters across the image
    set size [expr {min(11, max(7, int(11 * 100 / max(1, [string length $caption]))))}]
    text_at 12 [expr {$::height - 12}] $caption start $size #404040
}

# PANELS

# A panel maps data to pixels inside its own box, on a linear or a log10 vertical scale
proc panel {left top right bottom x_low x_high y_low y_high {scale linear}} {
    return [dict create left $left top $top right $right bottom $bottom \
        x_low $x_low x_high $x_high y_low $y_low y_high $y_high scale $scale]
}

proc x_pixel {panel x} {
    dict with panel {
        return [expr {$left + ($right - $left) * ($x - $x_low) / double($x_high - $x_low)}]
    }
}

# Values outside the range are clamped to the frame
proc y_pixel {panel y} {
    dict with panel {
        if {$scale eq "log"} {
            set y [expr {$y > 0.0 ? log10($y) : -300.0}]
            set low [expr {log10($y_low)}]
            set high [expr {log10($y_high)}]
        } else {
            set low $y_low
            set high $y_high
        }
        set y [expr {max($low, min($high, $y))}]
        return [expr {$bottom - ($bottom - $top) * ($y - $low) / ($high - $low)}]
    }
}

# Tick step of 1, 2 or 5 times a power of ten, giving about count intervals
proc tick_step {span count} {
    set rough [expr {$span / double($count)}]
    set decade [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $rough} {
            return [expr {$factor * $decade}]
        }
    }
}

proc ticks {low high step} {
    set values {}
    for {set index [expr {int(ceil($low / $step - 1e-9))}]} {$index * $step <= $high + 1e-9 * $step} {incr index} {
        lappend values [expr {$index * $step}]
    }
    return $values
}

proc tick_label {value step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set label [format "%.*f" $decimals $value]
    if {[regexp {^-0\.?0*$} $label]} {
        set label [string range $label 1 end]
    }
    return $label
}

# Grid and tick labels, with the horizontal labels left out for a panel stacked above another
proc draw_grid {panel x_ticks x_labels y_ticks y_labels} {
    dict with panel {}
    foreach x $x_ticks label $x_labels {
        set pixel [x_pixel $panel $x]
        line_between $pixel $top $pixel $bottom #dddddd
        line_between $pixel $bottom $pixel [expr {$bottom + 4}] black
        if {$label ne ""} {
            text_at $pixel [expr {$bottom + 17}] $label middle
        }
    }
    foreach y $y_ticks label $y_labels {
        set pixel [y_pixel $panel $y]
        line_between $left $pixel $right $pixel #dddddd
        line_between [expr {$left - 4}] $pixel $left $pixel black
        text_at [expr {$left - 7}] [expr {$pixel + 4}] $label end
    }
}

proc draw_frame {panel} {
    dict with panel {}
    draw push graphic-context
    draw fill none stroke black stroke-width 1
    draw rectangle [point $left $top] [point $right $bottom]
    draw pop graphic-context
}

proc vertical_label {panel text} {
    dict with panel {}
    draw push graphic-context
    draw translate [point 24 [expr {($top + $bottom) / 2.0}]] rotate -90
    draw fill black stroke none font-size 11 text-anchor middle
    draw text 0,0 [quoted $text]
    draw pop graphic-context
}

# SPECTRUM PLOTS

set spectrum_floor -140.0

proc spectrum_panel {points} {
    return [panel 72 34 616 326 0 [expr {$points / 2}] $::spectrum_floor 0.0]
}

proc spectrum_axes {panel points} {
    set half [expr {$points / 2}]
    set x_step [expr {max(1, int([tick_step $half 8]))}]
    set x_ticks [ticks 0 $half $x_step]
    set y_ticks [ticks $::spectrum_floor 0.0 20.0]
    draw_grid $panel $x_ticks $x_ticks $y_ticks [lmap y $y_ticks {tick_label $y 20}]
    vertical_label $panel "Level (dBFS, 0 dBFS = 0.5 V differential peak)"
    text_at [expr {([dict get $panel left] + [dict get $panel right]) / 2.0}] 358 \
        "Frequency bin (fs / $points), DC bin left out" middle
}

# Stems run up from the floor and DC is not drawn
proc draw_stems {panel analysis colour heads} {
    set floor [y_pixel $panel $::spectrum_floor]
    set bin 0
    foreach level [dict get $analysis levels] {
        if {$bin > 0 && $level > $::spectrum_floor} {
            set x [x_pixel $panel $bin]
            set y [y_pixel $panel $level]
            line_between $x $floor $x $y $colour [expr {$heads ? 2 : 1}]
            if {$heads} {
                dot $x $y 2.5 $colour
            }
        }
        incr bin
    }
}

proc draw_rings {panel analysis colour} {
    set bin 0
    foreach level [dict get $analysis levels] {
        if {$bin > 0 && $level > $::spectrum_floor} {
            dot [x_pixel $panel $bin] [y_pixel $panel $level] 4 none $colour 1.5
        }
        incr bin
    }
}

# Few bins get a head on every stem, a long record only lines
proc few_bins {points} {
    return [expr {$points <= 256}]
}

proc level_of {analysis bin} {
    return [lindex [dict get $analysis levels] $bin]
}

proc draw_spectrum {record output caption} {
    set analysis [analyse [read_record $record]]
    set points [dict get $analysis points]
    set tone [dict get $analysis tone]
    set spur [dict get $analysis spur]
    set sfdr [dict get $analysis sfdr]
    set tone_level [level_of $analysis $tone]
    set spur_level [level_of $analysis $spur]

    start_drawing "Output spectrum, $points points, tone at bin $tone" $caption
    set panel [spectrum_panel $points]
    spectrum_axes $panel $points
    draw_stems $panel $analysis #1f4e9c [few_bins $points]

    # SFDR marks
    set left [dict get $panel left]
    set right [dict get $panel right]
    set tone_y [y_pixel $panel $tone_level]
    set spur_y [y_pixel $panel $spur_level]
    line_between $left $tone_y $right $tone_y #b00000 1 {4 3}
    line_between $left $spur_y $right $spur_y #b00000 1 {4 3}
    set spur_x [x_pixel $panel $spur]
    dot $spur_x $spur_y 5 none #b00000 1.5
    text_at $spur_x [expr {max([dict get $panel top] + 14, $spur_y - 9)}] "bin $spur" middle 11 #b00000
    draw push graphic-context
    draw text-undercolor white
    text_at [expr {$left + 10}] [expr {$tone_y + 20}] [format "SFDR %.2f dB" $sfdr] start 12 #b00000
    text_at [expr {$left + 10}] [expr {$tone_y + 36}] [format "worst spur at bin %d, %.1f dBFS" $spur $spur_level] \
        start 11 #b00000
    draw pop graphic-context

    draw_frame $panel
    write_png $output "Generated by scripts/plot.tcl from $record"
    print_figure sfdr_db $sfdr
    puts "fundamental_bin = $tone"
    puts "spur_bin = $spur"
}

proc draw_comparison {transistor_record model_record output caption} {
    set transistor [analyse [read_record $transistor_record]]
    set model [analyse [read_record $model_record]]
    set points [dict get $transistor points]
    if {[dict get $model points] != $points} {
        fail "$model_record: [dict get $model points] samples, but $transistor_record has $points"
    }

    start_drawing "Transistor and model output spectra, $points points" $caption
    set panel [spectrum_panel $points]
    spectrum_axes $panel $points
    draw_stems $panel $transistor #1f4e9c [few_bins $points]
    draw_rings $panel $model #d06010

    # Legend
    set left [expr {[dict get $panel left] + 12}]
    set top [expr {[dict get $panel top] + 12}]
    draw push graphic-context
    draw fill white stroke #a0a0a0 stroke-width 1
    draw rectangle [point $left $top] [point [expr {$left + 220}] [expr {$top + 44}]]
    draw pop graphic-context
    dot [expr {$left + 14}] [expr {$top + 14}] 3 #1f4e9c
    line_between [expr {$left + 14}] [expr {$top + 14}] [expr {$left + 14}] [expr {$top + 20}] #1f4e9c 2
    text_at [expr {$left + 28}] [expr {$top + 18}] \
        [format "transistor, SFDR %.2f dB" [dict get $transistor sfdr]]
    dot [expr {$left + 14}] [expr {$top + 32}] 4 none #d06010 1.5
    text_at [expr {$left + 28}] [expr {$top + 36}] [format "model, SFDR %.2f dB" [dict get $model sfdr]]

    draw_frame $panel
    write_png $output "Generated by scripts/plot.tcl from $transistor_record and $model_record"
    foreach name {transistor model} {
        set analysis [set $name]
        print_figure ${name}_sfdr_db [dict get $analysis sfdr]
        puts "${name}_spur_bin = [dict get $analysis spur]"
    }
}

# STEP PLOT

# Linear interpolation, with times known to lie inside the waveform
proc value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Half an LSB of 10 bits over 1 V differential peak to peak
set half_lsb [expr {0.5 / 1024}]

proc draw_step {waveform output start stop mark caption} {
    lassign [read_waveform $waveform] times values
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last} {
        fail [format "%s: window %.3f to %.3f ns lies outside the waveform, %.3f to %.3f ns" \
            $waveform [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }

    # Window with its ends interpolated
    set window_times [list $start]
    set window_values [list [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set final [value_at $times $values $stop]
    lappend window_times $stop
    lappend window_values $final
    set nanoseconds [lmap time $window_times {expr {($time - $start) * 1e9}}]
    set errors [lmap value $window_values {expr {$value - $final}}]

    start_drawing [format "Differential output from %.2f ns to %.2f ns" [expr {$start * 1e9}] [expr {$stop * 1e9}]] $caption
    set span [expr {($stop - $start) * 1e9}]
    set time_step [tick_step $span 8]
    set time_ticks [ticks 0.0 $span $time_step]
    set time_labels [lmap time $time_ticks {tick_label $time $time_step}]

    # Output panel
    set low [tcl::mathfunc::min {*}$window_values]
    set high [tcl::mathfunc::max {*}$window_values]
    set margin [expr {max(0.001, 0.06 * ($high - $low))}]
    set low [expr {$low - $margin}]
    set high [expr {$high + $margin}]
    set upper [panel 72 34 616 196 0.0 $span $low $high]
    set volt_step [tick_step [expr {$high - $low}] 5]
    set volt_ticks [ticks $low $high $volt_step]
    draw_grid $upper $time_ticks {} $volt_ticks [lmap volt $volt_ticks {tick_label $volt $volt_step}]
    vertical_label $upper "Output (V)"
    draw_trace $upper $nanoseconds $window_values

    # Error panel
    set lower [panel 72 214 616 326 0.0 $span 1e-6 1.0 log]
    set decades {1e-6 1e-5 1e-4 1e-3 1e-2 1e-1 1.0}
    set decade_labels {"1 µV" "10 µV" "100 µV" "1 mV" "10 mV" "100 mV" "1 V"}
    draw_grid $lower $time_ticks $time_labels $decades $decade_labels
    vertical_label $lower "|Error| (V)"
    set lsb_y [y_pixel $lower $::half_lsb]
    line_between 72 $lsb_y 616 $lsb_y #707070 1 {2 2}
    text_at 78 [expr {$lsb_y - 4}] "0.5 LSB" start 10 #505050
    draw_trace $lower $nanoseconds [lmap error $errors {expr {abs($error)}}]
    text_at 344 358 [format "Time after %.2f ns (ns)" [expr {$start * 1e9}]] middle

    # Sampling instant of the next stage
    if {$mark ne ""} {
        set mark_error [expr {[value_at $times $values $mark] - $final}]
        set x [x_pixel $upper [expr {($mark - $start) * 1e9}]]
        foreach part [list $upper $lower] {
            line_between $x [dict get $part top] $x [dict get $part bottom] #b00000 1 {4 3}
        }
        dot $x [y_pixel $lower [expr {abs($mark_error)}]] 3.5 #b00000

        # Labels go in the half of the output panel away from the settled trace
        set top [dict get $upper top]
        set bottom [dict get $upper bottom]
        if {[y_pixel $upper $final] < ($top + $bottom) / 2.0} {
            set y [expr {$bottom - 46}]
        } else {
            set y [expr {$top + 28}]
        }
        text_at [expr {$x - 7}] $y [format "next stage samples at %.1f ns" [expr {($mark - $start) * 1e9}]] \
            end 11 #b00000
        text_at [expr {$x - 7}] [expr {$y + 16}] "error [volts $mark_error]" end 11 #b00000
    }

    draw_frame $upper
    draw_frame $lower
    write_png $output "Generated by scripts/plot.tcl from $waveform"
    print_figure final_mv [expr {$final * 1e3}]
    if {$mark ne ""} {
        print_figure mark_error_uv [expr {$mark_error * 1e6}]
    }
}

proc draw_trace {panel xs ys} {
    set points {}
    foreach x $xs y $ys {
        lappend points [point [x_pixel $panel $x] [y_pixel $panel $y]]
    }
    draw push graphic-context
    draw fill none stroke #1f4e9c stroke-width 1.5 stroke-linejoin round
    draw polyline {*}$points
    draw pop graphic-context
}

proc volts {value} {
    set size [expr {abs($value)}]
    if {$size >= 1.0} {
        return [format "%.3f V" $value]
    } elseif {$size >= 1e-3} {
        return [format "%.2f mV" [expr {$value * 1e3}]]
    }
    return [format "%.1f µV" [expr {$value * 1e6}]]
}

# OUTPUT

# The PNG appears only once magick has finished it, under a temporary name until then
proc write_png {path comment} {
    set temporary $path.part
    set command [list magick -quiet -limit thread 1 -size ${::width}x$::height mvg:- \
        -set comment $comment -define png:exclude-chunks=date,time PNG8:$temporary]
    set status [catch {
        set channel [open |[list {*}$command 2>@1] r+]
        fconfigure $channel -encoding utf-8
        puts $channel [join $::drawing \n]
        chan close $channel write
        set message [read $channel]
        close $channel
    } reason]
    if {$status || [string trim $message] ne ""} {
        file delete $temporary
        if {!$status} {
            set reason $message
        }
        fail "$path: magick failed: [lindex [split [string trim $reason] \n] 0]"
    }
    file rename -force $temporary $path
}

# ARGUMENTS



proc output_option {path} {
    if {![string match -nocase *.png $path]} {
        fail "output must be a .png file, got '$path'" 2
    }
    return $path
}

# MAIN

set mode [lindex $argv 0]
switch -- $mode {
    spectrum - compare {
        lassign [parse_arguments [lrange $argv 1 end] {-caption}] options files
        require_options $mode $options {-caption}
        set caption [dict get $options -caption]
        if {$mode eq "spectrum" && [llength $files] == 2} {
            draw_spectrum [lindex $files 0] [output_option [lindex $files 1]] $caption
        } elseif {$mode eq "compare" && [llength $files] == 3} {
            draw_comparison [lindex $files 0] [lindex $files 1] [output_option [lindex $files 2]] $caption
        } else {
            usage
        }
    }
    step {
        lassign [parse_arguments [lrange $argv 1 end] {-from -to -mark -caption}] options files
        require_options step $options {-from -to -caption}
        if {[llength $files] != 2} {
            usage
        }
        set start [time_option -from [dict get $options -from]]
        set stop [time_option -to [dict get $options -to]]
        if {$stop <= $start} {
            fail "-to must lie after -from" 2
        }
        set mark {}
        if {[dict exists $options -mark]} {
            set mark [time_option -mark [dict get $options -mark]]
            if {$mark < $start || $mark > $stop} {
                fail "-mark must lie between -from and -to" 2
            }
        }
        draw_step [lindex $files 0] [output_option [lindex $files 1]] $start $stop $mark [dict get $options -caption]
    }
    default {
        usage
    }
}

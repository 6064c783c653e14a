#!/usr/bin/env tclsh
# Usage: tclsh scripts/sfdr_bench.tcl, from the project root, with signoff's SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set
#
# The SFDR record of the transistors (benches/sfdr.sp) and the real-number model fitted to
# block simulations at the same corner, compared on that one record. The transistor figures
# (sfdr_db, cm_drift_mv) are printed as soon as the record is read, and only a failure of the
# record makes the bench fail. A failure of the fit deck, the noise run, a fit or the model
# run leaves the model's figures out, with its reason on stderr.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure_support.tcl]

# Every check below raises an error with its message; the top level decides what it voids
proc fail {message} {
    error $message
}

proc stop {message} {
    puts stderr "sfdr_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}

# TOLERANCES
# SFDR above 95 dB lies near the simulator's floor at the configuration's reltol of 1e-3, so
# the record and the fit deck run at 3e-4. At typ and fast_cold the record moved by
# 0.2 dB and 0.8 dB from 3e-4 to 1e-4, and by 4 dB to 8 dB from 1e-3 to 3e-4.
set record_options ".options reltol=3e-4"
set fit_options ".options reltol=3e-4"

# Hold waveforms for the settling fit, from the clk fall
set settle_length 24.5e-9

source [file join $root benches model held_input.tcl]

# FILES
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Columns of numbers as written by wrdata, at least least rows
proc read_columns {path least} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] rows, at least $least expected"
    }
    return $rows
}

# A figure that a deck prints as "name = number" into its log
proc log_figure {path name {why {}}} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" [read_file $path] -> value] || ![is_number $value]} {
        fail "$path: no $name$why"
    }
    return $value
}

# DECKS
# The netlist holds only the kit cells that the listed blocks use, so a bench's own tie and
# buffer cells are copied from the kit's standard-cell netlist
set cell_library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc kit_cells {body} {
    global env cell_library
    set defined [regexp -all -inline -nocase {\n\.subckt\s+(sg13g2_\w+)} "\n[read_file $env(SIGNOFF_NETLIST)]"]
    set library [read_file $cell_library]
    set text ""
    foreach cell [lsort -unique [regexp -all -inline -nocase {\msg13g2_\w+} $body]] {
        if {[lsearch -exact -nocase $defined $cell] >= 0} {
            continue
        }
        if {![regexp -nocase "\n(\\.subckt\\s+$cell\\s.*?\n\\.ends)" $library -> definition]} {
            fail "$cell is not in $cell_library"
        }
        append text "$definition\n"
    }
    return $text
}

# A bench deck without its title line and with the corner's models, parameters and cells in
# front, so that the same circuit runs as in the bench
proc compose {name source options} {
    global env folder
    set lines [lrange [split [read_file $source] \n] 1 end]
    set body [join [lsearch -all -inline -not -regexp $lines {^\.param\s+vdd=}] \n]
    set text "* sfdr bench $name at $env(SIGNOFF_CORNER)\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text [kit_cells $body]
    append text "$options\n"
    append text $body
    write_file [file join $folder $name.sp] $text
}

set samples [held_input::samples]
if {[catch {
    write_file [file join $folder held_input.spice] [held_input::sources $samples]
    compose record [file join $root benches sfdr.sp] $record_options
    compose held_fit [file join $root benches model held_fit.sp] $fit_options
    # At -40 C the Sparse solver fails the noise deck's operating points unless it takes each
    # pivot close to the largest entry of its column, and the noise analysis refuses KLU
    compose noise [file join $root benches noise.sp] ".options pivrel=0.9"
} reason]} {
    stop $reason
}

# SIMULATIONS
# The three decks run at once, each on one thread, so the record sets this bench's time
cd $folder
set runs {}
foreach name {record held_fit noise} {
    set channel [open [list |ngspice -b $name.sp >& $name.log] w]
    lappend runs $name $channel
}
set failed [dict create]
foreach {name channel} $runs {
    if {[catch {close $channel} reason]} {
        dict lappend failed $name "$name ($reason)"
    }
}

# The noise deck's operating points may need gmin or source stepping, and the deck itself
# prints no figure when its held operating point is wrong, so a failed stepping is no failure
foreach {name channel} $runs {
    if {[catch {read_file $name.log} log]} {
        dict lappend failed $name $log
        continue
    }
    set patterns {{(?mi)^\s*error} {Timestep too small} {(?i)aborted} {(?mi)^\s*fatal}}
    if {$name ne "noise"} {
        lappend patterns {(?i)failed}
    }
    foreach pattern $patterns {
        if {[regexp -indices -- $pattern $log match]} {
            set first [string last \n $log [lindex $match 0]]
            set line [lindex [split [string range $log [expr {$first + 1}] end] \n] 0]
            dict lappend failed $name "$name: '[string trim $line]' in $name.log"
            break
        }
    }
}

# SCRIPTS
# The "name = value" lines of one of the project's Tcl scripts, here the spectrum and the fits
proc script_figures {script mode arguments} {
    global root
    if {[catch {exec tclsh [file join $root scripts $script] $mode {*}$arguments 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        fail "$mode $arguments: $output"
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            fail "$mode $arguments: unreadable line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc spectrum {arguments} {
    return [script_figures spectrum.tcl sfdr $arguments]
}

proc fit {mode path} {
    return [script_figures model_fit.tcl $mode [list $path]]
}

# The real-number model run by Icarus over POINTS samples, its record written to output
proc model_record {points cycles noise output} {
    global root
    set sources [list [file join $root model jh_sha_model.sv] [file join $root benches model jh_sha_model_tb.sv]]
    set arguments [list -g2012 -I . -o model.vvp -Pjh_sha_model_tb.POINTS=$points \
        -Pjh_sha_model_tb.CYCLES=$cycles -Pjh_sha_model_tb.NOISE_ON=$noise {*}$sources]
    if {[catch {exec iverilog {*}$arguments 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n model.vvp 2>@1} message] || ![string match "*record_points = $points*" $message]} {
        fail "vvp: $message"
    }
    file rename -force model_record.txt $output
}

# TRANSISTOR FIGURES
# The record's spectrum and the common mode that benches/sfdr.sp prints over its 64 samples
if {[catch {
    if {[dict exists $failed record]} {
        fail "simulation failed: [join [dict get $failed record] {, }]"
    }
    set transistor [spectrum [list held.txt -bin 31]]
    foreach name {cm_first_v cm_drift_mv} {
        dict set common $name [log_figure record.log $name]
    }
} reason]} {
    stop $reason
}
dict for {name value} $transistor {
    puts "$name = $value"
}
dict for {name value} $common {
    puts "$name = $value"
}
flush stdout

# MODEL
# Everything in this block fits and runs the model. A failure in it leaves out only the
# model's figures, with the reason on stderr.
if {[catch {
    foreach name {held_fit noise} {
        if {[dict exists $failed $name]} {
            fail "simulation failed: [join [dict get $failed $name] {, }]"
        }
    }

    # NOISE
    # noise.sp prints its figure only when its held operating point matches the transient
    set noise_uv_rms [log_figure noise.log noise_uv_rms ", so the noise run's held operating point failed its check"]
    if {!($noise_uv_rms > 0.0)} {
        fail "noise.log: noise_uv_rms is $noise_uv_rms, not above zero"
    }

    # FIT
    # Each sample against the generator's, then its level, the two before it, the level at the
    # start of its track phase, its slope and the held value at 22 ns
    set rows [read_columns held_fit.txt [llength $samples]]
    if {[llength $rows] != [llength $samples]} {
        fail "held_fit.txt: [llength $rows] samples, [llength $samples] expected"
    }
    set text ""
    set tail 0.0
    set k 0
    foreach row $rows sample $samples {
        lassign $row index start level slope held_20 held_22 held_24
        lassign $sample expected_level expected_slope expected_start
        if {abs($level - $expected_level) > 1e-6 || abs($start - $expected_start) > 1e-6
                || abs($slope - $expected_slope) > 1e3} {
            fail [format "held_fit.txt: sample %d is %.6f V at %.4g V/s from %.6f V, %.6f V at %.4g V/s from %.6f V expected" \
                $k $level $slope $start $expected_level $expected_slope $expected_start]
        }
        if {$k >= $held_input::wake_up} {
            set previous [lindex $rows [expr {$k - 1}] 2]
            set earlier [lindex $rows [expr {$k - 2}] 2]
            append text [format "%.9e %.9e %.9e %.9e %.9e %.12e\n" $level $previous $earlier $start $slope $held_22]
            set tail [expr {$tail + ($held_24 - $held_20) ** 2 / $held_input::fitted}]
        }
        incr k
    }
    write_file held_table.txt $text
    set held [fit held held_table.txt]
    set parameters [dict remove $held RESIDUAL_RMS SINGULAR_RATIO]

    # Each full-scale hold from its clk fall, shifted to start at zero time. The settling
    # figures are the mean over these holds.
    set settle_rows [read_columns settle.txt 1000]
    set settle_samples [dict keys $held_input::full_scale]
    set sums {SETTLE_TAU 0.0 SLEW_RATE 0.0 HOLD_DELAY 0.0}
    foreach sample $settle_samples {
        set start [expr {$held_input::clock_fall + $held_input::period * $sample}]
        set text ""
        foreach row $settle_rows {
            lassign $row time level
            set elapsed [expr {$time - $start}]
            if {$elapsed >= 0.0 && $elapsed <= $settle_length} {
                append text [format "%.6e %.12e\n" $elapsed $level]
            }
        }
        set path [format "settle_%.0fns.txt" [expr {$start * 1e9}]]
        write_file $path $text
        dict for {name value} [fit settle $path] {
            dict set sums $name [expr {[dict get $sums $name] + $value / [llength $settle_samples]}]
        }
    }
    set parameters [dict merge $parameters $sums]
    dict set parameters NOISE_RMS [expr {$noise_uv_rms * 1e-6}]

    set text "// Written by scripts/sfdr_bench.tcl at $corner\n"
    dict for {name value} $parameters {
        append text "localparam real $name = $value;\n"
    }
    write_file model_parameters.svh $text

    # MODEL RECORDS
    # The 4096-point record takes a prime number of cycles near 9.6875 MHz, so every sample
    # falls on a new phase of the tone
    model_record 64 31 0 model_64.txt
    model_record 4096 1987 1 model_4096.txt

    # SPECTRA
    set model [spectrum [list model_64.txt -bin 31]]
    set long [spectrum [list model_4096.txt -points 4096 -bin 1987]]

    # FIGURES
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "fit_%s = %.6e" [string tolower $name] $value]
    }
    lappend lines [format "fit_residual_uv = %.3f" [expr {[dict get $held RESIDUAL_RMS] * 1e6}]]
    lappend lines [format "fit_singular_ratio = %.3e" [dict get $held SINGULAR_RATIO]]
    lappend lines [format "held_tail_uv = %.3f" [expr {sqrt($tail) * 1e6}]]
    lappend lines [format "model_sfdr_db = %.2f" [dict get $model sfdr_db]]
    lappend lines [format "model_spur_bin = %d" [dict get $model spur_bin]]
    lappend lines [format "model_error_db = %.2f" [expr {abs([dict get $model sfdr_db] - [dict get $transistor sfdr_db])}]]
    lappend lines [format "model_sndr_db = %.2f" [dict get $long sndr_db]]
} reason]} {
    puts stderr "sfdr_bench: model figures left out: $reason"
    exit 0
}
puts [join $lines \n]

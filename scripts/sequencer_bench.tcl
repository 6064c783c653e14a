if {$argc != 1} {
    puts stderr "usage: tclsh scripts/sequencer_bench.tcl RUN_DIR"
    exit 2
}

set root [file dirname [file dirname [file normalize [info script]]]]
set run_dir [file normalize [lindex $argv 0]]
file mkdir $run_dir

set rtl [file join $root rtl jh_sequencer.sv]
set model [file join $root model jh_sha_model.sv]

# The routed netlist from the flow (make flow), with the kit's Verilog cells
set routed [file join $root build flow results ihp-sg13g2 jh_sequencer base 6_final.v]
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set routed_sources [list $routed [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]

# BENCHES
# name, top module, figure, sources. The reset bench runs on the RTL and on the routed
# netlist, and unknown_outputs is the sum of the two.
set reset_tb [file join $root benches sequencer jh_sequencer_reset_tb.sv]
set benches [list \
    [list sequencer jh_sequencer_tb failures \
         [list [file join $root benches sequencer jh_sequencer_tb.sv] $rtl $model]] \
    [list sequencer_reset jh_sequencer_reset_tb unknown_outputs [list $reset_tb $rtl]] \
    [list sequencer_reset_routed jh_sequencer_reset_tb unknown_outputs [list $reset_tb {*}$routed_sources]]]

# RUNNING
proc refuse {message} {
    return -code error -errorcode {SEQUENCER_BENCH} $message
}

# Runs a command with its output in log, and fails unless it exits with 0
proc run_logged {log args} {
    if {![catch {exec {*}$args >& $log} result options]} {
        return
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            refuse "[file tail [lindex $args 0]] exited with [lindex $code 2], see $log"
        }
        CHILDKILLED {
            refuse "[file tail [lindex $args 0]] was killed by [lindex $code 2], see $log"
        }
        default {
            refuse "[file tail [lindex $args 0]] did not run: $result"
        }
    }
}

# The log must hold the figure exactly once, as 'figure = N' with N a whole number
proc read_figure {log figure} {
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$figure\\M" $line]} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] == 0} {
        refuse "no '$figure' line in $log"
    }
    if {[llength $found] > 1} {
        refuse "[llength $found] '$figure' lines in $log"
    }
    if {![regexp "^$figure = (\[0-9\]+)\$" [lindex $found 0] -> value]} {
        refuse "garbled summary in $log: [lindex $found 0]"
    }
    return [scan $value %d]
}

proc run_bench {run_dir name top figure sources} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            refuse "$tool is not on PATH"
        }
    }
    foreach source $sources {
        if {![file readable $source]} {
            refuse "missing source $source"
        }
    }

    set image [file join $run_dir $name.vvp]
    set log [file join $run_dir $name.log]
    file delete $image $log
    run_logged [file join $run_dir $name.compile.log] iverilog -g2012 -s $top -o $image {*}$sources
    run_logged $log vvp -n $image
    return [read_figure $log $figure]
}

# MAIN
# iverilog keeps its preprocessor files in TMPDIR and vvp writes to its working folder,
# so both are pointed at the run folder to keep every file there.
cd $run_dir
set env(TMPDIR) $run_dir
set status 0
set totals {}
foreach bench $benches {
    lassign $bench name top figure sources
    if {[catch {run_bench $run_dir $name $top $figure $sources} value options]} {
        if {[dict get $options -errorcode] ne "SEQUENCER_BENCH"} {
            set value [dict get $options -errorinfo]
        }
        puts stderr "$name: $value"
        set status 1
        dict set totals $figure failed
        continue
    }
    puts "${name}_$figure = $value"
    if {$value > 0} {
        puts stderr "$name: $figure $value, see [file join $run_dir $name.log]"
    }
    if {![dict exists $totals $figure]} {
        dict set totals $figure 0
    }
    if {[dict get $totals $figure] ne "failed"} {
        dict incr totals $figure $value
    }
}
# A figure is printed only when every bench that adds to it ran
dict for {figure total} $totals {
    if {$total ne "failed"} {
        puts "$figure = $total"
    }
}
exit $status

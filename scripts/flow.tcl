package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path key} {
    if {[catch {::json::json2dict [read_text $path]} metrics]} {
        fail "unreadable report $path"
    }
    if {![dict exists $metrics $key]} {
        fail "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "$key in $path is '$value'"
    }
    return $value
}

# SETUP
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/flow.tcl OUTPUT_FOLDER"
}
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not point at the flow"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize [lindex $argv 0]]
set flow_home [file normalize $env(FLOW_HOME)]
if {[string first $flow_home/ $out/] == 0} {
    fail "the output folder must lie outside $flow_home"
}
set threads 4
set flow_minutes 30

foreach folder {logs objects reports results} {
    file delete -force $out/$folder
}
file mkdir $out
set stage ihp-sg13g2/jh_sequencer/base
set results $out/results/$stage
set logs $out/logs/$stage

# STOCK FLOW
set start [clock seconds]
set command [list timeout [expr {$flow_minutes * 60}] make -C $flow_home \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$out NUM_CORES=$threads]
if {[catch {exec {*}$command >& $out/flow.log}]} {
    fail "the flow stopped, see $out/flow.log"
}
puts stderr "flow: $out/flow.log, [expr {[clock seconds] - $start}] s"

# MERGED FIGURES
set setup [metric $logs/6_report.json finish__timing__setup__ws]
set hold [metric $logs/6_report.json finish__timing__hold__ws]
set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "route violations '$violations' is not a count"
}

# PER CORNER
# The stock reports merge the corners, so each corner is timed again from the routed database.
set platform $flow_home/platforms/ihp-sg13g2
set script [open $out/corner_slack_sta.tcl w]
puts $script [string map [list @PLATFORM@ $platform @RESULTS@ $results @OUT@ $out] {
define_corners slow fast
read_liberty -corner slow @PLATFORM@/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @PLATFORM@/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db @RESULTS@/6_final.odb
read_sdc @RESULTS@/6_final.sdc
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef

set report [open @OUT@/corner_slack.txt w]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner]
        if {[llength $paths] == 0} {
            error "no $check path at $corner"
        }
        set slack [get_property [lindex $paths 0] slack]
        puts $report [format "%s %s_slack_ns = %.3f" $corner $check $slack]
    }
}
close $report
}]
close $script
file delete $out/corner_slack.txt
set command [list timeout 300 openroad -no_init -no_splash -exit -threads $threads \
    $out/corner_slack_sta.tcl]
if {[catch {exec {*}$command >& $out/corner_slack.log}]} {
    fail "per-corner timing failed, see $out/corner_slack.log"
}
set corners {}
foreach line [split [string trim [read_text $out/corner_slack.txt]] \n] {
    if {![regexp {^(slow|fast) (setup|hold)_slack_ns = (-?[0-9.]+)$} $line -> corner check slack]} {
        fail "unparsed line '$line' in $out/corner_slack.txt"
    }
    dict set corners $corner $check $slack
    puts stderr "flow: $line"
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists $corners $corner $check]} {
            fail "no $corner $check slack in $out/corner_slack.txt"
        }
    }
}

# The merged figure should be the worse corner.
foreach {check merged} [list setup $setup hold $hold] {
    set worst [expr {min([dict get $corners slow $check], [dict get $corners fast $check])}]
    if {abs($worst - $merged) > 0.005} {
        puts stderr [format "flow: merged %s slack %.3f ns differs from the worst corner, %.3f ns" \
            $check $merged $worst]
    }
}

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"

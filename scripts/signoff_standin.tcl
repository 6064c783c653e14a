#!/usr/bin/env tclsh
# Stands in for the parts of a signoff run that signoff 1.6c leaves unjudged when its spec
# check stops at a row whose out_of_reach entries it cannot read as files (the 'tool:' rows
# of signoff/pending). It judges nothing itself: it reads what signoff wrote in that same run.
#
#   - spec/table.md, which signoff writes with every row's status before it judges the rows:
#     each row must be met, unless it is a stretch row or stands on the pending list;
#   - faults/NAME/run/report.json, the run of the spec check on the copy with the planted
#     fault, which signoff makes before it compares with the clean run: the row that the
#     fault names must fail there, and must be met in the clean table.
#
# Usage: tclsh scripts/signoff_standin.tcl CONFIG RUN_FOLDER PENDING
# from the project's root. Exit 0 when every row and fault holds, 1 when one does not, and 2
# when something can't be read (a missing file, an unread line or status, a row or fault
# that is not in the run).

proc fail {message} {
    puts stderr "signoff_standin: $message"
    exit 2
}

if {[llength $argv] != 3} {
    fail "usage: signoff_standin.tcl CONFIG RUN_FOLDER PENDING"
}
lassign $argv config folder pending_path
source [file join [file dirname [info script]] measure_support.tcl]
source [file join [file dirname [info script]] config_tables.tcl]
package require json

# CONFIGURATION: the rows with their names and texts, the faults, and the pending rows

if {[catch {config_tables $config {spec fault}} tables]} {
    fail $tables
}
set name [file rootname [file tail $config]]
set rows [dict get $tables spec]
set faults [dict get $tables fault]
if {[llength $rows] == 0} {
    fail "$config: no \[\[spec\]\] row"
}

# A pending key NAME:spec:ROW leaves ROW open; other keys are for other checks or configurations
set open_rows {}
foreach line [split [read_file $pending_path] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[string first "$name:spec:" $line] == 0 && [regexp {^\S+:spec:(\S+)\s} $line -> row]} {
        lappend open_rows $row
    }
}

# The table names a row by its about, or by its name where it has none
set by_text {}
foreach row $rows {
    set text [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $by_text $text]} {
        fail "$config: rows [dict get $by_text $text] and [dict get $row name] have the same text"
    }
    dict set by_text $text [dict get $row name]
}

# SPEC TABLE

set table_path [file join $folder spec table.md]
set lines [split [string trim [read_file $table_path]] \n]
if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
    fail "$table_path: not the header of signoff's table of rows"
}
# Lines are printed only once everything has been read, so that a run that can't be read prints none
set report {}
set status_of {}
set failed 0
set number 2
foreach line [lrange $lines 2 end] {
    incr number
    # A | inside a cell is written \|
    set escaped [string map {"\\|" \x01} $line]
    if {![regexp {^\| (.*) \|$} $escaped -> inner]} {
        fail "$table_path:$number: not a row of the table"
    }
    set cells [lmap cell [split [string map {" | " \x02} $inner] \x02] {string map {\x01 |} $cell}]
    if {[llength $cells] != 8} {
        fail "$table_path:$number: [llength $cells] cells, not 8"
    }
    lassign $cells text limit worst unit where least greatest status
    if {![dict exists $by_text $text]} {
        fail "$table_path:$number: no row of $config has the text '$text'"
    }
    set row [dict get $by_text $text]
    if {[dict exists $status_of $row]} {
        fail "$table_path:$number: row $row is in the table twice"
    }
    if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status -> word]} {
        fail "$table_path:$number: unread status '$status'"
    }
    dict set status_of $row $word
    set worst [expr {$worst eq "" ? "no value ($limit)" : "[concat $worst $unit] at $where ($limit)"}]
    if {[string match "*(stretch)" $status]} {
        lappend report "row $row: $status, $worst; a stretch row gates nothing"
    } elseif {$word eq "met"} {
        lappend report "row $row: $status, $worst"
    } elseif {$row in $open_rows} {
        lappend report "row $row: $status, $worst; open on $pending_path"
    } else {
        lappend report "row $row: FAILED, $status, $worst"
        incr failed
    }
}
foreach row $rows {
    if {![dict exists $status_of [dict get $row name]]} {
        fail "$table_path: row [dict get $row name] is not in the table"
    }
}

# PLANTED FAULTS

foreach fault $faults {
    set fault_name [dict get $fault name]
    if {![dict exists $fault fails] || ![regexp {^spec:([\w.+-]+)$} [dict get $fault fails] -> row]} {
        fail "fault $fault_name: only a fault that fails a spec row can be read here"
    }
    if {![dict exists $status_of $row]} {
        fail "fault $fault_name: its row $row is not in $table_path"
    }
    set report_path [file join $folder faults $fault_name run report.json]
    if {[catch {json::json2dict [read_file $report_path]} run_report]} {
        fail "$report_path: not JSON ($run_report)"
    }
    if {[catch {dict get $run_report checks spec items} items]} {
        fail "$report_path: no items of the spec check"
    }
    set found ""
    foreach item $items {
        if {[catch {dict exists $item name} named] || !$named || ![dict exists $item status]} {
            fail "$report_path: an item of the spec check has no name or status"
        }
        if {[dict get $item name] eq $row} {
            set found [dict get $item status]
        }
    }
    if {$found eq ""} {
        fail "$report_path: no item $row"
    }
    if {$found eq "fail" && [dict get $status_of $row] eq "met"} {
        lappend report "fault $fault_name: caught, $row fails with the fault and is met without it"
    } else {
        lappend report "fault $fault_name: NOT CAUGHT, $row is $found with the fault and [dict get $status_of $row] without it"
        incr failed
    }
}

set judged "[llength $rows] rows and [llength $faults] faults"
puts [join $report \n]
if {$failed} {
    puts "STANDIN FAIL: $failed of $judged"
    exit 1
}
puts "STANDIN PASS: $judged"

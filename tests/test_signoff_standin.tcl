# Tests of scripts/signoff_standin.tcl on the run folder of tests/cases/signoff_standin,
# and on copies of it with one thing changed each.
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts signoff_standin.tcl]
set cases [file join $root tests cases signoff_standin]
source [file join $root tests harness.tcl]

# The configuration's include is read from the project's root, as signoff reads it
cd $root
set config [file join $cases standin.toml]
set pending [file join $cases pending]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the run folder with the file at relative path changed by string map
set work [file join $root build tests signoff_standin]
proc variant {name relative mapping} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::cases run] $folder
    if {$relative ne ""} {
        set path [file join $folder $relative]
        set text [read_text $path]
        set changed [string map $mapping $text]
        if {$changed eq $text} {
            error "variant $name changes nothing in $relative"
        }
        write $path $changed
    }
    return $folder
}

proc standin {folder {pending_path ""}} {
    if {$pending_path eq ""} {
        set pending_path $::pending
    }
    return [run $::config $folder $pending_path]
}

proc check_lines {label result code expected} {
    check "$label exit code" {[dict get $result code] == $code} "[dict get $result code] [dict get $result message]"
    set output [dict get $result output]
    foreach line $expected {
        check "$label prints '$line'" {[lsearch -exact [split $output \n] $line] >= 0} $output
    }
}

set table spec/table.md
set gain_report faults/halved_gain/run/report.json
set counter_report faults/stuck_counter/run/report.json

# A RUN THAT HOLDS
# The out-of-reach row stands on the pending list, the stretch row gates nothing, the
# row of another configuration is not read, and a | in a row's text is read as text
check_lines good [standin [variant good "" {}]] 0 [list \
    "row gain: met on the schematic, 0.081 % at slow_hot (at most 1)" \
    "row model_match: missed on the schematic, 3.68 dB at fast_cold (at most 3); open on [file join $cases pending]" \
    "row range: missed (stretch), 0.9 V at typ (at least 1); a stretch row gates nothing" \
    "row counter: met, 0 at typ (at most 0)" \
    "fault halved_gain: caught, gain fails with the fault and is met without it" \
    "fault stuck_counter: caught, counter fails with the fault and is met without it" \
    "STANDIN PASS: 4 rows and 2 faults"]

# MISSES
check_lines "missed row" [standin [variant missed_row $table {"| 0 |  | typ | 0 | 0 | met |" "| 1 |  | typ | 1 | 1 | missed |"}]] 1 {
    "row counter: FAILED, missed, 1 at typ (at most 0)"
    "fault stuck_counter: NOT CAUGHT, counter is fail with the fault and missed without it"
    "STANDIN FAIL: 2 of 4 rows and 2 faults"
}
check_lines "not measured" [standin [variant not_measured $table {"| 0.081 | % | slow_hot | 0.026 | 0.081 | met on the schematic |" "|  | % |  |  |  | not measured |"}]] 1 {
    "row gain: FAILED, not measured, no value (at most 1)"
}
set no_pending [file join $work no_pending]
write $no_pending "standin:spec:run  tool: the spec check stops at model_match\n"
check_lines "row not pending" [standin [variant not_pending "" {}] $no_pending] 1 {
    "row model_match: FAILED, missed on the schematic, 3.68 dB at fast_cold (at most 3)"
    "STANDIN FAIL: 1 of 4 rows and 2 faults"
}
check_lines "fault passes" [standin [variant fault_passes $gain_report {{"name": "gain", "status": "fail"} {"name": "gain", "status": "pass"}}]] 1 {
    "fault halved_gain: NOT CAUGHT, gain is pass with the fault and met without it"
    "fault stuck_counter: caught, counter fails with the fault and is met without it"
}
check_lines "fault errs" [standin [variant fault_errs $counter_report {{"name": "counter", "status": "fail"} {"name": "counter", "status": "error"}}]] 1 {
    "fault stuck_counter: NOT CAUGHT, counter is error with the fault and met without it"
}

# RUNS THAT CAN'T BE READ
proc without {name relative} {
    set folder [variant $name "" {}]
    file delete [file join $folder $relative]
    return $folder
}

check_refused "no table" [standin [without no_table $table]] "table.md: cannot open"
check_refused "no fault report" [standin [without no_report $counter_report]] "stuck_counter/run/report.json: cannot open"
check_refused "no pending list" [standin [variant no_pending_list "" {}] [file join $work nothing]] "nothing: cannot open"
check_refused "no configuration" [run [file join $cases nothing.toml] [variant no_config "" {}] $pending] "nothing.toml:0: cannot open"
check_refused "other header" [standin [variant header $table {"| Row | Limit |" "| Row | Bound |"}]] "not the header"
check_refused "garbled line" [standin [variant garbled $table {"| counter | at most 0 | 0 |  | typ | 0 | 0 | met |" "| counter at most 0 met"}]] "table.md:6: not a row of the table"
check_refused "seven cells" [standin [variant seven $table {"| counter | at most 0 | 0 |  | typ | 0 | 0 | met |" "| counter | at most 0 | 0 | typ | 0 | 0 | met |"}]] "table.md:6: 7 cells, not 8"
check_refused "unknown status" [standin [variant status $table {"| 0 | met |" "| 0 | passed |"}]] "table.md:6: unread status 'passed'"
check_refused "unknown row" [standin [variant unknown $table {"| counter |" "| counters |"}]] "no row of [file join $cases standin.toml] has the text 'counters'"
check_refused "missing row" [standin [variant missing $table {"| counter | at most 0 | 0 |  | typ | 0 | 0 | met |\n" ""}]] "row counter is not in the table"
check_refused "row twice" [standin [variant twice $table {"| range |" "| counter |"}]] "table.md:6: row counter is in the table twice"
check_refused "garbled report" [standin [variant report_garbled $gain_report {"\"verdict\": \"FAIL\"" "\"verdict\": FAIL\""}]] "halved_gain/run/report.json: not JSON"
check_refused "no spec items" [standin [variant report_no_items $gain_report {"\"items\"" "\"entries\""}]] "halved_gain/run/report.json: no items of the spec check"
check_refused "no fault item" [standin [variant report_no_item $gain_report {"\"name\": \"gain\"" "\"name\": \"gains\""}]] "halved_gain/run/report.json: no item gain"
check_refused "nameless item" [standin [variant report_nameless $gain_report {"\"name\": \"gain\", " ""}]] "an item of the spec check has no name or status"
set garbled_config [file join $work garbled.toml]
write $garbled_config "[read_text $config]\nfails spec:gain\n"
check_refused "garbled configuration" [run $garbled_config [variant garbled_config "" {}] $pending] "garbled.toml:30: not a header or a key = value line"
set open_array [file join $work open_array.toml]
write $open_array "[read_text $config]\nfails = \[\"spec:gain\",\n"
check_refused "open array" [run $open_array [variant open_array "" {}] $pending] "open_array.toml:30: an array is not closed"
check_refused "usage" [run $config] usage

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

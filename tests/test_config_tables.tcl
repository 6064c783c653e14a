#!/usr/bin/env tclsh
# Tests of scripts/config_tables.tcl, the reader of signoff configurations that
# scripts/crossed.tcl uses, on the small configurations in tests/cases/config_tables.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts config_tables.tcl]
# Includes are read from the current folder, as signoff reads them from the project's root
cd [file join $root tests cases config_tables]

proc names {entries} {
    return [lmap entry $entries {dict get $entry name}]
}

# READING
# Includes before the first header come first, in their order; the include under [block] is
# not followed, and [block] itself is not a [[table]]
set tables [config_tables top.toml {corner spec}]
set corners [dict get $tables corner]
set specs [dict get $tables spec]
check "corner order" {[names $corners] eq {fast typ slow}} [names $corners]
check "spec order" {[lmap entry $specs {dict get $entry id}] eq {offset gain}} $specs
check "no other table" {[dict keys $tables] eq {corner spec}} [dict keys $tables]
set typ [lindex $corners 1]
check "bare value" {[dict get $typ vdd] eq "1.2"} $typ
check "inline table as its text" {[dict get $typ params] eq "{vddd = 1.2}"} $typ
set gain [lindex $specs 1]
check "value before a comment" {[dict get $gain max] eq "0.5"} $gain
check "escaped string" {[dict get $gain about] eq {gain "error" at typ}} $gain
check "array across lines with a comment line" {[dict get $gain fails] eq {a b}} $gain
check "included entry" {[dict get [lindex $specs 0] max] eq "6"} [lindex $specs 0]
check "keys of an entry" {[lsort [dict keys $gain]] eq {about fails id max}} $gain

# A table that the configuration lacks is empty, not missing
set tables [config_tables part.toml {corner spec}]
check "absent table" {[dict get $tables corner] eq {}} $tables

# REFUSALS
# Each must raise with -errorcode CONFIG and name the file and line
proc check_refusal {label path message} {
    set code [catch {config_tables $path {corner spec}} reason options]
    check "$label raised" {$code == 1} $reason
    check "$label error code" {[dict get $options -errorcode] eq "CONFIG"} [dict get $options -errorcode]
    check "$label message" {$reason eq $message} "'$reason'"
}
check_refusal "missing file" nothing.toml "nothing.toml:0: cannot open"
check_refusal "missing include" absent_include.toml "absent.toml:0: cannot open"
check_refusal "garbled line" garbled.toml "garbled.toml:3: not a header or a key = value line"
check_refusal "unclosed array" open_array.toml "open_array.toml:2: an array is not closed"
check_refusal "text after a value" trailing.toml "trailing.toml:2: text after the value"
check_refusal "text after an array across lines" trailing_array.toml "trailing_array.toml:4: text after the value"
check_refusal "elements without a comma" no_comma.toml "no_comma.toml:2: an array element is followed by neither , nor \]"
check_refusal "elements without a comma across lines" no_comma_across.toml "no_comma_across.toml:3: an array element is followed by neither , nor \]"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

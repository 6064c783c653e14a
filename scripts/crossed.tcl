#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "crossed: $message"
    exit 2
}

if {[llength $argv] < 4} {
    fail "usage: crossed.tcl CONFIG FOLDER BENCHES CROSSING ?CROSSING ...?"
}
lassign $argv config folder benches
set crossings [lrange $argv 3 end]

# CONFIGURATION

# Only the [[corner]] and [[spec]] tables are read, and every include before the first
# table header is followed
source [file join [file dirname [info script]] config_tables.tcl]
if {[catch {config_tables $config {corner spec}} found]} {
    fail $found
}
set tables(corner) [dict get $found corner]
set tables(spec) [dict get $found spec]

proc corner_of {name} {
    foreach corner $::tables(corner) {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "there is no corner $name in the configuration"
}

proc rows_of {bench figure} {
    set found {}
    foreach row $::tables(spec) {
        if {[dict exists $row figure] && [string match "$bench.$figure" [dict get $row figure]]} {
            lappend found $row
        }
    }
    return $found
}

proc limit_of {row} {
    set words {}
    foreach {key word} {min "at least" max "at most"} {
        if {[dict exists $row $key]} {
            lappend words "$word [dict get $row $key]"
        }
    }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $words { and }]$unit ([dict get $row name])"
}

# SIGNOFF OUTPUT

# A summary line is "BENCH CROSSING: name=value, ..." or the reason that the run failed
proc read_log {path bench crossing} {
    set result [dict create figures {} rows {} fault ""]
    if {[catch {open $path r} channel]} {
        dict set result fault "no log $path"
        return $result
    }
    set text [read $channel]
    close $channel
    set summary ""
    foreach line [split $text \n] {
        if {[string first "$bench $crossing: " $line] == 0} {
            set summary [string range $line [string length "$bench $crossing: "] end]
        } elseif {[regexp {^row (\S+), ([^:]+):} $line -> row status]} {
            dict set result rows $row $status
        }
    }
    if {$summary eq ""} {
        set last [lindex [split [string trim $text] \n] end]
        dict set result fault "no summary line from signoff ([string range $last 0 160])"
        return $result
    }
    foreach item [split $summary ,] {
        if {![regexp {^\s*([A-Za-z_][\w.]*)=(\S+)$} $item -> name value]} {
            dict set result fault [string range $summary 0 200]
            dict set result figures {}
            return $result
        }
        dict set result figures $name $value
    }
    return $result
}

# TABLE

set lines {}
set failed 0
set missed 0

proc add {crossing bench figure value limit status} {
    lappend ::lines "| $crossing | $bench | $figure | $value | $limit | $status |"
}

foreach crossing $crossings {
    foreach bench $benches {
        set run [read_log [file join $folder $crossing $bench.log] $bench $crossing]

        # A run that failed fails every row of its bench
        if {[dict get $run fault] ne ""} {
            set reason [string map {| /} [dict get $run fault]]
            set rows [rows_of $bench *]
            foreach row $rows {
                add $crossing $bench [lindex [split [dict get $row figure] .] 1] $reason [limit_of $row] failed
                incr failed
            }
            if {$rows eq {}} {
                add $crossing $bench none $reason none failed
                incr failed
            }
            continue
        }

        dict for {figure value} [dict get $run figures] {
            set rows [rows_of $bench $figure]
            if {$value eq "none"} {
                add $crossing $bench $figure none [join [lmap row $rows {limit_of $row}] ", "] failed
                incr failed
                continue
            }
            if {$rows eq {}} {
                add $crossing $bench $figure $value none "no limit"
                continue
            }
            foreach row $rows {
                set name [dict get $row name]
                set limit [limit_of $row]
                if {![dict exists $run rows $name]} {
                    add $crossing $bench $figure $value $limit "failed, no verdict from signoff"
                    incr failed
                    continue
                }
                set status [dict get $run rows $name]

                # A row held to fewer corners is shown, but it does not bind at a crossing
                set binding [expr {![dict exists $row corners] || $crossing in [dict get $row corners]}]
                if {!$binding} {
                    append status ", row for [dict get $row corners] only"
                } elseif {[string match missed* $status]} {
                    incr missed
                } elseif {![string match met* $status]} {
                    set status "failed, $status"
                    incr failed
                }
                add $crossing $bench $figure $value $limit $status
            }
        }

        foreach row [rows_of $bench *] {
            set figure [lindex [split [dict get $row figure] .] 1]
            if {![dict exists $run figures $figure]} {
                add $crossing $bench $figure "not printed" [limit_of $row] failed
                incr failed
            }
        }
    }
}

# OUTPUT

set channel [open [file join $folder table.md] w]
puts $channel "| Crossing | Process | VDDA (V) | Temperature (C) | Resistors, capacitors, HBT |"
puts $channel "|---|---|---|---|---|"
foreach crossing $crossings {
    set corner [corner_of $crossing]
    set passives {}
    foreach part {res cap hbt} {
        lappend passives [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typ"}]
    }
    set passives [join $passives " / "]
    puts $channel "| $crossing | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
}
puts $channel ""
puts $channel "| Crossing | Bench | Figure | Value | Limit | Status |"
puts $channel "|---|---|---|---|---|---|"
puts $channel [join $lines \n]
close $channel

puts "crossed: [llength $lines] lines, $failed failed, $missed missed; table in [file join $folder table.md]"
exit [expr {$failed + $missed > 0}]

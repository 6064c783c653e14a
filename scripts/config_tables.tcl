# Reads the [[table]] entries of a signoff configuration, following every include, for the
# project's scripts. Only the TOML that the project's configurations use is read: headers,
# key = value lines, basic strings, arrays (also across lines), inline tables and bare
# values. A line that is none of these is an error, so that nothing is skipped unread.
#
# config_tables PATH NAMES returns a dict {name {entry entry ...}} for each name in NAMES,
# each entry a dict {key value}. A string is unquoted, an array is a Tcl list of its
# elements, and any other value is its text. Errors are raised with -errorcode CONFIG.

proc config_refuse {path number message} {
    return -code error -errorcode CONFIG "$path:$number: $message"
}

# One value at the start of text: returns {value rest}, or an error message as {"" "" message}
proc config_value {text} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> inner rest]} {
        return [list [subst -nocommands -novariables $inner] $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set text [string range $text 1 end]
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq "\]"} {
                return [list $items [string range $text 1 end]]
            }
            set found [config_value $text]
            if {[llength $found] == 3} {
                return $found
            }
            lassign $found item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string range $text 1 end]
            } elseif {[string index $text 0] ne "\]"} {
                return [list "" "" "an array element is followed by neither , nor \]"]
            }
        }
    }
    if {[regexp {^(\{[^\}]*\})(.*)$} $text -> inline rest]} {
        return [list $inline $rest]
    }
    if {[regexp {^([-+\w.:]+)(.*)$} $text -> bare rest]} {
        return [list $bare $rest]
    }
    return [list "" "" "no value can be read"]
}

proc config_tables {path names {tables {}}} {
    foreach name $names {
        if {![dict exists $tables $name]} {
            dict set tables $name {}
        }
    }
    if {[catch {open $path r} channel]} {
        config_refuse $path 0 "cannot open"
    }
    set lines [split [read $channel] \n]
    close $channel
    set table ""
    set top 1
    set entry {}
    set number 0
    set pending ""
    foreach line $lines {
        incr number
        if {$pending ne ""} {
            # An array opened on an earlier line, read again with each line added until it closes
            lassign $pending key text start
            append text " " [string trim $line]
            set pending [list $key $text $start]
            set found [config_value $text]
            if {[llength $found] == 2} {
                if {![regexp {^\s*(#.*)?$} [lindex $found 1]]} {
                    config_refuse $path $number "text after the value"
                }
                if {$table ne ""} {
                    dict set entry $key [lindex $found 0]
                }
                set pending ""
            }
            continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[(\[?)([\w.]+)\]?\]\s*(#.*)?$} $line -> double name]} {
            if {$table ne ""} {
                dict lappend tables $table $entry
            }
            set table [expr {$double ne "" && $name in $names ? $name : ""}]
            set top 0
            set entry {}
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            config_refuse $path $number "not a header or a key = value line"
        }
        set found [config_value $text]
        if {[llength $found] == 3 && [string index [string trimleft $text] 0] eq "\["} {
            # The array goes on over the next lines
            set pending [list $key $text $number]
            continue
        }
        if {[llength $found] == 3} {
            config_refuse $path $number [lindex $found 2]
        }
        lassign $found value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            config_refuse $path $number "text after the value"
        }
        if {$key eq "include" && $top} {
            foreach included [expr {[string index [string trimleft $text] 0] eq "\[" ? $value : [list $value]}] {
                set tables [config_tables $included $names $tables]
            }
        } elseif {$table ne ""} {
            dict set entry $key $value
        }
    }
    if {$pending ne ""} {
        config_refuse $path [lindex $pending 2] "an array is not closed"
    }
    if {$table ne ""} {
        dict lappend tables $table $entry
    }
    return $tables
}

# Reads the [[table]] entries of a signoff configuration, following every include, for the
# project's scripts. Only the TOML that the project's configurations use is read: headers,
# key = value lines, basic strings, arrays (also across lines, with whole-line comments
# between their elements), inline tables and bare values. A line that is none of these is
# an error, so that nothing is skipped unread. An include before the first table header is
# followed, whether its value is one path or an array of paths.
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
            if {$text eq ""} {
                return [list "" "" "an array is not closed"]
            }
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
            if {$text eq ""} {
                return [list "" "" "an array is not closed"]
            }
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
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$pending ne ""} {
            # An array opened on an earlier line gets this line added
            lassign $pending key text start
            append text " " $line
        } else {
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
            set start $number
        }
        set found [config_value $text]
        if {[lindex $found 2] eq "an array is not closed"} {
            # The array goes on over the next lines, and is read again with each one added
            set pending [list $key $text $start]
            continue
        }
        set pending ""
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

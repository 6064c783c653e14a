# Shared by the measurement scripts and the sfdr bench, each of which defines its own fail proc.

# Decimal notation only, because Tcl reads 010 as octal and accepts 0x10, nan and inf
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc parse_arguments {words names} {
    set options {}
    set files {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {$word in $names} {
            if {[llength $words] == 0} {
                fail "$word needs a value" 2
            }
            set words [lassign $words value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            fail "unknown option $word" 2
        } else {
            lappend files $word
        }
    }
    return [list $options $files]
}

proc require_options {mode options names} {
    foreach option $names {
        if {![dict exists $options $option]} {
            fail "$mode needs $option" 2
        }
    }
}

# Clamp at 300 dB so that an ideal or empty record still gives a figure that can be read
proc decibels {numerator denominator} {
    if {$numerator <= 0.0} {
        return -300.0
    }
    if {$denominator <= 0.0} {
        return 300.0
    }
    set level [expr {10.0 * log10($numerator / $denominator)}]
    return [expr {max(-300.0, min(300.0, $level))}]
}

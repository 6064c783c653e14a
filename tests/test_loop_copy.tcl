set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set cases [file join $root tests cases loop_copy]

# READING

# A line that cannot be read ends the comparison, because a copy that is only half read
# would pass on what was skipped.
proc refuse {path number message} {
    if {$number ne ""} {
        set path $path:$number
    }
    return -code error -errorcode {LOOP_COPY INPUT} "$path: $message"
}

# Lines as {number text}, with continuation lines joined and inline comments removed.
# Full comment lines are kept, because the deck declares its breaks in them.
proc read_lines {path} {
    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        refuse $path "" "cannot open: [string tolower $reason]"
    }
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] ne "*"} {
            regsub {(;|\s\$).*$} $line {} line
            set line [string trim $line]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                refuse $path $number "continuation line with nothing to continue"
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $line 1 end]"]
        } elseif {$line ne ""} {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Words split at blanks outside braces and quotes, with blanks around = removed
proc words {path number text} {
    regsub -all {\s*=\s*} $text = text
    set result {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "\{"} {
            incr depth
        } elseif {!$quoted && $char eq "\}"} {
            incr depth -1
            if {$depth < 0} {
                refuse $path $number "unbalanced braces"
            }
        }
        if {$depth == 0 && !$quoted && [string is space $char]} {
            if {$word ne ""} {
                lappend result $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$depth != 0 || $quoted} {
        refuse $path $number "unbalanced braces or quotes"
    }
    if {$word ne ""} {
        lappend result $word
    }
    return $result
}

# An element as a dict: line, cell (the last word before the parameters), nets and parameters
proc element {path number text} {
    set items [words $path $number [string tolower $text]]
    set positional {}
    set parameters {}
    foreach item [lrange $items 1 end] {
        if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $item -> key value]} {
            if {[dict exists $parameters $key]} {
                refuse $path $number "parameter $key given twice"
            }
            dict set parameters $key $value
        } elseif {[string first = $item] >= 0} {
            refuse $path $number "cannot read '$item'"
        } elseif {[dict size $parameters] > 0} {
            refuse $path $number "'$item' follows the parameters"
        } else {
            lappend positional $item
        }
    }
    if {[llength $positional] < 2} {
        refuse $path $number "an element needs at least one net and a cell"
    }
    return [dict create line $number cell [lindex $positional end] \
        nets [lrange $positional 0 end-1] parameters $parameters]
}

proc add_element {path number text elementsName} {
    upvar 1 $elementsName elements
    set name [string tolower [lindex [words $path $number $text] 0]]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        refuse $path $number "cannot read the element name '$name'"
    }
    if {[dict exists $elements $name]} {
        refuse $path $number "$name is given twice"
    }
    dict set elements $name [element $path $number $text]
}

# A break line is 'break INSTANCE NET NET', the instance, its net in the cell and its net in the copy
proc add_break {path number comment breaksName} {
    upvar 1 $breaksName breaks
    if {![regexp {^break\s+(\S+)\s+(\S+)\s+(\S+)$} [string tolower $comment] -> instance net replacement]} {
        refuse $path $number "a break line is 'break INSTANCE NET NET'"
    }
    set key [list $instance $net]
    if {[dict exists $breaks $key]} {
        refuse $path $number "break $instance $net is given twice"
    }
    dict set breaks $key [dict create net $replacement line $number]
}

# A copy of a cell inside the deck declares its breaks in its own body
proc read_cell {path name} {
    set ports {}
    set elements {}
    set breaks {}
    set inside 0
    set closed 0
    foreach entry [read_lines $path] {
        lassign $entry number text
        set first [string tolower [lindex [split $text] 0]]
        if {[string index $text 0] eq "*"} {
            set comment [string trim [string range $text 1 end]]
            if {$inside && [lindex [split $comment] 0] eq "break"} {
                add_break $path $number $comment breaks
            }
            continue
        }
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex [words $path $number $text] 1]] eq $name} {
                set inside 1
                foreach port [lrange [words $path $number [string tolower $text]] 2 end] {
                    if {$port eq "params:" || [string first = $port] >= 0} {
                        break
                    }
                    lappend ports $port
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {[string index $first 0] eq "."} {
            refuse $path $number "$first inside $name is not read by the comparison"
        }
        add_element $path $number $text elements
    }
    if {!$inside} {
        refuse $path "" "no .subckt $name"
    }
    if {!$closed} {
        refuse $path "" ".subckt $name has no .ends"
    }
    if {[llength $ports] == 0 || [dict size $elements] == 0} {
        refuse $path "" ".subckt $name has no ports or no instances"
    }
    return [dict create ports $ports elements $elements breaks $breaks]
}

# The copy is the deck section that holds the break lines ('* break INSTANCE NET NET'),
# from its heading in capitals to the next heading or dot line. Only that section is read
# as elements, because the rest of the deck holds control lines. Subcircuits of the deck
# are skipped here and read by name when a wrap or copy line names them.
proc read_copy {path} {
    set sections {{}}
    set breaks {}
    set wraps {}
    set copies {}
    set break_sections {}
    set inside 0
    foreach entry [lrange [read_lines $path] 1 end] {
        lassign $entry number text
        set first [string tolower [lindex [split $text] 0]]
        if {$inside} {
            if {$first eq ".ends"} {
                set inside 0
            }
            continue
        }
        if {$first eq ".subckt"} {
            set inside 1
            lappend sections {}
            continue
        }
        set heading [expr {[llength $sections] - 1}]
        if {[string index $text 0] eq "*"} {
            set comment [string trim [string range $text 1 end]]
            if {[regexp {[A-Z]} $comment] && ![regexp {[a-z]} $comment]} {
                lappend sections {}
            } elseif {[lindex [split $comment] 0] in {wrap copy}} {
                # wrap INSTANCE CELL WRAPPER, or copy INSTANCE CELL SUBCIRCUIT
                set keyword [lindex [split $comment] 0]
                lassign [dict get {wrap {wraps wrapper WRAPPER} copy {copies copy SUBCIRCUIT}} $keyword] table field word
                if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)$} [string tolower $comment] -> instance cell name]} {
                    refuse $path $number "a $keyword line is '$keyword INSTANCE CELL $word'"
                }
                if {[dict exists [set $table] $instance]} {
                    refuse $path $number "$keyword $instance is given twice"
                }
                dict set $table $instance [dict create cell $cell $field $name line $number]
            } elseif {[lindex [split $comment] 0] eq "break"} {
                add_break $path $number $comment breaks
                if {$heading ni $break_sections} {
                    lappend break_sections $heading
                }
            }
        } elseif {[string index $text 0] eq "."} {
            lappend sections {}
        } else {
            lset sections $heading [linsert [lindex $sections $heading] end $entry]
        }
    }
    if {[llength $break_sections] == 0} {
        refuse $path "" "no break lines, so the copy cannot be found"
    }
    if {[llength $break_sections] > 1} {
        refuse $path "" "break lines in more than one section"
    }
    set elements {}
    foreach entry [lindex $sections [lindex $break_sections 0]] {
        add_element $path {*}$entry elements
    }
    if {$inside} {
        refuse $path "" "a .subckt has no .ends"
    }
    foreach instance [dict keys $copies] {
        if {[dict exists $wraps $instance]} {
            refuse $path [dict get $copies $instance line] "$instance is both wrapped and copied"
        }
    }
    return [dict create elements $elements breaks $breaks wraps $wraps copies $copies]
}

# COMPARISON

# SPICE numbers with scale suffixes, so that 10u and 10e-6 agree
proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa - - suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

proc same_value {first second} {
    set a [number $first]
    set b [number $second]
    if {$a ne "" && $b ne ""} {
        return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
    }
    return [expr {[string map {" " ""} $first] eq [string map {" " ""} $second]}]
}

# Nets of a cell that are not its ports
proc internal_nets {ports elements} {
    set internal {}
    dict for {instance element} $elements {
        foreach net [dict get $element nets] {
            if {$net ni $ports && $net ni $internal} {
                lappend internal $net
            }
        }
    }
    return $internal
}

proc check_breaks {name ports internal originals breaks} {
    set problems {}
    dict for {key declared} $breaks {
        lassign $key instance net
        set replacement [dict get $declared net]
        set line [dict get $declared line]
        if {![dict exists $originals $instance]} {
            lappend problems "$instance: break at line $line names an instance that $name does not have"
        } elseif {$net ni [dict get $originals $instance nets]} {
            lappend problems "$instance: break at line $line names $net, which is not on $instance in $name"
        }
        if {$replacement in $ports || $replacement in $internal} {
            lappend problems "$instance: break at line $line replaces $net with $replacement, which is a net of $name"
        }
    }
    return $problems
}

# Every instance of the cell against its copy. port_nets gives the net of the copy that
# stands for each port, and shorted the ports that the copy joins to a wrong net.
proc compare_elements {name ports originals copies breaks port_nets shorted} {
    set problems {}
    dict for {instance original} $originals {
        if {![dict exists $copies $instance]} {
            lappend problems "$instance: in $name but missing from the copy"
            continue
        }
        set copied [dict get $copies $instance]
        set at "line [dict get $copied line]"
        if {[dict get $original cell] ne [dict get $copied cell]} {
            lappend problems "$instance ($at): cell [dict get $original cell] in $name, [dict get $copied cell] in the copy"
        }
        set parameters [dict get $original parameters]
        set copied_parameters [dict get $copied parameters]
        foreach key [lsort -unique [concat [dict keys $parameters] [dict keys $copied_parameters]]] {
            if {![dict exists $copied_parameters $key]} {
                lappend problems "$instance ($at): $key=[dict get $parameters $key] in $name, absent from the copy"
            } elseif {![dict exists $parameters $key]} {
                lappend problems "$instance ($at): $key=[dict get $copied_parameters $key] in the copy, absent from $name"
            } elseif {![same_value [dict get $parameters $key] [dict get $copied_parameters $key]]} {
                lappend problems "$instance ($at): $key=[dict get $parameters $key] in $name, $key=[dict get $copied_parameters $key] in the copy"
            }
        }
        set nets [dict get $original nets]
        set copied_nets [dict get $copied nets]
        if {[llength $nets] != [llength $copied_nets]} {
            lappend problems "$instance ($at): [llength $nets] nets in $name, [llength $copied_nets] in the copy"
            continue
        }
        set pin 0
        foreach net $nets copied_net $copied_nets {
            incr pin
            if {[dict exists $breaks [list $instance $net]]} {
                set expected [dict get $breaks [list $instance $net] net]
                set reason "$net in $name, broken to $expected"
            } elseif {[dict exists $shorted $net]} {
                lappend problems "$instance ($at): pin $pin is port $net of $name, but $copied_net in the copy,\
                    [dict get $shorted $net]"
                continue
            } elseif {$net in $ports} {
                set expected [dict get $port_nets $net]
                if {$expected eq $net} {
                    set reason "port $net of $name"
                } else {
                    set reason "port $net of $name, on $expected elsewhere in the copy"
                }
            } else {
                set expected $net
                set reason "$net in $name"
            }
            if {$copied_net ne $expected} {
                lappend problems "$instance ($at): pin $pin is $reason, but $copied_net in the copy"
            }
        }
    }
    dict for {instance copied} $copies {
        if {![dict exists $originals $instance]} {
            lappend problems "$instance (line [dict get $copied line]): in the copy but not in $name"
        }
    }
    return $problems
}

# A subcircuit of the deck that stands for a cell one level down. It keeps the cell's
# ports in order, so the only differences allowed are its own breaks.
proc compare_subcircuit {cell_path deck_path copy_name} {
    set name [file rootname [file tail $cell_path]]
    set cell [read_cell $cell_path $name]
    set copy [read_cell $deck_path $copy_name]
    set ports [dict get $cell ports]
    set originals [dict get $cell elements]
    set breaks [dict get $copy breaks]
    if {[dict get $copy ports] ne $ports} {
        return [list "ports are '$ports' in $name, '[dict get $copy ports]' in $copy_name"]
    }
    set port_nets {}
    foreach port $ports {
        dict set port_nets $port $port
    }
    set problems [check_breaks $name $ports [internal_nets $ports $originals] $originals $breaks]
    lappend problems {*}[compare_elements $name $ports $originals [dict get $copy elements] $breaks $port_nets {}]
    return $problems
}

proc compare {cell_path deck_path} {
    set name [file rootname [file tail $cell_path]]
    set cell [read_cell $cell_path $name]
    set copy [read_copy $deck_path]
    set ports [dict get $cell ports]
    set originals [dict get $cell elements]
    set copies [dict get $copy elements]
    set breaks [dict get $copy breaks]
    set wraps [dict get $copy wraps]
    set problems {}

    # Wrappers
    # A wrapped instance holds the cell one level down, in a subcircuit of the deck that
    # passes its ports straight through, so that probes keep the cell's inner net names.
    dict for {instance declared} $wraps {
        set line [dict get $declared line]
        set wrapper [dict get $declared wrapper]
        if {![dict exists $originals $instance]} {
            lappend problems "$instance: wrap at line $line names an instance that $name does not have"
            continue
        }
        if {[dict get $originals $instance cell] ne [dict get $declared cell]} {
            lappend problems "$instance: wrap at line $line names [dict get $declared cell], but $instance is\
                [dict get $originals $instance cell] in $name"
            continue
        }
        set body [read_cell $deck_path $wrapper]
        set inner [dict values [dict get $body elements]]
        if {[llength $inner] != 1 || [dict get [lindex $inner 0] cell] ne [dict get $declared cell]
                || [dict get [lindex $inner 0] nets] ne [dict get $body ports]
                || [dict size [dict get [lindex $inner 0] parameters]] > 0} {
            lappend problems "$instance: $wrapper must hold one [dict get $declared cell] on its own ports, in order"
            continue
        }
        if {[dict exists $copies $instance] && [dict get $copies $instance cell] eq $wrapper} {
            dict set copies $instance cell [dict get $declared cell]
        }
    }

    # Copies one level down
    # The cell of a copied instance is read from the folder of this cell.
    dict for {instance declared} [dict get $copy copies] {
        set line [dict get $declared line]
        set inner_cell [dict get $declared cell]
        set inner_copy [dict get $declared copy]
        if {![dict exists $originals $instance]} {
            lappend problems "$instance: copy at line $line names an instance that $name does not have"
            continue
        }
        if {[dict get $originals $instance cell] ne $inner_cell} {
            lappend problems "$instance: copy at line $line names $inner_cell, but $instance is\
                [dict get $originals $instance cell] in $name"
            continue
        }
        set inner_path [file join [file dirname $cell_path] $inner_cell.spice]
        foreach problem [compare_subcircuit $inner_path $deck_path $inner_copy] {
            lappend problems "$instance, $inner_copy against $inner_cell: $problem"
        }
        if {[dict exists $copies $instance] && [dict get $copies $instance cell] eq $inner_copy} {
            dict set copies $instance cell $inner_cell
        }
    }

    set internal [internal_nets $ports $originals]
    lappend problems {*}[check_breaks $name $ports $internal $originals $breaks]

    # Expected net of every pin, with the ports' nets taken from the copy
    set tied {}
    dict for {instance original} $originals {
        if {![dict exists $copies $instance]} {
            continue
        }
        set nets [dict get $copies $instance nets]
        foreach net [dict get $original nets] copied $nets {
            if {$net in $ports && ![dict exists $breaks [list $instance $net]] && $copied ne ""} {
                dict lappend tied $net $copied
            }
        }
    }
    set replacements {}
    dict for {key declared} $breaks {
        lappend replacements [dict get $declared net]
    }
    set port_nets {}
    set shorted {}
    dict for {port uses} $tied {
        set counts {}
        foreach copied $uses {
            dict incr counts $copied
        }
        set chosen [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
        dict set port_nets $port $chosen
        if {$chosen in $internal} {
            dict set shorted $port "an internal net of $name"
        } elseif {$chosen in $replacements} {
            dict set shorted $port "a break net"
        } elseif {$chosen ne $port && $chosen in $ports} {
            dict set shorted $port "the name of another port of $name"
        }
    }

    lappend problems {*}[compare_elements $name $ports $originals $copies $breaks $port_nets $shorted]
    return $problems
}

# One comparison, exit 1 with a line for each difference
proc check_copy {cell_path deck_path} {
    if {[catch {compare $cell_path $deck_path} problems options]} {
        if {[dict get $options -errorcode] ne {LOOP_COPY INPUT}} {
            return -options $options $problems
        }
        puts stderr "loop copy: $problems"
        exit 1
    }
    foreach problem $problems {
        puts stderr "loop copy: $deck_path differs from $cell_path: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}

if {[llength $argv] == 2} {
    check_copy {*}$argv
}
if {[llength $argv] != 0} {
    puts stderr "usage: test_loop_copy.tcl ?CELL DECK?"
    exit 2
}

# HARNESS

source [file join $root tests harness.tcl]

proc run {cell deck} {
    set channel [open |[list [info nameofexecutable] $::script $cell $deck 2>@1] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} reason options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [dict create code $code output [string trim $output]]
}

# Each fragment must appear in the message
proc check_refused {label result args} {
    set output [dict get $result output]
    check "$label exit code" {[dict get $result code] == 1} "[dict get $result code]: $output"
    foreach fragment $args {
        check "$label message" {[string first $fragment $output] >= 0} "lacks '$fragment': $output"
    }
}

proc case {name} {
    return [file join $::cases $name]
}

# OWN CASES

set cell [case jh_sha.spice]
set result [run $cell [case copy.sp]]
check "good copy" {[dict get $result code] == 0 && [dict get $result output] eq ""} [dict get $result output]

check_refused "net changed" [run $cell [case net_changed.sp]] "xs2n (line 14): pin 2 is p1e in jh_sha, but p1 in the copy"
check_refused "instance missing" [run $cell [case instance_missing.sp]] "xwxn: in jh_sha but missing from the copy"
check_refused "parameter changed" [run $cell [case parameter_changed.sp]] "xs3n (line 17): w=40u in jh_sha, w=20u in the copy"
check_refused "port on an internal net" [run $cell [case port_internal.sp]] \
    "xcmfb (line 21): pin 4 is port vcm of jh_sha, but vbl in the copy, an internal net of jh_sha"
check_refused "break not made" [run $cell [case break_missing.sp]] \
    "xwcm (line 31): pin 1 is cmc in jh_sha, broken to cmcf, but cmc in the copy"
check_refused "stale instance" [run $cell [case extra_instance.sp]] "xwzz (line 34): in the copy but not in jh_sha"
check_refused "stale break" [run $cell [case stale_break.sp]] "xwzz: break at line 10 names an instance that jh_sha does not have"
check_refused "garbled copy" [run $cell [case garbled.sp]] "garbled.sp:19: unbalanced braces"
check_refused "garbled cell" [run [file join $cases garbled jh_sha.spice] [case copy.sp]] ".subckt jh_sha has no .ends"
set result [run $cell [case wrapped.sp]]
check "wrapped copy" {[dict get $result code] == 0 && [dict get $result output] eq ""} [dict get $result output]
check_refused "wrapper out of order" [run $cell [case wrap_out_of_order.sp]] \
    "xcore: jh_core_wrap must hold one jh_core on its own ports, in order"
check_refused "no break lines" [run $cell [case no_breaks.sp]] "no_breaks.sp: no break lines"
check_refused "missing copy" [run $cell [case absent.sp]] "absent.sp: cannot open"
check_refused "missing cell" [run [file join $cases absent jh_sha.spice] [case copy.sp]] "jh_sha.spice: cannot open"

# Amplifier copied one level down, compared with jh_ota.spice beside jh_sha.spice
set result [run $cell [case ota_copy.sp]]
check "amplifier copy" {[dict get $result code] == 0 && [dict get $result output] eq ""} [dict get $result output]
check_refused "amplifier size changed" [run $cell [case ota_parameter_changed.sp]] \
    "xota, jh_ota_loop against jh_ota: xmsr (line 38): l=4u in jh_ota, l=2u in the copy"
check_refused "amplifier device missing" [run $cell [case ota_instance_missing.sp]] \
    "xota, jh_ota_loop against jh_ota: xmsd: in jh_ota but missing from the copy"
check_refused "amplifier break not made" [run $cell [case ota_break_missing.sp]] \
    "xota, jh_ota_loop against jh_ota: xmsn (line 12): pin 2 is ncm in jh_ota, broken to ncmg, but ncm in the copy"
check_refused "amplifier ports reordered" [run $cell [case ota_ports_changed.sp]] \
    "xota, jh_ota_loop against jh_ota: ports are 'inp inn"
check_refused "amplifier copy not declared" [run $cell [case ota_undeclared.sp]] \
    "xota (line 62): cell jh_ota in jh_sha, jh_ota_loop in the copy"
check_refused "amplifier copy absent" [run $cell [case ota_copy_absent.sp]] "ota_copy_absent.sp: no .subckt jh_ota_probe"

# LOOP BENCH

set result [run [file join $root cells jh_sha.spice] [file join $root benches loop.sp]]
check "loop bench copies of jh_sha and jh_ota" {[dict get $result code] == 0 && [dict get $result output] eq ""} \
    "\n[dict get $result output]"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

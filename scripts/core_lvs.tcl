# netgen cannot evaluate the schematic's size expressions, so the schematic is flattened
# here with every size worked out before the match.

set top jh_core
set files {cells/jh_core.spice cells/jh_bootsw.spice cells/jh_bootcore.spice}
set folder build/layout
set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc fail {message} {
    puts stderr "core_lvs: $message"
    exit 1
}

# SCHEMATIC
proc number {word} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $word -> value suffix]} {
        return {}
    }
    set scale 1
    if {$suffix ne {}} { set scale [dict get $::scales [string tolower $suffix]] }
    expr {$value * $scale}
}

# A size: a number, a parameter, or an expression in braces over the parameters in scope
proc size {text scope} {
    set text [string trim $text "{}'\""]
    if {[set value [number $text]] ne {}} { return $value }
    set words [regexp -all -inline -nocase {[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpfa])?|[a-z_][a-z_0-9]*|[^a-z_0-9.]} $text]
    set expression {}
    foreach word $words {
        if {[regexp -nocase {^[0-9.]} $word]} {
            append expression "([number $word])"
        } elseif {[regexp -nocase {^[a-z_]} $word] && [dict exists $scope [string tolower $word]]} {
            append expression "([dict get $scope [string tolower $word]])"
        } else {
            append expression $word
        }
    }
    if {[catch {expr $expression} value]} { fail "cannot evaluate the size $text" }
    return $value
}

proc read_cards {files} {
    set cards {}
    foreach file $files {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            set line [string trim [lindex [split $line ";"] 0]]
            if {$line eq {} || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }
        close $channel
    }
    return $cards
}

proc split_card {card} {
    set nodes {}
    set parameters {}
    foreach word [regexp -all -inline {\S+=\{[^\}]*\}|\S+} $card] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    list $nodes $parameters
}

set subcircuits {}
set current {}
foreach card [read_cards $files] {
    lassign [split_card $card] words parameters
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [string tolower [lindex $words 1]]
        dict set subcircuits $current [dict create ports [lrange $words 2 end] defaults $parameters body {}]
    } elseif {$keyword eq ".ends"} {
        set current {}
    } elseif {$current ne {}} {
        dict with subcircuits $current { lappend body $card }
    }
}
if {![dict exists $subcircuits $top]} { fail "no .subckt $top in the schematic" }

proc expand {name prefix nets scope} {
    set part [dict get $::subcircuits $name]
    set map {}
    foreach port [dict get $part ports] net $nets { dict set map $port $net }
    set lines {}
    foreach card [dict get $part body] {
        lassign [split_card $card] words parameters
        set instance [lindex $words 0]
        set model [string tolower [lindex $words end]]
        set here {}
        foreach node [lrange $words 1 end-1] {
            lappend here [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[dict exists $::subcircuits $model]} {
            set inner {}
            dict for {key value} [dict get $::subcircuits $model defaults] { dict set inner $key [size $value $scope] }
            dict for {key value} $parameters { dict set inner $key [size $value $scope] }
            lappend lines {*}[expand $model "$prefix$instance/" $here $inner]
        } else {
            set values {}
            dict for {key value} $parameters { lappend values "$key=[format %.6g [size $value $scope]]" }
            lappend lines "$prefix$instance [join $here] $model [join $values]"
        }
    }
    return $lines
}

set part [dict get $subcircuits $top]
set scope {}
dict for {key value} [dict get $part defaults] { dict set scope $key [size $value {}] }
set lines [expand $top {} [dict get $part ports] $scope]
set schematic $folder/${top}_schematic.spice
set channel [open $schematic w]
puts $channel "* $top, flattened with its sizes evaluated\n.subckt $top [join [dict get $part ports]]"
puts $channel [join [lmap line $lines { string map {/ _} $line }] \n]
puts $channel ".ends $top"
close $channel

# LAYOUT
# Devices shorted on every terminal are the dummy capacitors, which the schematic leaves out.
set layout $folder/${top}_lvs.spice
if {![file exists $layout]} { fail "no $layout: run make layout first" }
set channel [open $layout]
set kept {}
set dummies 0
foreach line [split [read $channel] \n] {
    if {[regexp {^X\S+ (\S+) (\S+) cap_cmim} $line -> a b] && $a eq $b} {
        incr dummies
        continue
    }
    lappend kept $line
}
close $channel
set netlist $folder/${top}_lvs_devices.spice
set channel [open $netlist w]
puts $channel [join $kept \n]
close $channel

# MATCH
set report $folder/${top}_lvs.report
file delete $report
catch {exec netgen -batch lvs "$netlist $top" "$schematic $top" scripts/core_lvs_setup.tcl $report 2>@1} log
if {![file exists $report]} { fail "netgen wrote no report: [string range $log end-400 end]" }
set channel [open $report]
set text "[read $channel]\n$log"
close $channel
if {![regexp {Final result:\s*Circuits match uniquely\.} $text] || [regexp {Property errors were found} $text]} {
    fail "the layout does not match the schematic, see $report"
}
if {![regexp {Cell pin lists are equivalent} $text]} { fail "the ports differ, see $report" }

# NET NAMES
# netgen pairs nets by topology alone. The benches probe the inner nets of the switches by
# name, so every device must also join the same named nets in both netlists.
proc connections {lines} {
    set found {}
    foreach line $lines {
        set words [lindex [split_card [string tolower [string map {/ .} $line]]] 0]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        set model [lindex $words end]
        set pins [lrange $words 1 end-1]
        if {$model eq "isolbox"} continue
        if {[string match *mos $model]} {
            lassign $pins drain gate source body
            set pins [list [lsort [list $drain $source]] $gate $body]
        }
        dict set found [list $model {*}$pins] 1
    }
    lsort [dict keys $found]
}

set drawn [connections $kept]
set wanted [connections $lines]
set missing {}
set extra {}
foreach item $wanted { if {$item ni $drawn} { lappend missing $item } }
foreach item $drawn { if {$item ni $wanted} { lappend extra $item } }
if {[llength $missing] || [llength $extra]} {
    fail "net names differ from the schematic: layout lacks [lrange $missing 0 3], has [lrange $extra 0 3]"
}
puts "core_lvs: $top matches its schematic, net names included ($dummies dummy capacitors left out, isolbox ignored)"

# Magic extracts no isolbox, so one is added to the simulated netlist for each nBuLay
# region, at its drawn size, with the body of that switch's main device as its p-well.

set folder [file normalize build/layout]
set ports {inp inn ap an xp xn en vdd vss}

# Inner nets of S1 as the benches probe them, from the labels in jh_bootsw
set probes {}
foreach switch {xinput_p xinput_n} {
    foreach net {gate boot_top boot_bottom pass_gate cascode enb enb_delayed en_delayed} {
        lappend probes $switch.xcore.$net
    }
}

proc nbulay {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area dnwell
    if {[lindex [what -list] 0] eq {}} { error "no nBuLay between y = $y0 and $y1" }
    lassign [select bbox] a b c d
    select clear
    list [expr {$c - $a}] [expr {$d - $b}]
}

# Magic writes the coupling capacitors in a different order and numbering on every run, and
# ngspice's pivoting follows the order, so a run could converge or not by chance. They are
# written sorted by their nets and renumbered.
proc canonical {text} {
    set capacitors {}
    set others {}
    set at -1
    foreach line [split $text \n] {
        if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {$at < 0} { set at [llength $others] }
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
        } else {
            lappend others $line
        }
    }
    if {$at < 0} { return $text }
    set lines {}
    set index 0
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend lines "C$index [join $capacitor]"
        incr index
    }
    return [join [linsert $others $at {*}$lines] \n]
}

proc extract_core {folder ports probes} {
    cd $folder
    gds read jh_core.gds
    if {[cellname list exists jh_core] == 0} { error "jh_core.gds holds no cell jh_core" }
    load jh_core
    select top cell
    flatten jh_core_flat
    load jh_core_flat

    # one switch south of the array (inn), its mirror image north of it (inp)
    select top cell
    lassign [box values] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    set wells [dict create inn [nbulay $x0 $y0 $x1 $middle] inp [nbulay $x0 $middle $x1 $y1]]

    # EXTRACTION
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    ext2spice lvs
    ext2spice -o jh_core_flat_lvs.spice
    ext2spice cthresh 0
    ext2spice -o jh_core_flat.spice

    # The labels name their nets, and those of the ports become the ports of jh_core.
    foreach {flat named} {jh_core_flat_lvs.spice jh_core_lvs.spice jh_core_flat.spice jh_core.spice} {
        set channel [open $flat]
        set text [read $channel]
        close $channel
        foreach name [concat $ports $probes] {
            if {![regexp "\\s[string map {. \\.} $name]\\s" $text]} {
                error "no net $name: its label is missing or off its metal"
            }
        }
        regsub {\.subckt jh_core_flat\s*\n} $text ".subckt jh_core [join $ports]\n" text
        set text [canonical $text]
        set channel [open $named w]
        puts -nonewline $channel $text
        close $channel
    }

    # ISOLBOX
    set bodies {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) \S+ (\S+) (\S+) sg13_lv_nmos} $line -> drain source body]} continue
        foreach {in plate} {inp ap inn an} {
            if {[lsort [list $drain $source]] eq [lsort [list $in $plate]]} { dict set bodies $in $body }
        }
    }
    if {[dict size $bodies] != 2 || [dict get $bodies inp] eq [dict get $bodies inn]} {
        error "cannot find one p-well for each main switch: $bodies"
    }
    set lines {}
    dict for {in size} $wells {
        lassign $size width height
        lappend lines [format "Xwell_%s %s vdd vss isolbox w=%.3fu l=%.3fu" $in [dict get $bodies $in] $width $height]
    }
    set text [regsub {\n\.ends} $text "\n[join $lines \n]\n.ends"]
    set channel [open jh_core.spice w]
    puts -nonewline $channel $text
    close $channel
    puts "core_extract: wrote $folder/jh_core.spice and $folder/jh_core_lvs.spice"
}

if {[catch {extract_core $folder $ports $probes} problem]} {
    puts stderr "core_extract: $problem"
    exit 1
}
quit -noprompt

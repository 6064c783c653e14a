file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
drc off

# HELPERS
proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via stack between metal levels from and to, with 0.4 um pads on the levels in between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} { patch m$level $x $y 0.4 0.4 }
        patch via$level $x $y 0.2 0.2
    }
}

# TRANSISTORS
# Every transistor is a kit generator cell with its own guard ring, centred at (x, y).
# The generator's w is per finger. Each entry keeps: model w nf x y rx ry.
proc transistor {name model w nf x y} {
    set rx [expr {0.845 + ($nf - 1) * 0.255}]
    set ry [expr {$w / 2.0 + 0.67}]
    box values [snap [expr {$x - $rx + 0.08}]] [snap [expr {$y - $ry + 0.08}]] \
        [snap [expr {$x - $rx + 0.08}]] [snap [expr {$y - $ry + 0.08}]]
    magic::gencell sg13g2::$model $name w $w l 0.13 nf $nf guard 1 conn_gates 1 doports 0
    dict set ::devices $name [list $model $w $nf $x $y $rx $ry]
}

proc field {name key} {
    lindex [dict get $::devices $name] [lsearch {model w nf x y rx ry} $key]
}

# x of source or drain stripe i (0 to nf)
proc stripe {name i} {
    expr {[field $name x] + ($i - [field $name nf] / 2.0) * 0.51}
}

# Join the even (drain) or odd (source) stripes with Metal3 at height dy, reaching x
proc strap {name parity dy {reach {}} {height 0.3}} {
    set nf [field $name nf]
    set y [expr {[field $name y] + $dy}]
    set xs {}
    for {set i $parity} {$i <= $nf} {incr i 2} { lappend xs [stripe $name $i] }
    if {$reach ne {}} { lappend xs $reach }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $height / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $height / 2.0}]
    for {set i $parity} {$i <= $nf} {incr i 2} { patch via2 [stripe $name $i] $y 0.2 0.2 }
    return $y
}

# Gate: Via2 on the lower Metal2 gate bar, returns the landing height.
# Single-finger bars are widened on Metal2 to reach the minimum area.
proc gate {name} {
    set x [field $name x]
    set y [expr {[field $name y] - [field $name w] / 2.0 - 0.22}]
    if {[field $name nf] == 1} {
        patch m2 $x $y 0.8 0.2
        patch m2 $x [expr {2 * [field $name y] - $y}] 0.8 0.2
    }
    patch m3 $x $y 0.8 0.2
    patch via2 $x $y 0.2 0.2
    return $y
}

# Tap on the north side of a guard ring, under a riser that passes it
proc ring_tap {name x} {
    tap $x [expr {[field $name y] + [field $name ry] - 0.16}]
}

proc tap {x inner} {
    set y [expr {$inner + 0.34}]
    rect m1 [expr {$x - 0.15}] $inner [expr {$x + 0.15}] [expr {$inner + 0.49}]
    stack $x $y 1 3
    patch m3 $x $y 0.4 0.4
    patch via3 $x $y 0.2 0.2
    return $y
}

# Devices of 0.3 um and 0.5 um leave no room for vias inside a guard ring, so they get none.
# Their source and drain pads are brought out sideways on Metal1 to via stacks at +-1.05 um.
proc small {name model w x y} {
    set dx [expr {[string match *pmos $model] ? 0.715 : 0.405}]
    box values [snap [expr {$x - $dx}]] [snap [expr {$y - $w / 2.0 - 0.37}]] \
        [snap [expr {$x - $dx}]] [snap [expr {$y - $w / 2.0 - 0.37}]]
    magic::gencell sg13g2::$model $name w $w l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 doports 0
    dict set ::devices $name [list $model $w 1 $x $y 1.25 [expr {$w / 2.0 + 0.6}]]
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.125}] [expr {$y - 0.08}] [expr {$x + $side * 1.2}] [expr {$y + 0.08}]
        patch m1 [expr {$x + $side * 1.05}] $y 0.3 0.3
        stack [expr {$x + $side * 1.05}] $y 1 3
        patch m3 [expr {$x + $side * 1.05}] $y 0.4 0.4
    }
}

# RISERS AND TRACKS
# Each net has one horizontal Metal3 track in the switch cell. Terminals reach it on
# vertical Metal4 risers, which cross other tracks without contact.
proc riser {net x y {width 0.2}} {
    dict lappend ::risers $net [list $x $y $width]
}

proc tracks {} {
    dict for {net list} $::risers {
        set yt [dict get $::track $net]
        set xs {}
        foreach item $list {
            lassign $item x y width
            lappend xs $x
            rect m4 [expr {$x - $width / 2.0}] [expr {min($y, $yt) - 0.15}] \
                [expr {$x + $width / 2.0}] [expr {max($y, $yt) + 0.15}]
            patch via3 $x $y 0.2 0.2
            patch via3 $x $yt 0.2 0.2
        }
        if {[dict exists $::reach $net]} { lappend xs {*}[dict get $::reach $net] }
        set half [expr {[dict exists $::wide $net] ? [dict get $::wide $net] / 2.0 : 0.2}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + $half}]
        if {$net in $::inner} { name_track $net $xs $yt }
    }
}

# Inner nets of the switch are labelled on their track, halfway along the widest gap
# between its vias, because Magic moves a label that sits on a contact. The text is the
# net's name in jh_bootsw (xcore.gate), so the flattened core names it as ngspice would
# name it in the schematic (xinput_p.xcore.gate).
set inner {gate boot_top boot_bottom pass_gate cascode enb enb_delayed en_delayed}

proc name_track {net xs y} {
    set xs [lsort -real -unique $xs]
    if {[llength $xs] < 2} { error "the track of $net has fewer than two vias" }
    set gap 0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > $gap} {
            set gap [expr {$b - $a}]
            set x [expr {($a + $b) / 2.0}]
        }
    }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label xcore.$net c m3
}

# Single-finger device: drain on stripe 0 (west), source on stripe 1 (east), gate from the
# lower bar. Risers run to the tracks of the nets given; a net equal to body taps the ring.
proc single {name drain gate_net source body} {
    set x [field $name x]
    set yd [strap $name 0 0.2 [expr {$x - 0.51}]]
    set ys [strap $name 1 -0.2 [expr {$x + 0.51}]]
    riser $gate_net $x [gate $name]
    foreach {net dx y} [list $drain -0.51 $yd $source 0.51 $ys] {
        if {$net eq $body} { ring_tap $name [expr {$x + $dx}] }
        riser $net [expr {$x + $dx}] $y
    }
}

# Two-finger device: drain on stripes 0 and 2, source on stripe 1
proc double {name drain gate_net source body} {
    set x [field $name x]
    set yd [strap $name 0 1.2]
    set ys [strap $name 1 -1.2 [expr {$x + 0.51}]]
    riser $gate_net $x [gate $name]
    if {$drain eq $body} { ring_tap $name [expr {$x - 0.51}] }
    if {$source eq $body} { ring_tap $name [expr {$x + 0.51}] }
    riser $drain [expr {$x - 0.51}] $yd
    riser $source [expr {$x + 0.51}] $ys
}

proc tiny {name drain gate_net source} {
    set x [field $name x]
    set y [field $name y]
    riser $gate_net $x [gate $name]
    riser $drain [expr {$x - 1.05}] $y
    riser $source [expr {$x + 1.05}] $y
}

# Place devices west to east from x, gap between footprints
proc row {x y gap list} {
    foreach item $list {
        lassign $item name model w nf
        set pmos [string match *pmos $model]
        if {$w < 1} {
            set half 1.45
        } else {
            set half [expr {0.845 + ($nf - 1) * 0.255 + ($pmos ? 0.38 : 0.1)}]
        }
        set x [expr {$x + $half}]
        if {$w < 1} { small $name $model $w $x $y } else { transistor $name $model $w $nf $x $y }
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# SWITCH
# jh_bootsw for w = 40u: jh_bootcore with fin = in and fout = out. Sizes from its schematic.
set switch_height 25.0

proc switch_cell {} {
    set ::devices {}
    set ::risers {}
    set ::reach {}
    set ::wide {}
    load jh_bootsw
    set yc 6.6
    set top $::switch_height

    # supply and enable straps on the west edge, continued by the core
    set ::strap [dict create vss {0 2.0} vdd {2.5 4.5} en {5.0 5.6}]
    dict for {net span} $::strap { rect m4 [lindex $span 0] 0 [lindex $span 1] $top }

    # tracks, south to north
    set ::track [dict create out [expr {$yc - 5.8}]]
    set y [expr {$yc + 6.0}]
    # the boosted nets lowest, so that their risers are short and cross few other tracks
    foreach net {gate boot_top boot_bottom pass_gate vss vdd en enb en_delayed enb_delayed cascode in} {
        dict set ::track $net $y
        set y [expr {$y + 1.0}]
    }
    dict set ::wide vss 0.6
    dict set ::wide vdd 0.6
    dict set ::wide out 0.6

    # drivers on vdd
    set west 7.0
    set east [row $west $yc 0.7 {
        {Xenb_p sg13_lv_pmos 5 1} {Xdelay_p sg13_lv_pmos 0.5 1}
        {Xdelayb_p sg13_lv_pmos 2.5 1} {Xpass_off sg13_lv_pmos 2.5 1}}]
    rect nwell $west [expr {$yc - 3.55}] $east [expr {$yc + 3.55}]
    single Xenb_p enb en vdd vdd
    tiny Xdelay_p en_delayed enb vdd
    single Xdelayb_p enb_delayed en_delayed vdd vdd
    single Xpass_off pass_gate en vdd vdd

    # drivers on vss
    set east [row [expr {$east + 1.5}] $yc 0.7 {
        {Xenb_n sg13_lv_nmos 2.5 1} {Xdelay_n sg13_lv_nmos 0.3 1}
        {Xdelayb_n sg13_lv_nmos 1.25 1} {Xdischarge sg13_lv_nmos 2.5 1}
        {Xbottom sg13_lv_nmos 5 2} {Xcascode sg13_lv_nmos 5 2}}]
    single Xenb_n enb en vss vss
    tiny Xdelay_n en_delayed enb vss
    single Xdelayb_n enb_delayed en_delayed vss vss
    single Xdischarge cascode enb vss vss
    double Xbottom boot_bottom enb_delayed vss vss
    double Xcascode cascode vdd gate vss

    # precharge and pass devices in their own n-well on boot_top
    set west [expr {$east + 2.5}]
    set east [row $west $yc 0.7 {{Xcharge sg13_lv_pmos 5 1} {Xpass sg13_lv_pmos 5 2}}]
    rect nwell $west [expr {$yc - 3.55}] $east [expr {$yc + 3.55}]
    single Xcharge vdd gate boot_top boot_top
    double Xpass gate pass_gate boot_top boot_top

    # isolated p-well on boot_bottom
    set west [expr {$east + 2.5 + 0.425}]
    set east [row [expr {$west + 1.3}] $yc 0.7 {
        {Xpass_on sg13_lv_nmos 2.5 1} {Xpass_hold sg13_lv_nmos 1.25 1}
        {Xclamp sg13_lv_nmos 5 1} {Xfollow_in sg13_lv_nmos 5 1}
        {Xswitch sg13_lv_nmos 5 8} {Xfollow_out sg13_lv_nmos 5 1}}]
    set east [expr {$east + 1.3}]
    set south [expr {$yc - 3.17 - 1.3}]
    set north [expr {$yc + 3.17 + 1.3}]
    rect pwell $west $south $east $north
    box values [snap $west] [snap $south] [snap $east] [snap $north]
    sg13g2::deep_nwell_draw
    box values [snap $west] [snap $south] [snap $east] [snap $north]
    box grow c 0.425
    paint dnwell
    set ::well [list [expr {$west - 0.425}] [expr {$south - 0.425}] [expr {$east + 0.425}] [expr {$north + 0.425}]]
    riser vdd [expr {$west + 0.6}] [tap [expr {$west + 0.6}] [expr {$north - 0.055}]]

    single Xpass_on pass_gate en boot_bottom boot_bottom
    single Xpass_hold pass_gate gate boot_bottom boot_bottom
    single Xclamp gate pass_gate boot_bottom boot_bottom
    single Xfollow_in boot_bottom gate in boot_bottom
    single Xfollow_out boot_bottom gate out boot_bottom

    # main switch: in on the odd stripes, out on the even ones, wide risers
    set x [field Xswitch x]
    set yin [strap Xswitch 1 1.2 {} 0.5]
    set yout [strap Xswitch 0 -1.2 {} 0.5]
    riser gate $x [gate Xswitch]
    foreach dx {-1.53 1.53} { riser in [expr {$x + $dx}] $yin 0.5 }
    set ::outs {}
    foreach dx {-1.02 1.02} {
        lappend ::outs [expr {$x + $dx}]
        riser out [expr {$x + $dx}] $yout 0.5
        rect m4 [expr {$x + $dx - 0.25}] 0 [expr {$x + $dx + 0.25}] [dict get $::track out]
    }
    rect m4 [expr {$x + 1.28}] [dict get $::track in] [expr {$x + 1.78}] $top
    set ::input [list [expr {$x + 1.53}] [expr {$top - 0.5}]]

    # bootstrap capacitor east of the well, bottom plate on Metal5, top plate on TopMetal1
    set side [snap [expr {sqrt(40 * 12.0)}]]  ;# 21.909 um in the schematic, on the 5 nm grid
    set plate [expr {[lindex $::well 2] + 2.5}]
    box values $plate 1.0 $plate 1.0
    magic::gencell sg13g2::cap_cmim Xboot w $side l $side doports 0
    set ybb [dict get $::track boot_bottom]
    set ybt [dict get $::track boot_top]
    dict set ::reach boot_bottom [expr {$plate + 0.3}]
    patch m4 [expr {$plate + 0.3}] $ybb 0.4 0.4
    patch via3 [expr {$plate + 0.3}] $ybb 0.2 0.2
    patch via4 [expr {$plate + 0.3}] $ybb 0.2 0.2
    set island [expr {$plate - 1.3}]
    dict set ::reach boot_top $island
    patch m5 $island $ybt 1.0 1.0
    rect m6 [expr {$plate - 2.0}] [expr {$ybt - 0.82}] [expr {$plate + 2.0}] [expr {$ybt + 0.82}]
    patch via5 $island $ybt 0.8 0.8
    patch m4 $island $ybt 0.4 0.4
    patch via3 $island $ybt 0.2 0.2
    patch via4 $island $ybt 0.2 0.2

    # strap ends of the tracks
    dict for {net span} $::strap {
        set xm [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        dict lappend ::reach $net $xm
        patch via3 $xm [dict get $::track $net] 0.2 0.2
    }

    tracks
    save jh_bootsw
}

# SAMPLING CAPACITORS
# Sixteen 125 fF units per side in an 8 x 4 array inside a ring of dummies, 14 um pitch.
# Columns run P N N P P N N P, so both sides share the centre on both axes. P columns
# leave north and N columns south, each on the mirror image of the other's route: bottom
# plates on Metal5 then Metal4 under the dummy, top plates on TopMetal1 then TopMetal2 over it.
# Grounded Metal5 and TopMetal1 shields run between all columns and hold the dummies.
set pitch 14.0
set columns {0 P N N P P N N P 0}

# The top plate contact covers half the unit's width (ccov 50), which keeps TopMetal1 4 um
# from the shields and takes about 18 fF off each of xp and xn.
proc unit {column row} {
    set x [expr {$::ax + $column * $::pitch}]
    set y [expr {$::ay + $row * $::pitch}]
    box values [snap [expr {$x - 5.14}]] [snap [expr {$y - 5.14}]] [snap [expr {$x - 5.14}]] [snap [expr {$y - 5.14}]]
    magic::gencell sg13g2::cap_cmim Xunit_${column}_$row w 9.08 l 9.08 ccov 50 doports 0
    return [list $x $y]
}

proc array_cell {} {
    load jh_core
    set ::ax 15.0
    set ::ay 36.2
    set last [expr {[llength $::columns] - 1}]
    set south [expr {$::ay - 5.14 - 5.0}]
    set north [expr {$::ay + 5 * $::pitch + 5.14 + 5.0}]
    set west [expr {$::ax - $::pitch / 2.0}]
    set east [expr {$::ax + $last * $::pitch + $::pitch / 2.0}]

    # shields and the grounded bars beyond the dummy rows
    for {set column 0} {$column <= $last + 1} {incr column} {
        set x [expr {$west + $column * $::pitch}]
        rect m5 [expr {$x - 0.6}] $south [expr {$x + 0.6}] $north
        rect m6 [expr {$x - 0.82}] $south [expr {$x + 0.82}] $north
    }
    foreach y0 [list $south [expr {$north - 4.0}]] {
        rect m5 0 $y0 [expr {$east + 0.6}] [expr {$y0 + 4.0}]
        rect m6 [expr {$west - 0.82}] $y0 [expr {$east + 0.82}] [expr {$y0 + 4.0}]
        patch via4 1.0 [expr {$y0 + 2.0}] 1.4 3.4
        for {set x [expr {$west + 0.5 * $::pitch}]} {$x < $east} {set x [expr {$x + $::pitch}]} {
            patch via5 $x [expr {$y0 + 2.0}] 3.0 3.0
        }
    }

    # buses: bottom plates on Metal4, top plates on TopMetal2, the Metal5 bar between them
    set span [list [expr {$::ax + $::pitch - 4.0}] [expr {$::ax + ($last - 1) * $::pitch + 4.0}]]
    foreach y0 [list $south [expr {$north - 4.0}]] {
        rect m4 [lindex $span 0] $y0 [lindex $span 1] [expr {$y0 + 4.0}]
        rect m7 [lindex $span 0] $y0 [lindex $span 1] [expr {$y0 + 4.0}]
    }

    for {set column 0} {$column <= $last} {incr column} {
        set kind [lindex $::columns $column]
        for {set row 0} {$row <= 5} {incr row} {
            lassign [unit $column $row] x y
            if {$kind eq "0" || $row == 0 || $row == 5} {
                rect m6 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + 6.5}] [expr {$y + 1.0}]
                rect m5 [expr {$x + 5.0}] [expr {$y - 1.0}] [expr {$x + 6.5}] [expr {$y + 1.0}]
            }
        }
        if {$kind eq "0"} continue

        # plate bars through the column, the bottom plate's on the west side
        set x [expr {$::ax + $column * $::pitch}]
        set y1 [expr {$::ay + $::pitch}]
        set y4 [expr {$::ay + 4 * $::pitch}]
        rect m5 [expr {$x - 4.0}] $y1 [expr {$x - 1.5}] $y4
        rect m6 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y4

        # exit through the dummy row: north for P, south for N
        if {$kind eq "P"} {
            set base $y4
            set dir 1
            set bus [expr {$north - 2.0}]
        } else {
            set base $y1
            set dir -1
            set bus [expr {$south + 2.0}]
        }
        rect m5 [expr {$x - 4.0}] $base [expr {$x - 1.5}] [expr {$base + $dir * 7.2}]
        patch via4 [expr {$x - 2.75}] [expr {$base + $dir * 6.2}] 2.1 1.6
        rect m4 [expr {$x - 4.0}] [expr {$base + $dir * 5.3}] [expr {$x - 1.5}] $bus
        rect m6 [expr {$x - 1.5}] $base [expr {$x + 1.5}] [expr {$base + $dir * 7.95}]
        patch via6 $x [expr {$base + $dir * 7.0}] 1.9 1.9
        rect m7 [expr {$x - 1.5}] [expr {$base + $dir * 6.0}] [expr {$x + 1.5}] $bus
    }
    set ::buses [dict create south $south north $north span $span]
}

# CORE
proc pin {name layer x y index} {
    patch $layer $x $y 0.6 0.6
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make $index
}

proc core {} {
    switch_cell
    array_cell
    set height $::switch_height
    set north [dict get $::buses north]
    set south [dict get $::buses south]
    set top [expr {$north + 1.0 + $height}]

    # P switch above the array, N switch below it upside down, outputs facing the array.
    # The instances carry the schematic's names, which prefix their inner nets on extraction.
    box values 0 [snap [expr {$north + 1.0}]] 0 [snap [expr {$north + 1.0}]]
    getcell jh_bootsw
    identify xinput_p
    box values 0 0 0 0
    getcell jh_bootsw
    identify xinput_n
    upsidedown
    select clear

    dict for {net span} $::strap { rect m4 [lindex $span 0] 0 [lindex $span 1] $top }
    foreach x $::outs {
        rect m4 [expr {$x - 0.25}] [expr {$north - 2.0}] [expr {$x + 0.25}] [expr {$north + 1.5}]
        rect m4 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] [expr {$south + 2.0}]
    }

    # PORTS
    lassign $::input x y
    set middle [expr {([lindex [dict get $::buses span] 0] + [lindex [dict get $::buses span] 1]) / 2.0}]
    pin inp m4 $x [expr {$north + 1.0 + $y}] 1
    pin inn m4 $x [expr {$height - $y}] 2
    pin ap m4 $middle [expr {$north - 2.0}] 3
    pin an m4 $middle [expr {$south + 2.0}] 4
    pin xp m7 [expr {$middle + 7.0}] [expr {$north - 2.0}] 5
    pin xn m7 [expr {$middle + 7.0}] [expr {$south + 2.0}] 6
    set index 7
    foreach net {en vdd vss} {
        lassign [dict get $::strap $net] x0 x1
        pin $net m4 [expr {($x0 + $x1) / 2.0}] [expr {$top / 2.0}] $index
        incr index
    }
    save jh_core
    gds write jh_core.gds
}

if {[catch core problem]} {
    puts stderr "jh_core: $problem"
    exit 1
}
quit -noprompt

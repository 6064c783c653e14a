#!/usr/bin/env tclsh
# Usage: tclsh scripts/area_estimate.tcl OUT_DIR, after make layout netlist

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "area_estimate: $message"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/area_estimate.tcl OUT_DIR"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder

# Spacing, wells, guard rings and wiring around the devices, an assumption for blocks not drawn
set layout_factor 2.0

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set core_gds [file join $root build layout jh_core.gds]
set sequencer [file join $root build flow jh_sequencer.spice]
foreach path [list $core_gds $sequencer] {
    if {![file exists $path]} {
        fail "$path is missing, run make layout netlist first"
    }
}

# FLAT NETLIST
# ngspice expands the top with every parameter evaluated, so no size is read by hand
set deck [file join $folder area.sp]
set channel [open $deck w]
puts $channel "* jiahold device areas"
puts $channel ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
puts $channel ".lib $kit/libs.tech/ngspice/models/cornerRES.lib res_typ"
puts $channel ".lib $kit/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
puts $channel ".lib $kit/libs.tech/ngspice/models/cornerDIO.lib dio_tt"
puts $channel ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
foreach cell {jh_bootcore jh_bootsw jh_core jh_ota_amp jh_ota_cmdet jh_ota_replica jh_ota_servo jh_cmfb jh_bias jh_testin jh_clkgen} {
    puts $channel ".include [file join $root cells $cell.spice]"
}
puts $channel ".include $sequencer"
puts $channel ".include [file join $root cells jiahold.spice]"
puts $channel "xtop inp inn outp outn vcm vrefp vrefn clk rst_n test_en test_done vdda vddd 0 jiahold"
puts $channel ".control"
puts $channel "listing expand > expanded.txt"
puts $channel "quit 0"
puts $channel ".endc"
puts $channel ".end"
close $channel

# The kit's compiled device models, loaded by a start-up file in the output folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
foreach model [lsort [glob -directory [file join $kit libs.tech ngspice osdi] *.osdi]] {
    puts $channel "osdi $model"
}
close $channel
set env(SPICE_USERINIT_DIR) $folder

cd $folder
file delete -force expanded.txt
if {[catch {exec ngspice -b $deck >& area.log}]} {
    fail "ngspice failed, see [file join $folder area.log]"
}
if {![file exists expanded.txt]} {
    fail "ngspice wrote no listing, see [file join $folder area.log]"
}

# DEVICE AREAS
# MOS: gate plus source and drain diffusion. MIM and rsil: drawn width by length.
proc number {line name} {
    if {![regexp "\\m$name=\\s*(\[-+0-9.eE\]+)" $line -> value] || ![string is double -strict $value]} {
        return {}
    }
    return $value
}

set areas [dict create core 0.0 sha 0.0 sequencer 0.0]
set counts [dict create core 0 sha 0 sequencer 0]
set channel [open expanded.txt r]
while {[gets $channel line] >= 0} {
    if {![regexp {^\s*\d+ : ([ncr])\.xtop\.(\S+)} $line -> kind path]} {
        continue
    }
    if {[string match xsequencer.* $path]} {
        set block sequencer
    } elseif {[string match xsha.xcore.* $path]} {
        set block core
    } else {
        set block sha
    }
    if {$kind eq "n" && [regexp {:sg13g2_lv_[np]mos_psp} $line]} {
        set values [lmap name {w l as ad} {number $line $name}]
        if {"" in $values} {
            fail "unreadable transistor: [string range $line 0 160]"
        }
        lassign $values width length source drain
        set area [expr {($width * $length + $source + $drain) * 1e12}]
    } elseif {$kind eq "c" && [string match *cmim_core* $line]} {
        set values [lmap name {w l} {number $line $name}]
        if {"" in $values} {
            fail "unreadable capacitor: [string range $line 0 160]"
        }
        set area [expr {[lindex $values 0] * [lindex $values 1]}]
    } elseif {$kind eq "n" && [string match *:rmod_rsil* $line]} {
        set values [lmap name {w l} {number $line $name}]
        if {"" in $values} {
            fail "unreadable resistor: [string range $line 0 160]"
        }
        set area [expr {[lindex $values 0] * [lindex $values 1] * 1e12}]
    } else {
        continue
    }
    dict set areas $block [expr {[dict get $areas $block] + $area}]
    dict incr counts $block
}
close $channel
if {[dict get $counts sha] == 0 || [dict get $counts core] == 0 || [dict get $counts sequencer] == 0} {
    fail "no devices found in a block: $counts"
}

# DRAWN AND PLACED AREAS
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script "import klayout.db as db; layout = db.Layout(); layout.read('$core_gds'); box = layout.top_cell().dbbox(); print(box.width() * box.height())"
if {[catch {exec $python -c $script} core_drawn] || ![string is double -strict $core_drawn]} {
    fail "cannot read the core's size from $core_gds: $core_drawn"
}
set config [open [file join $root flow config.mk] r]
set text [read $config]
close $config
if {![regexp {DIE_AREA\s*=\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)} $text -> x0 y0 x1 y1]} {
    fail "no DIE_AREA in flow/config.mk"
}
set sequencer_die [expr {($x1 - $x0) * ($y1 - $y0)}]

set sha_estimate [expr {$core_drawn + $layout_factor * [dict get $areas sha]}]
puts [format "core_devices_um2 = %.0f" [dict get $areas core]]
puts [format "core_drawn_um2 = %.0f" $core_drawn]
puts [format "sha_devices_um2 = %.0f" [dict get $areas sha]]
puts [format "sha_estimate_um2 = %.0f" $sha_estimate]
puts [format "sequencer_die_um2 = %.0f" $sequencer_die]
puts [format "jiahold_estimate_um2 = %.0f" [expr {$sha_estimate + $sequencer_die}]]

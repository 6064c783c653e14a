#!/usr/bin/env tclsh

set problems {}

proc report {name version} {
    puts [format "%-9s %s" $name $version]
}

proc problem {name message} {
    lappend ::problems "$name: $message"
}

# Output of a command with stdin closed, stderr included and its exit code ignored, because
# several tools print their version on stderr or exit non-zero after it
proc output_of {command} {
    catch {exec {*}$command << {} 2>@1} output
    return $output
}

# Version found by the pattern in the output of the command, or empty after a reported problem
proc tool_version {name command pattern} {
    if {[auto_execok [lindex $command 0]] eq ""} {
        problem $name "[lindex $command 0] is not on PATH"
        return {}
    }
    set output [output_of $command]
    if {![regexp -line -- $pattern $output -> version]} {
        set first [lindex [split [string trim $output] \n] 0]
        problem $name "no version in the output of '[join $command]': '$first'"
        return {}
    }
    return $version
}

proc check_tool {name command pattern} {
    set version [tool_version $name $command $pattern]
    if {$version ne ""} {
        report $name $version
    }
}

# KLayout for make area through the Python module, and for doc/jh_core.png through the
# binary, so either one counts and both are listed when present
proc check_klayout {} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    set parts {}
    if {[auto_execok $python] ne ""} {
        set output [output_of [list $python -c "import klayout.db; print('klayout', klayout.db.__version__)"]]
        if {[regexp -line {^klayout (\S+)$} $output -> version]} {
            lappend parts "$version (Python module of $python)"
        }
    }
    if {[auto_execok klayout] ne ""} {
        if {[regexp -line {^KLayout (\S+)} [output_of {klayout -v}] -> version]} {
            lappend parts "$version (klayout binary)"
        }
    }
    if {[llength $parts] == 0} {
        problem KLayout "neither the klayout module of $python nor a klayout binary gives a version"
    } else {
        report KLayout [join $parts ", "]
    }
}

# TOOLS

check_tool ngspice {ngspice -v} {ngspice-(\S+)}
check_tool Magic {magic --version} {^\s*([0-9]+\.[0-9]+\.[0-9]+)\s*$}
check_tool netgen {netgen -batch quit} {^Netgen ([0-9][0-9.]*)}
check_klayout
check_tool OpenROAD {openroad -version} {^\s*(\S+)\s*$}
check_tool Yosys {yosys -V} {^Yosys (\S+)}
check_tool iverilog {iverilog -V} {^Icarus Verilog version (\S+ \(\w+\))}
check_tool gnuplot {gnuplot --version} {^gnuplot (.+)$}

# TCL
if {[catch {package require tcllib} tcllib]} {
    problem Tcl "tcllib is not installed"
} else {
    report Tcl "[info patchlevel], tcllib $tcllib"
}

check_tool signoff {signoff --version} {^signoff (\S+)\s*$}

# KIT
# A kit installed from its repository has a git work tree. A kit copied without one, as the
# image installs it, is told apart by the head of its changelog and the standard cells' revision.
proc kit_version {kit} {
    if {[file exists [file join $kit .git]]} {
        set output [output_of [list git -C $kit describe --always --tags --dirty]]
        if {[regexp {^\S+$} [string trim $output]]} {
            return "git [string trim $output]"
        }
    }

    set parts {}
    foreach {path pattern label} {
        CHANGELOG.md {^## \[([^\]]+)\] - (\S+)} changelog
        libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt {^Revision\s*:\s*(\S+)\s*$\s*^Date\s*:\s*(.+?)\s*$} sg13g2_stdcell
    } {
        set full [file join $kit $path]
        if {[file readable $full]} {
            set channel [open $full r]
            set text [read $channel]
            close $channel
            if {[regexp -line -- $pattern $text -> name date]} {
                lappend parts "$label $name ($date)"
            }
        }
    }
    return [join $parts ", "]
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    problem kit "PDK_ROOT is not set"
} elseif {![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    problem kit "no ihp-sg13g2 under $env(PDK_ROOT)"
} else {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set version [kit_version $kit]
    if {$version eq ""} {
        problem kit "$kit has no git work tree, changelog heading or standard cell revision"
    } else {
        report kit "IHP SG13G2 in $kit, $version"
    }
}

# PROBLEMS

foreach message $problems {
    puts stderr "versions: $message"
}
exit [expr {[llength $problems] > 0}]

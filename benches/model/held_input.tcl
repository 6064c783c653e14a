# SAMPLES OF benches/model/held_fit.sp
namespace eval held_input {
    variable wake_up 12                 ;# samples before the fitted ones
    variable fitted 52
    variable seed 7919
    variable period 50.0e-9
    variable clock_fall 30.1e-9         ;# first clk fall, mid-edge
    variable reference 30.3e-9          ;# clk fall plus the model's SAMPLE_DELAY
    variable full_slope 27.1e6          ;# largest slope of the -1 dBFS tone (V/s)
    variable ramp_before 10.0e-9
    variable ramp_after 3.0e-9
    variable move_end 16.0e-9           ;# end of the move to the next track-start level
    variable start_still -23.0e-9       ;# end of the still input at the track start
    variable start_swing 0.35           ;# largest move from the track-start level to the ramp (V)
    variable reads {19.8e-9 21.8e-9 23.8e-9}
    variable span 0.5                   ;# differential limit of the input (V)

    # Full-scale samples at zero slope for the settling fit, by sample number
    variable full_scale {12 -0.5 25 0.5 40 0.5 55 -0.5}
}

# Park and Miller's minimal standard generator, so the sequence does not depend on
# the Tcl version
proc held_input::uniform {} {
    variable state
    set state [expr {(16807 * $state) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

# Level, slope and track-start level of every sample, wake-up included. A level is drawn
# over the range that keeps its whole ramp inside the span, and a track-start level within
# start_swing of the ramp's start, so the input moves no faster in track than the tone.
proc held_input::samples {} {
    variable wake_up
    variable fitted
    variable seed
    variable state
    variable full_slope
    variable ramp_before
    variable ramp_after
    variable span
    variable start_swing
    variable full_scale

    set state $seed
    set result {}
    for {set k 0} {$k < $wake_up + $fitted} {incr k} {
        set factor [lindex {-1.0 -0.5 0.0 0.5 1.0} [expr {int(5.0 * [uniform])}]]
        set slope [expr {$factor * $full_slope}]
        set low [expr {-$span + max($slope * $ramp_before, -$slope * $ramp_after)}]
        set high [expr {$span - max($slope * $ramp_after, -$slope * $ramp_before)}]
        set level [expr {$low + ($high - $low) * [uniform]}]
        if {[dict exists $full_scale $k]} {
            set level [dict get $full_scale $k]
            set slope 0.0
        }
        set ramp_start [expr {$level - $slope * $ramp_before}]
        set low [expr {max(-$span, $ramp_start - $start_swing)}]
        set high [expr {min($span, $ramp_start + $start_swing)}]
        set start [expr {$low + ($high - $low) * [uniform]}]
        lappend result [list $level $slope $start]
    }
    return $result
}

# Differential corners of the input: the track-start level, still across the clk rise, a
# move to the start of the ramp, the ramp through the sampling instant, and a move to the
# next track-start level while the switch is open
proc held_input::corners {samples} {
    variable period
    variable reference
    variable ramp_before
    variable ramp_after
    variable move_end
    variable start_still
    variable reads

    set corners [list 0.0 [lindex $samples 0 2]]
    set k 0
    foreach sample $samples {
        lassign $sample level slope start
        set instant [expr {$reference + $period * $k}]
        lappend corners [expr {$instant + $start_still}] $start
        lappend corners [expr {$instant - $ramp_before}] [expr {$level - $slope * $ramp_before}]
        set end [expr {$level + $slope * $ramp_after}]
        lappend corners [expr {$instant + $ramp_after}] $end
        if {$k + 1 < [llength $samples]} {
            set end [lindex $samples [expr {$k + 1}] 2]
        }
        lappend corners [expr {$instant + $move_end}] $end

        # Breakpoints at the reads, so each read falls on a solved time point
        foreach read $reads {
            lappend corners [expr {$instant + $read}] $end
        }
        incr k
    }
    return $corners
}

# Both sides around 0.6 V, each through its own PWL source
proc held_input::sources {samples} {
    set text ""
    foreach {name node sign} {vinp inps 1.0 vinn inns -1.0} {
        set points {}
        foreach {time level} [corners $samples] {
            lappend points [format "%.4fn %.9f" [expr {$time * 1e9}] [expr {0.6 + $sign * $level / 2.0}]]
        }
        append text "$name $node 0 pwl("
        set line ""
        foreach point $points {
            if {[string length $line] > 70} {
                append text "$line\n+"
                set line ""
            }
            append line " $point"
        }
        append text "$line)\n"
    }
    return $text
}

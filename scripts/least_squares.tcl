# Elimination needs no pivoting because the normal matrix is symmetric positive definite. A pivot
# under 1e-9 of its original diagonal leaves too few digits for a small tone, so it counts as singular
# and an empty list is returned.
proc solve_normal {matrix vector} {
    set size [llength $vector]
    set original $matrix
    for {set pivot_row 0} {$pivot_row < $size} {incr pivot_row} {
        set pivot [lindex $matrix $pivot_row $pivot_row]
        if {$pivot <= 1.0e-9 * [lindex $original $pivot_row $pivot_row]} {
            return {}
        }
        for {set row [expr {$pivot_row + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot_row] / $pivot}]
            for {set column $pivot_row} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot_row $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot_row]}]
        }
    }

    # Back substitution
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Coefficients of the basis functions that best fit the values, one row of basis values for each
# value, or an empty list when the fit is singular
proc least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach basis $rows value $values {
        for {set row 0} {$row < $size} {incr row} {
            set term [lindex $basis $row]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $term * [lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + $term * $value}]
        }
    }
    return [solve_normal $matrix $vector]
}

# Least squares through a singular value decomposition, for fits whose high-order terms the normal
# equations lose to rounding. Each basis column is scaled to unit length first, so the singular
# values compare the terms and not their units. Returns a dict with the coefficients, the ratio of
# the smallest singular value to the largest, and the weights of the terms in the weakest
# combination (all zero-length columns, when there are any).
proc least_squares_svd {rows values} {
    package require math::linearalgebra
    set size [llength [lindex $rows 0]]

    set lengths {}
    for {set column 0} {$column < $size} {incr column} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        lappend lengths [expr {sqrt($sum)}]
    }
    if {0.0 in $lengths} {
        set weights [lmap length $lengths {expr {$length == 0.0 ? 1.0 : 0.0}}]
        return [dict create coefficients {} ratio 0.0 weakest $weights]
    }
    set scaled [lmap row $rows {
        lmap term $row length $lengths {expr {$term / $length}}
    }]

    lassign [math::linearalgebra::determineSVD $scaled] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    set weakest [lsearch -exact -real $singular $smallest]
    set weights [lmap line $right {expr {abs([lindex $line $weakest])}}]
    if {$smallest <= 0.0} {
        return [dict create coefficients {} ratio 0.0 weakest $weights]
    }

    # Solution V S^-1 U' y, then back to the units of the basis
    set projections {}
    for {set index 0} {$index < $size} {incr index} {
        set sum 0.0
        foreach line $left value $values {
            set sum [expr {$sum + [lindex $line $index] * $value}]
        }
        lappend projections [expr {$sum / [lindex $singular $index]}]
    }
    set coefficients {}
    foreach line $right length $lengths {
        set sum 0.0
        foreach weight $line projection $projections {
            set sum [expr {$sum + $weight * $projection}]
        }
        lappend coefficients [expr {$sum / $length}]
    }
    return [dict create coefficients $coefficients ratio [expr {$smallest / $largest}] weakest $weights]
}

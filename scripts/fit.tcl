# Alcren least-squares fits

source [file join [file dirname [file normalize [info script]]] guard.tcl]

namespace eval ::alcren::fit {}

# Check that a value is a finite number
proc ::alcren::fit::number {value what} {
    if {![guard::is_number $value] || [catch {expr {double($value)}} number] || !(abs($number) < 1e30)} {
        error "$what is not a number: '$value'"
    }
    return $number
}

# Solve A x = b by Gaussian elimination with partial pivoting
proc ::alcren::fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "the matrix has [llength $matrix] rows for [llength $vector] unknowns"
    }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "a matrix row has [llength $row] columns instead of $size"
        }
        lappend rows [concat $row [list $value]]
    }

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        set scale 0.0
        foreach entry [lindex $rows $pivot] {
            set scale [expr {max($scale, abs($entry))}]
        }
        if {$scale == 0.0 || abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            error "the fit is singular: its basis functions are not independent on these points"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set top [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $top $column]}]
            set updated {}
            foreach entry [lindex $rows $row] upper $top {
                lappend updated [expr {$entry - $factor * $upper}]
            }
            lset rows $row $updated
        }
    }

    # Substitute back
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# Linear least squares: each sample is a list of basis values and the
# wanted value last; returns the coefficients and the largest residual
proc ::alcren::fit::least_squares {samples} {
    if {![llength $samples]} {
        error "no samples to fit"
    }
    set size [expr {[llength [lindex $samples 0]] - 1}]
    if {$size < 1} {
        error "a sample needs at least one basis value and a wanted value"
    }
    if {[llength $samples] < $size} {
        error "[llength $samples] samples cannot fix $size coefficients"
    }

    # Normal equations, with each column scaled to unit size to keep them
    # well conditioned for powers of temperature
    set scales [lrepeat $size 0.0]
    foreach sample $samples {
        if {[llength $sample] != $size + 1} {
            error "a sample has [llength $sample] values instead of [expr {$size + 1}]"
        }
        for {set index 0} {$index <= $size} {incr index} {
            number [lindex $sample $index] "sample value"
        }
        for {set index 0} {$index < $size} {incr index} {
            lset scales $index [expr {max([lindex $scales $index], abs([lindex $sample $index]))}]
        }
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat $size 0.0]
    }
    set vector [lrepeat $size 0.0]
    foreach sample $samples {
        set basis {}
        for {set index 0} {$index < $size} {incr index} {
            set scale [lindex $scales $index]
            lappend basis [expr {$scale > 0 ? [lindex $sample $index] / $scale : 0.0}]
        }
        set wanted [lindex $sample end]
        for {set row 0} {$row < $size} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $wanted}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] \
                    + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    set scaled [solve $matrix $vector]
    set coefficients {}
    foreach value $scaled scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }

    # Largest residual
    set largest 0.0
    foreach sample $samples {
        set estimate 0.0
        foreach basis [lrange $sample 0 end-1] coefficient $coefficients {
            set estimate [expr {$estimate + $basis * $coefficient}]
        }
        set largest [expr {max($largest, abs([lindex $sample end] - $estimate))}]
    }
    return [list $coefficients $largest]
}

# Polynomial in x of the given degree through points {x y}; returns the
# coefficients from the constant up and the largest residual
proc ::alcren::fit::polynomial {points degree} {
    if {![string is integer -strict $degree] || $degree < 0} {
        error "no polynomial degree '$degree'"
    }
    if {[llength $points] <= $degree} {
        error "[llength $points] points cannot fix a polynomial of degree $degree"
    }
    set samples {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point needs x and y: '$point'"
        }
        lassign $point x y
        set x [number $x "x"]
        set sample {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend sample [expr {$x ** $power}]
        }
        lappend sample [number $y "y"]
        lappend samples $sample
    }
    return [least_squares $samples]
}

# Value of a polynomial, constant first
proc ::alcren::fit::evaluate {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# ==============================================================================
# fingers.tcl  Exact finger arithmetic on the drawing grid
# ==============================================================================

package require Tcl 8.6
package provide zonal::fingers 0.1

# Sizes are held as integers of 0.0001 um, or as exact fractions where a
# quotient is involved, so that no grid decision ever rests on a float.
namespace eval zonal::fingers {
    variable grid           0.005
    variable unitsPerMicron 10000
    variable tolerance      1000000000  ;# per um: float noise up to 1e-9 um
}

# ------------------------------------------------------------------------------
# Exact decimals
# ------------------------------------------------------------------------------

# Returns {numerator denominator} with the denominator a power of ten.
proc zonal::fingers::fraction {value} {
    set pattern {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$}
    if {![regexp $pattern $value -> sign whole decimals exponent]
            || "$whole$decimals" eq ""} {
        error "\"$value\" is not a decimal number"
    }

    set digits [string trimleft $whole$decimals 0]
    if {$digits eq ""} {
        set digits 0
    }
    set scale [string length $decimals]
    if {$exponent ne ""} {
        set scale [expr {$scale - [scan $exponent %d]}]
    }

    set numerator [expr {$digits}]
    if {$sign eq "-"} {
        set numerator [expr {-$numerator}]
    }
    if {$scale < 0} {
        return [list [expr {$numerator * 10**(-$scale)}] 1]
    }
    return [list $numerator [expr {10**$scale}]]
}

# Value in integer units of 0.0001 um; finer digits are an error, not rounded.
proc zonal::fingers::units {value} {
    variable unitsPerMicron
    lassign [fraction $value] numerator denominator
    set scaled [expr {$numerator * $unitsPerMicron}]
    if {$scaled % $denominator != 0} {
        error "$value has digits below 0.0001 um"
    }
    return [expr {$scaled / $denominator}]
}

# Exact text of a number of units, trailing zeros trimmed.
proc zonal::fingers::text {units} {
    variable unitsPerMicron
    set sign [expr {$units < 0 ? "-" : ""}]
    set magnitude [expr {abs($units)}]
    set whole [expr {$magnitude / $unitsPerMicron}]
    set rest [::format %04d [expr {$magnitude % $unitsPerMicron}]]
    set rest [string trimright $rest 0]
    if {$rest eq ""} {
        return $sign$whole
    }
    return $sign$whole.$rest
}

proc zonal::fingers::gridUnits {} {
    variable grid
    set step [units $grid]
    if {$step <= 0} {
        error "grid $grid is not positive"
    }
    return $step
}

proc zonal::fingers::onGrid {value} {
    if {[catch {units $value} count]} {
        return 0
    }
    return [expr {$count % [gridUnits] == 0}]
}

# ------------------------------------------------------------------------------
# Grid steps of a fraction
# ------------------------------------------------------------------------------

# Number of grid steps in numerator/denominator um, rounded in the given
# direction.  A quotient that arrives as a float, such as 0.63/3, carries
# noise far below the grid, so a value within 1e-9 um of a grid line is
# taken as on it rather than pushed to the next step.
proc zonal::fingers::steps {numerator denominator direction} {
    variable unitsPerMicron
    variable tolerance
    set top [expr {$numerator * $unitsPerMicron}]
    set bottom [expr {$denominator * [gridUnits]}]

    set nearest [expr {(2 * $top + $bottom) / (2 * $bottom)}]
    set error [expr {abs($top - $nearest * $bottom)}]
    if {$error * $tolerance <= $denominator * $unitsPerMicron} {
        return $nearest
    }

    if {$direction eq "up"} {
        return [expr {-((-$top) / $bottom)}]
    }
    return [expr {$top / $bottom}]
}

# ------------------------------------------------------------------------------
# Public arithmetic
# ------------------------------------------------------------------------------

proc zonal::fingers::format {value} {
    variable tolerance
    if {[catch {fraction $value} parts]} {
        error "\"$value\" is not a number"
    }
    lassign $parts numerator denominator
    set thousandths [expr {(2000 * $numerator + $denominator) / (2 * $denominator)}]
    set error [expr {abs(1000 * $numerator - $thousandths * $denominator)}]
    if {$error * $tolerance > 1000 * $denominator} {
        error "$value is not a grid value: it has more than three decimals"
    }
    return [text [expr {$thousandths * 10}]]
}

proc zonal::fingers::snap {width} {
    lassign [fraction $width] numerator denominator
    return [text [expr {[steps $numerator $denominator up] * [gridUnits]}]]
}

proc zonal::fingers::total {fingers width} {
    variable grid
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers $fingers is not an integer >= 1"
    }
    if {![onGrid $width]} {
        error "finger width $width is off the $grid grid"
    }
    return [text [expr {$fingers * [units $width]}]]
}

# Least finger count whose snapped width fits under maximum.  A total
# between one widest finger and two narrowest fingers has no drawing.
proc zonal::fingers::fold {total maximum minimum} {
    variable unitsPerMicron
    lassign [fraction $total] totalTop totalBottom
    lassign [fraction $maximum] maximumTop maximumBottom
    lassign [fraction $minimum] minimumTop minimumBottom
    set step [gridUnits]

    if {$totalTop <= 0} {
        error "total width $total is not positive"
    }
    set widest [steps $maximumTop $maximumBottom down]
    if {$widest < 1} {
        error "maximum finger width $maximum is below one grid step"
    }

    set fingers [expr {
        -((-$totalTop * $unitsPerMicron) / ($totalBottom * $widest * $step))
    }]
    while {$fingers > 1
            && [steps $totalTop [expr {$totalBottom * ($fingers - 1)}] up] <= $widest} {
        incr fingers -1
    }
    set width [expr {[steps $totalTop [expr {$totalBottom * $fingers}] up] * $step}]

    if {$width * $minimumBottom < $minimumTop * $unitsPerMicron} {
        if {$fingers == 1} {
            error "total width $total is narrower than one finger of $minimum"
        }
        set fewer [expr {$fingers - 1}]
        error "total width $total cannot be folded between $minimum and\
               $maximum: $fewer [Plural $fewer finger] would be too wide and\
               $fingers fingers of [text $width] are too narrow"
    }
    return [list $fingers [text $width]]
}

proc zonal::fingers::Plural {count word} {
    return [expr {$count == 1 ? $word : "${word}s"}]
}

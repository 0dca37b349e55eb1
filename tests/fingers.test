# ==============================================================================
# fingers.test  Finger arithmetic on the drawing grid
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# ------------------------------------------------------------------------------
# format
# ------------------------------------------------------------------------------

test fingers-1.1 {canonical text of grid values} -body {
    lmap value {1.0 0.595 0.42 0.150 3 10 -0.19 0 .5} {zonal::fingers::format $value}
} -result {1 0.595 0.42 0.15 3 10 -0.19 0 0.5}

test fingers-1.2 {float noise is absorbed} -body {
    list [zonal::fingers::format [expr {0.63 / 3}]] \
         [zonal::fingers::format [expr {0.1 + 0.2}]]
} -result {0.21 0.3}

test fingers-1.3 {a fourth decimal is refused} -body {
    zonal::fingers::format 0.4225
} -returnCodes error -result {0.4225 is not a grid value: it has more than three decimals}

test fingers-1.4 {text that is not a number} -body {
    zonal::fingers::format wide
} -returnCodes error -result {"wide" is not a number}

# ------------------------------------------------------------------------------
# snap and total
# ------------------------------------------------------------------------------

test fingers-2.1 {snap rounds up to the grid} -body {
    lmap value {0.29 0.291 0.2951 0.42 0.4201 0.001} {zonal::fingers::snap $value}
} -result {0.29 0.295 0.3 0.42 0.425 0.005}

test fingers-2.2 {snap keeps a float quotient that lands on the grid} -body {
    zonal::fingers::snap [expr {0.63 / 3}]
} -result 0.21

test fingers-2.3 {total of fingers} -body {
    list [zonal::fingers::total 3 0.595] [zonal::fingers::total 1 0.42] \
         [zonal::fingers::total 4 0.5]
} -result {1.785 0.42 2}

test fingers-2.4 {total refuses an off-grid width} -body {
    zonal::fingers::total 2 0.4225
} -returnCodes error -result {finger width 0.4225 is off the 0.005 grid}

test fingers-2.5 {total refuses zero fingers} -body {
    zonal::fingers::total 0 0.42
} -returnCodes error -result {fingers 0 is not an integer >= 1}

# ------------------------------------------------------------------------------
# fold
# ------------------------------------------------------------------------------

test fingers-3.1 {two narrowest fingers} -body {
    zonal::fingers::fold 0.84 0.52 0.42
} -result {2 0.42}

test fingers-3.2 {between one widest and two narrowest fingers} -body {
    zonal::fingers::fold 0.58 0.52 0.42
} -returnCodes error -result {total width 0.58 cannot be folded between 0.42\
    and 0.52: 1 finger would be too wide and 2 fingers of 0.29 are too narrow}

test fingers-3.3 {the gap ends where two narrowest fingers begin} -body {
    list [zonal::fingers::fold 0.52 0.52 0.42] \
         [refusal {zonal::fingers::fold 0.525 0.52 0.42}] \
         [refusal {zonal::fingers::fold 0.83 0.52 0.42}] \
         [zonal::fingers::fold 0.835 0.52 0.42]
} -result {{1 0.52}\
    {total width 0.525 cannot be folded between 0.42 and 0.52: 1 finger would be too wide and 2 fingers of 0.265 are too narrow}\
    {total width 0.83 cannot be folded between 0.42 and 0.52: 1 finger would be too wide and 2 fingers of 0.415 are too narrow}\
    {2 0.42}}

test fingers-3.4 {the inverter pull-up folds back to its start} -body {
    zonal::fingers::fold [zonal::fingers::total 3 0.595] 0.665 0.42
} -result {3 0.595}

test fingers-3.5 {least fingers, with the width snapped up} -body {
    list [zonal::fingers::fold 1.0 0.52 0.42] [zonal::fingers::fold 2.0 0.655 0.42]
} -result {{2 0.5} {4 0.5}}

test fingers-3.6 {a total under one narrowest finger} -body {
    zonal::fingers::fold 0.3 0.52 0.42
} -returnCodes error -result {total width 0.3 is narrower than one finger of 0.42}

test fingers-3.7 {float noise in the total does not add a finger} -body {
    zonal::fingers::fold [expr {0.52 * 2 + 1e-13}] 0.52 0.42
} -result {2 0.52}

test fingers-3.8 {an off-grid maximum is floored to the grid} -body {
    zonal::fingers::fold 1.04 0.524 0.42
} -result {2 0.52}

# ------------------------------------------------------------------------------
# Exact units
# ------------------------------------------------------------------------------

test fingers-4.1 {units are exact and refuse finer digits} -body {
    list [zonal::fingers::units 0.4225] [zonal::fingers::units 0.42000] \
         [zonal::fingers::units 08] [refusal {zonal::fingers::units 0.42001}]
} -result {4225 4200 80000 {0.42001 has digits below 0.0001 um}}

test fingers-4.2 {onGrid} -body {
    lmap value {0.42 0.4225 0.425 0.42001 wide} {zonal::fingers::onGrid $value}
} -result {1 0 1 0 0}

finish

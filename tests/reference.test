# ==============================================================================
# reference.test  Balance bisection and the choice of the reference
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::reference 0.1

set limits [zonal::topology::limits $template]
set start [zonal::decision::start [zonal::topology::read cells/zo_inv_1.tcl $template]]
set asked {}

# Thresholds of a made-up inverter: FORMULA of the pfet's fingers F and
# finger width W in um.  Every asked size is kept, in order.
proc model {formula decision} {
    global asked
    set F [dict get $decision groups p fingers]
    set W [dict get $decision groups p finger_width]
    lappend asked "${F}x$W"
    return [expr $formula]
}

proc balanced {formula} {
    global asked start limits
    set asked {}
    lassign [zonal::reference::balance $start 0.5 $limits [list model $formula]] decision vm
    list [zonal::reference::Pfet $decision] [format %.4f $vm] \
        [dict get $decision groups n length] [dict get $decision source]
}

# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

test reference-balance-1 {the fewest fingers, then the 0.01 um finger width nearest the target} -body {
    list [balanced {0.3 + 0.1 * $F * $W}] $asked
} -result {{{3 x 0.67} 0.5010 0.5 reference} {1x0.83 2x0.83 3x0.83 3x0.42 3x0.62 3x0.72 3x0.67 3x0.64 3x0.65 3x0.66}}

test reference-balance-2 {a widest finger inside the window and below the target is taken} -body {
    balanced {0.3 + 0.23 * $W}
} -result {{1 x 0.83} 0.4909 0.5 reference}

test reference-balance-3 {a threshold exactly at the window's edge is balanced} -body {
    list [balanced {0.51}] [balanced {0.49}]
} -result {{{1 x 0.42} 0.5100 0.5 reference} {{1 x 0.83} 0.4900 0.5 reference}}

test reference-balance-4 {just past the window's edge, with both ends named} -body {
    refusal {balanced {0.5101}}
} -result {no balanced pfet at Ln 0.5: the bracket from 1 x 0.42 um at 0.5101 to 1 x 0.83 um at 0.5101 VDD holds no threshold within the window}

test reference-balance-5 {a finger count that jumps over the window names both ends} -body {
    refusal {balanced {$F == 1 ? 0.3 + 0.18 * $W : 0.53 + 0.05 * ($W - 0.42)}}
} -result {no balanced pfet at Ln 0.5: the bracket from 1 x 0.83 um at 0.4494 to 2 x 0.42 um at 0.5300 VDD holds no threshold within the window}

test reference-balance-6 {a step inside one finger count names both ends of the last bracket} -body {
    refusal {balanced {$W < 0.6 ? 0.48 : 0.52}}
} -result {no balanced pfet at Ln 0.5: the bracket from 1 x 0.59 um at 0.4800 to 1 x 0.6 um at 0.5200 VDD holds no threshold within the window}

test reference-balance-7 {no finger count reaching the window is refused} -body {
    refusal {balanced {0.2}}
} -result {no pfet of up to 20 fingers reaches the window at Ln 0.5: 20 x 0.83 gives 0.2000}

test reference-balance-8 {a garbled threshold is refused} -body {
    refusal {balanced {"none"}}
} -result {the threshold of 1 x 0.83 um is "none", not a number}

# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

proc outcome {length area leakage majnArea majnLeakage {feasible 1}} {
    set result [dict create length $length area $area leakage $leakage]
    if {$feasible} {
        dict set result majn [dict create outcome feasible area $majnArea leakage $majnLeakage]
    } else {
        dict set result majn [dict create outcome infeasible]
    }
    return $result
}

test reference-choose-1 {the least area of both cells, in both orders} -body {
    set short [outcome 0.5 6.0 2e-12 40.0 30e-12]
    set long [outcome 2.0 8.0 3e-12 20.0 20e-12]
    list [dict get [zonal::reference::choose [list $short $long]] length] \
        [dict get [zonal::reference::choose [list $long $short]] length]
} -result {2.0 2.0}

test reference-choose-2 {equal areas go to the least leakage, in both orders} -body {
    set one [outcome 1.0 8.0 3e-12 20.0 20e-12]
    set two [outcome 1.5 10.0 2e-12 18.0 10e-12]
    list [dict get [zonal::reference::choose [list $one $two]] length] \
        [dict get [zonal::reference::choose [list $two $one]] length]
} -result {1.5 1.5}

test reference-choose-3 {a length under which zo_majn_1 is infeasible is out, however small} -body {
    set small [outcome 0.15 5.0 1e-12 0 0 0]
    set large [outcome 2.0 8.0 3e-12 30.0 20e-12]
    dict get [zonal::reference::choose [list $small $large]] length
} -result 2.0

test reference-choose-4 {no feasible length is refused} -body {
    refusal {zonal::reference::choose [list [outcome 0.15 5.0 1e-12 0 0 0] [dict create length 0.25 reason failed]]}
} -result {zo_majn_1 became feasible under no listed length}

test reference-lengths-1 {the listed lengths run from 0.15 um to 2.0 um} -body {
    list [lindex $zonal::reference::lengths 0] [lindex $zonal::reference::lengths end] \
        [llength $zonal::reference::lengths]
} -result {0.15 2.0 8}

finish

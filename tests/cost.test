# ==============================================================================
# cost.test  Selections, invariants, networks and the sizing cost
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::cost 0.1

proc cellTopology {cell} {
    set topology [zonal::topology::read cells/$cell.tcl $::template]
    dict set topology file cells/$cell.tcl
    return $topology
}

proc caseTopology {path} {
    set topology [zonal::topology::read $path $::template]
    dict set topology file $path
    return $topology
}

# Every stage ratio of TOPOLOGY at VALUE, with NAME set to SPECIAL.
proc ratios {topology value {name ""} {special ""}} {
    set figures [dict create]
    foreach transition [zonal::bench::edges $topology] {
        dict set figures [dict get $transition name] $value
    }
    if {$name ne ""} {
        dict set figures $name $special
    }
    return $figures
}

set weights {sleep 1.0 energy 1.0 delay 1.0 area 0.5}

# ------------------------------------------------------------------------------
# Selections
# ------------------------------------------------------------------------------

test cost-select-1 {the largest and the least of unequal values, in both orders} -body {
    list [zonal::cost::largest {a 1.0 b 2.0}] [zonal::cost::largest {b 2.0 a 1.0}] \
        [zonal::cost::least {a 1.0 b 2.0}] [zonal::cost::least {b 2.0 a 1.0}]
} -result {{b 2.0} {b 2.0} {a 1.0} {a 1.0}}

test cost-select-2 {a tie goes to the first listed} -body {
    list [zonal::cost::largest {a 1.0 b 1.0}] [zonal::cost::least {b 1.0 a 1.0}]
} -result {{a 1.0} {b 1.0}}

test cost-select-3 {no value, or a garbled one, is refused} -body {
    list [refusal {zonal::cost::largest {}}] [refusal {zonal::cost::largest {a 1.0 b 2,0}}]
} -result {{no value to take the max of} {b is "2,0", not a number}}

# ------------------------------------------------------------------------------
# Cost figures
# ------------------------------------------------------------------------------

test cost-sleep-1 {the worst sleep state is the most leaking, in both orders} -body {
    list [zonal::cost::sleep {sleep_zo_majn_1_1 2e-12 sleep_zo_majn_1_2 9e-12 sleep_zo_majn_1_3 1e-12} zo_majn_1] \
        [zonal::cost::sleep {sleep_zo_majn_1_1 9e-12 sleep_zo_majn_1_2 2e-12 sleep_zo_majn_1_3 1e-12} zo_majn_1]
} -result {{sleep_zo_majn_1_2 9e-12} {sleep_zo_majn_1_1 9e-12}}

test cost-sleep-2 {the supplies of a state are not states of their own} -body {
    zonal::cost::sleep {sleep_zo_inv_1_1 1e-12 sleep_zo_inv_1_1_vpb -5e-12 sleep_zo_inv_1_2 3e-12} zo_inv_1
} -result {sleep_zo_inv_1_2 3e-12}

test cost-sleep-3 {a cell with no sleep figure is refused} -body {
    refusal {zonal::cost::sleep {energy_zo_inv_1_a 1e-14} zo_inv_1}
} -result {no value to take the max of}

test cost-energy-1 {the energy is the mean over the vectors} -body {
    format %.3g [zonal::cost::energy {energy_zo_majn_1_a_b0c1 1e-14 energy_zo_majn_1_b_a0c1 3e-14} zo_majn_1]
} -result 2e-14

test cost-delay-1 {the delay is the slowest arc and edge, in both orders} -body {
    list [zonal::cost::delay {delay_rise_zo_inv_1_a_y 1e-10 delay_fall_zo_inv_1_a_y 2e-10} zo_inv_1] \
        [zonal::cost::delay {delay_fall_zo_inv_1_a_y 2e-10 delay_rise_zo_inv_1_a_y 1e-10} zo_inv_1]
} -result {{delay_fall_zo_inv_1_a_y 2e-10} {delay_fall_zo_inv_1_a_y 2e-10}}

test cost-terms-1 {a missing energy figure or a bad area is refused} -body {
    set figures {sleep_zo_inv_1_1 1e-12 delay_rise_zo_inv_1_a_y 1e-10}
    list [refusal {zonal::cost::terms $figures zo_inv_1 5.0}] \
        [refusal {zonal::cost::terms [dict merge $figures {energy_zo_inv_1_a 1e-14}] zo_inv_1 0}]
} -result {{no figure matches energy_zo_inv_1_*} {area "0" is not a positive number}}

test cost-cost-1 {the first feasible point costs the sum of the weights} -body {
    set first {sleep 2e-12 energy 5e-14 delay 3e-10 area 18.0}
    zonal::cost::cost $first $first $weights
} -result 3.5

test cost-cost-2 {each term is scaled by the first point's own} -body {
    set first {sleep 2e-12 energy 5e-14 delay 3e-10 area 18.0}
    format %.4f [zonal::cost::cost {sleep 4e-12 energy 5e-14 delay 1.5e-10 area 9.0} $first $weights]
} -result 3.7500

test cost-cost-3 {a missing term, or a first point that cannot scale, is refused} -body {
    set first {sleep 2e-12 energy 5e-14 delay 3e-10 area 18.0}
    list [refusal {zonal::cost::cost {sleep 1 energy 1 delay 1} $first $weights}] \
        [refusal {zonal::cost::cost $first [dict replace $first sleep 0] $weights}]
} -result {{the candidate has no area} {the first point's sleep is 0, which cannot scale the cost}}

# ------------------------------------------------------------------------------
# Invariants
# ------------------------------------------------------------------------------

test cost-drive-1 {a ratio just past 1 fails, and 1 itself passes} -body {
    set majority [cellTopology zo_majn_1]
    set name rise_zo_majn_1_c_a0b1_y
    list [llength [zonal::cost::drive [ratios $majority 0.9 $name 1.0] $majority]] \
        [lmap miss [zonal::cost::drive [ratios $majority 0.9 $name 1.0001] $majority] {
            list [dict get $miss name] [dict get $miss edge] [dict get $miss node]
        }]
} -result {0 {{rise_zo_majn_1_c_a0b1_y rise Y}}}

test cost-drive-3 {a screen of 1.01 passes 1.0099 and fails 1.0101} -body {
    set majority [cellTopology zo_majn_1]
    set name fall_zo_majn_1_b_a0c1_y
    list [llength [zonal::cost::drive [ratios $majority 0.9 $name 1.0099] $majority 1.01]] \
        [llength [zonal::cost::drive [ratios $majority 0.9 $name 1.0101] $majority 1.01]]
} -result {0 1}

test cost-drive-2 {a missing ratio is refused} -body {
    set majority [cellTopology zo_majn_1]
    refusal {zonal::cost::drive [dict remove [ratios $majority 0.9] fall_zo_majn_1_a_b1c0_y] $majority}
} -result {figure fall_zo_majn_1_a_b1c0_y is missing}

test cost-stage-1 {the worst stage of each edge, with unequal ratios in both orders} -body {
    set majority [cellTopology zo_majn_1]
    set one [ratios $majority 0.5]
    dict set one rise_zo_majn_1_a_b0c1_y 0.9
    dict set one rise_zo_majn_1_c_a1b0_y 0.7
    dict set one fall_zo_majn_1_b_a1c0_y 0.8
    set two [ratios $majority 0.5]
    dict set two rise_zo_majn_1_a_b0c1_y 0.7
    dict set two rise_zo_majn_1_c_a1b0_y 0.9
    dict set two fall_zo_majn_1_a_b0c1_y 0.8
    list [zonal::cost::worstStage $one $majority] [zonal::cost::worstStage $two $majority]
} -result {{rise {rise_zo_majn_1_a_b0c1_y 0.9} fall {fall_zo_majn_1_b_a1c0_y 0.8}} {rise {rise_zo_majn_1_c_a1b0_y 0.9} fall {fall_zo_majn_1_a_b0c1_y 0.8}}}

test cost-levels-1 {levels just past their limits fail} -body {
    list [zonal::cost::levels {voh_zo_inv_1 0.9 vol_zo_inv_1 0.1} zo_inv_1] \
        [zonal::cost::levels {voh_zo_inv_1 0.8999 vol_zo_inv_1 0.1001} zo_inv_1]
} -result {{} {{voh_zo_inv_1 0.8999 0.9} {vol_zo_inv_1 0.1001 0.1}}}

test cost-levels-2 {a missing level is refused} -body {
    refusal {zonal::cost::levels {voh_zo_inv_1 1.0} zo_inv_1}
} -result {figure vol_zo_inv_1 is missing}

# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

test cost-network-1 {the pull-up and pull-down of the mirror's output} -body {
    set majority [cellTopology zo_majn_1]
    list [zonal::cost::network $majority Y pfet] [zonal::cost::network $majority Y nfet]
} -result {{pab pc} {nab nc}}

test cost-network-2 {an inner stage's network stops at the supplies} -body {
    set buffer [caseTopology tests/cases/drive/zo_drive_ref_case.tcl]
    set stage [lindex [zonal::bench::stages $buffer] 0]
    list $stage [zonal::cost::network $buffer $stage pfet] [zonal::cost::network $buffer Y nfet]
} -result {mid pinner nout}

test cost-failing-1 {a failing rise grows the pull-up, a failing fall the pull-down} -body {
    set majority [cellTopology zo_majn_1]
    list [zonal::cost::failing $majority {{edge rise node Y}}] \
        [zonal::cost::failing $majority {{edge fall node Y} {edge rise node Y}}]
} -result {{pab pc} {nab nc pab pc}}

test cost-failing-2 {a node that no device drives is refused} -body {
    refusal {zonal::cost::failing [cellTopology zo_inv_1] {{edge rise node Z}}}
} -result {zo_inv_1: no pfet drives Z}

finish

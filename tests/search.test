# ==============================================================================
# search.test  Growth, evaluation and the feasibility phase on drawn cells
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::search 0.1

set corners [zonal::config::corners config/corners.tcl]
set cases   tests/cases/search
set runs    [file join $root build tests search]

proc caseTopology {cell} {
    global cases template
    set topology [zonal::topology::read $cases/$cell.tcl $template]
    dict set topology file $cases/$cell.tcl
    return $topology
}

proc sizeOf {decision group} {
    set size [dict get $decision groups $group]
    return "[dict get $size fingers]x[dict get $size finger_width]"
}

# ------------------------------------------------------------------------------
# Growth
# ------------------------------------------------------------------------------

test search-grow-1 {a finger grows by 1.25, rounded up to 0.01 um} -body {
    set topology [caseTopology zo_nor2_case]
    set decision [zonal::decision::start $topology]
    dict set decision groups n finger_width 0.42
    dict set decision groups p finger_width 0.6
    set grown [zonal::search::grow $decision {n p} $topology $template]
    list [sizeOf $grown n] [sizeOf $grown p]
} -result {1x0.53 2x0.75}

test search-grow-2 {a width held to its band, then one more finger at the band} -body {
    set topology [caseTopology zo_nor2_case]
    set decision [zonal::decision::start $topology]
    dict set decision groups n finger_width 0.6
    dict set decision groups p finger_width 0.7
    set once [zonal::search::grow $decision {n p} $topology $template]
    set twice [zonal::search::grow $once {n p} $topology $template]
    list [sizeOf $once n] [sizeOf $once p] [sizeOf $twice n] [sizeOf $twice p]
} -result {1x0.61 2x0.83 2x0.61 3x0.83}

test search-grow-3 {only the named groups grow} -body {
    set topology [caseTopology zo_nor2_case]
    set decision [zonal::decision::start $topology]
    set grown [zonal::search::grow $decision {p} $topology $template]
    list [sizeOf $grown n] [sizeOf $grown p]
} -result {1x0.42 2x0.63}

test search-grow-4 {an unknown group is refused} -body {
    set topology [caseTopology zo_nor2_case]
    refusal {zonal::search::grow [zonal::decision::start $topology] {q} $topology $template}
} -result {group q is not in the decision}

test search-sizes-1 {the memory's key holds every group, and a stack} -body {
    set decision [zonal::decision::start [caseTopology zo_nor2_case]]
    dict set decision groups p stack 2
    zonal::search::sizes $decision
} -result {n 1x0.42/0.15, p 2x0.5/0.15 stack 2}

test search-csv-1 {trace fields with commas or quotes are quoted} -body {
    zonal::search::csv [list {sizes {n 1x0.42/0.15, p 2x0.5/0.15} reason {say "no"}}] /x {sizes reason}
} -result "sizes,reason\n\"n 1x0.42/0.15, p 2x0.5/0.15\",\"say \"\"no\"\"\"\n"

# ------------------------------------------------------------------------------
# Reference of the drawn tests
# ------------------------------------------------------------------------------

# The inverter balanced by hand at Ln = 2.0 um, drawn, extracted, and its
# ramps found at tt and ss; built once.
proc reference {} {
    global referenceResult root runs template corners
    if {[info exists referenceResult]} {
        return $referenceResult
    }
    set decision [zonal::decision::read tests/cases/draw/zo_inv_1_balanced.tcl]
    set folder [file join $runs reference]
    set built [zonal::evaluate::build $root zo_inv_1 $decision $folder]
    set topology [zonal::topology::read cells/zo_inv_1.tcl $template]
    dict set topology schematic [dict get $built schematic]
    dict set topology extracted [dict get $built netlist]
    set ramps [dict create]
    foreach corner {tt ss} {
        set figures [zonal::evaluate::simulate [file join $folder $corner] $topology \
            [dict get $built netlist] [file join $root build models $corner.spice] \
            [dict get $corners $corner] {} 0]
        dict set ramps $corner [list [expr {[dict get $figures ramp_rise_ps] * 1e-12}] \
            [expr {[dict get $figures ramp_fall_ps] * 1e-12}]]
    }
    set referenceResult [dict create netlist [dict get $built netlist] ramps $ramps]
    return $referenceResult
}

proc searchContext {cell name} {
    global root runs template corners cases
    return [zonal::search::context $root $cell [caseTopology $cell] $template $corners \
        [reference] [file join $runs $name] $cases]
}

# ------------------------------------------------------------------------------
# Feasibility phase
# ------------------------------------------------------------------------------

test search-phase-1 {pull-ups that start at 1.0 um reach feasibility within the count} -body {
    set context [searchContext zo_nor2_case start]
    set start [zonal::decision::start [dict get $context topology]]
    set ::phaseStart [zonal::search::feasibility context $start]
    set steps [dict get $::phaseStart steps]
    list [dict get $::phaseStart outcome] [expr {$steps >= 1 && $steps <= $zonal::search::count}] \
        [dict get $::phaseStart full verdict] [dict get $::phaseStart ss verdict]
} -result {feasible 1 passed passed}

test search-phase-2 {a start one step below the bound is mended in one move} -body {
    set context [searchContext zo_nor2_case below]
    set start [zonal::decision::read $::cases/zo_nor2_case_below.tcl]
    set phase [zonal::search::feasibility context $start]
    set rows [dict get $context rows]
    list [dict get $phase outcome] [dict get $phase steps] \
        [dict get [lindex $rows 0] verdict] [string match "drive: rise_*" [dict get [lindex $rows 0] reason]]
} -result {feasible 1 rejected 1}

test search-memory-1 {a candidate met again is not drawn again} -body {
    set context [searchContext zo_nor2_case memory]
    set start [zonal::decision::read $::cases/zo_nor2_case_below.tcl]
    set first [zonal::search::evaluate context $start quick feasibility 0 start]
    set again [zonal::search::evaluate context $start quick feasibility 0 start]
    list [expr {$first eq $again}] [dict size [dict get $context memory]] \
        [llength [glob -directory [file join $::runs memory] -type d 0*]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Candidates that fail
# ------------------------------------------------------------------------------

# A context whose candidate of zo_cap_case is the schematic NETLIST, put in
# the memory as if drawn, so that only the simulation runs.
proc schematicContext {name netlist} {
    global cases
    set context [searchContext zo_cap_case $name]
    set decision [zonal::decision::start [dict get $context topology]]
    set folder [file join $::runs $name 0001]
    file mkdir $folder
    dict set context memory [zonal::search::sizes $decision] [dict create folder $folder index 1 \
        settings {} build [dict create netlist [file normalize $cases/$netlist] \
        schematic [file normalize $cases/$netlist] area 5.0 sha none]]
    return [list $context $decision]
}

test search-missing-1 {a missing measure fails the candidate} -body {
    lassign [schematicContext stuck zo_cap_case_stuck.spice] context decision
    set result [zonal::search::evaluate context $decision quick feasibility 0 start]
    list [dict get $result verdict] [string match "simulation: *" [dict get $result reason]] \
        [dict get [lindex [dict get $context rows] end] verdict]
} -result {rejected 1 rejected}

test search-missing-2 {a phase whose start cannot be measured ends infeasible} -body {
    lassign [schematicContext stuckphase zo_cap_case_stuck.spice] context decision
    set phase [zonal::search::feasibility context $decision]
    list [dict get $phase outcome] [dict get $phase steps] [string match "simulation: *" [dict get $phase reason]]
} -result {infeasible 0 1}

# ------------------------------------------------------------------------------
# Sleep states
# ------------------------------------------------------------------------------

set chain {* two resistors and two capacitors
.subckt zo_chain_case A Y VGND VNB VPB VPWR
X0 Y__1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y__1 0.5
R1 Y__1 Y__2 2e9
C0 Y__1 Y__2 1f
C1 Y__2 VGND 2f
.ends}

# The chain with resistor NAME's value replaced by VALUE, merged
proc mergeWith {name value} {
    regsub -line "^($name \\S+ \\S+) \\S+$" $::chain "\\1 $value" text
    return [zonal::evaluate::merge $text zo_chain_case]
}

test search-merge-1 {a resistor below 1 ohm merges its nets under the port's name, the others stay} -body {
    zonal::evaluate::merge $chain zo_chain_case
} -result {* two resistors and two capacitors
.subckt zo_chain_case A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R1 Y Y__2 2e9
C0 Y Y__2 1f
C1 Y__2 VGND 2f
.ends}

test search-merge-2 {ports joined by small resistors, a resistor with no value or no subcircuit are refused} -body {
    list [refusal {zonal::evaluate::merge [string map {"R1 Y__1 Y__2 2e9" "R1 Y__1 VGND 0.2"} $chain] zo_chain_case}] \
        [refusal {zonal::evaluate::merge [string map {"R1 Y__1 Y__2 2e9" "R1 Y__1 Y__2"} $chain] zo_chain_case}] \
        [refusal {zonal::evaluate::merge $chain zo_other_case}]
} -result {{ports VGND and Y of zo_chain_case are joined by resistors below 1.0 ohm} {resistor line "R1 Y__1 Y__2" has no value} {the netlist holds no subcircuit zo_other_case}}

test search-merge-3 {0.999 ohm is merged and 1.0 ohm is kept} -body {
    list [lsearch -inline -all [split [mergeWith R0 0.999] \n] {[XR]*}] \
        [lsearch -inline -all [split [mergeWith R0 1.0] \n] {[XR]*}]
} -result {{{X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {R1 Y Y__2 2e9}} {{X0 Y__1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {R0 Y Y__1 1.0} {R1 Y__1 Y__2 2e9}}}

test search-merge-4 {a value with a SPICE suffix is read with its scale} -body {
    lsearch -inline -all [split [mergeWith R0 5.9m] \n] {[XR]*}
} -result {{X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {R1 Y Y__2 2e9}}

test search-merge-5 {a garbled value is refused} -body {
    refusal {mergeWith R0 abc}
} -result {resistor line "R0 Y Y__1 abc" has no value that is a number}

test search-merge-6 {a capacitor whose two ends merge into one net is kept} -body {
    lsearch -inline -all [split [mergeWith R1 0.01] \n] {C*}
} -result {{C0 Y Y 1f} {C1 Y VGND 2f}}

# The start zo_majn_1 and a candidate with 3 x 0.83 and 2 x 0.83 um pull-ups,
# whose rc netlists failed every stepping at abstol 1e-15.  Each is merged
# first, as the loop and the build simulate it.
proc mergedCase {netlist} {
    set path [file join $::runs sleep merged_$netlist]
    file mkdir [file dirname $path]
    writeFile $path [zonal::evaluate::merge [readFile tests/cases/sleep/$netlist] zo_majn_1]
    return $path
}

foreach {name netlist} {start zo_majn_1_start.spice wide zo_majn_1_wide.spice} {
    test search-sleep-$name "the sleep states of the merged $netlist converge at abstol 1e-15" -body {
        set topology [zonal::topology::read cells/zo_majn_1.tcl $template]
        set folder [file join $runs sleep $name]
        set powers [zonal::evaluate::leakage $folder $topology [mergedCase $netlist] \
            [file join $root build models tt.spice] [dict get $corners tt]]
        set printed [readFile [file join $folder ngspice.out]][readFile [file join $folder ngspice.err]]
        list [regexp -nocase {stepping|transient op} $printed] \
            [regexp {abstol=1e-15} [readFile [file join $folder deck.sp]]] \
            [llength [dict keys $powers sleep_zo_majn_1_?]]
    } -result {0 1 4}
}

test search-sleep-2 {the worst state reads the same on the rc netlist at abstol 1e-12 within 1%} -body {
    set topology [zonal::topology::read cells/zo_majn_1.tcl $template]
    set corner [dict get $corners tt]
    set models [file join $root build models tt.spice]
    set merged [zonal::evaluate::leakage [file join $runs sleep merged] $topology \
        [mergedCase zo_majn_1_wide.spice] $models $corner]

    # the same states on the netlist as extracted
    set folder [file join $runs sleep rc]
    set circuit [zonal::evaluate::Sleep $topology $models $corner tests/cases/sleep/zo_majn_1_wide.spice]
    set circuit [regsub -line {^\.option .*$} $circuit ".option gmin=1e-16 abstol=1e-12"]
    lassign [zonal::evaluate::SleepControl $topology] control names
    set deck [string map [list "\n.end\n" "\n.control\n[join $control \n]\n.endc\n.end\n"] $circuit]
    set rc [zonal::evaluate::Powers [zonal::spice::parse [zonal::spice::run $folder $deck] $names] \
        $topology [dict get $corner vdd]]

    lassign [zonal::cost::sleep $merged zo_majn_1] mergedState mergedPower
    lassign [zonal::cost::sleep $rc zo_majn_1] rcState rcPower
    list $mergedState $rcState [expr {abs($mergedPower / $rcPower - 1) < 0.01}]
} -result {sleep_zo_majn_1_2 sleep_zo_majn_1_2 1}

# ------------------------------------------------------------------------------
# Design rules
# ------------------------------------------------------------------------------

test search-drc-1 {the inverter that left a met1 notch passes signoff's drc} -body {
    set folder [file join $::runs notch]
    zonal::evaluate::build $::root zo_inv_1 [zonal::decision::read $::cases/zo_inv_1_notch.tcl] $folder
    zonal::evaluate::drc $::root $folder
} -result {}

test search-drc-2 {a run folder without its configuration fails drc} -body {
    set folder [file join $::runs empty]
    file mkdir $folder
    expr {[zonal::evaluate::drc $::root $folder] ne ""}
} -result 1

# ------------------------------------------------------------------------------
# Input capacitance in the cost
# ------------------------------------------------------------------------------

proc costTerms {name netlist} {
    lassign [schematicContext $name $netlist] context decision
    set result [zonal::search::evaluate context $decision full feasibility 0 start]
    return [dict get $result terms]
}

test search-cost-1 {of two cells that differ in input capacitance the smaller costs less, in both orders} -body {
    set small [costTerms small zo_cap_case_small.spice]
    set large [costTerms large zo_cap_case_large.spice]
    set weights [zonal::config::weights config/weights.tcl]
    list [expr {[zonal::cost::cost $small $small $weights] < [zonal::cost::cost $large $small $weights]}] \
        [expr {[zonal::cost::cost $small $large $weights] < [zonal::cost::cost $large $large $weights]}] \
        [expr {[dict get $large energy] > [dict get $small energy]}] \
        [expr {[dict get $large delay] > [dict get $small delay]}] \
        [expr {[dict get $large sleep] == [dict get $small sleep]}]
} -result {1 1 1 1 1}

test search-cost-2 {the energy of the 20 fF input is its C V^2 within 10%} -body {
    set small [costTerms small zo_cap_case_small.spice]
    set large [costTerms large zo_cap_case_large.spice]
    set expected [expr {20e-15 * 1.8 * 1.8 / 2}]
    set ratio [expr {([dict get $large energy] - [dict get $small energy]) / $expected}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.2f $ratio]
} -match glob -result {1 *}

finish

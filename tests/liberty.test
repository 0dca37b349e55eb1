# ==============================================================================
# liberty.test  Characteriser, its settings and the Liberty writer
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
package require zonal::liberty 0.1

set cases  tests/cases/liberty
set models $cases/switch.spice
set lef    $cases/cells.lef
set tt     {process tt vdd 1.8 temp 25}

set majority [zonal::topology::read cells/zo_majn_1.tcl $template]

proc switchCell {name} {
    dict create name $name drive 1 inputs A outputs Y functions {Y !A}
}

# A small grid, so that a whole characterisation of a switch cell takes a
# fraction of a second.
set small {
    slews            {0.01 0.1}
    loads            {0.0005 0.01}
    capacitance_slew 0.01
    capacitance_load 0.0005
    settle_floor     0.5
    settle_slope     20
    settle_share     0.01
    steps            50
}

proc characteriseSwitch {name netlist {settings ""}} {
    global tt models lef small
    if {$settings eq ""} {
        set settings $small
    }
    zonal::liberty::characterise [switchCell $name] tt $tt $netlist $models $lef \
        [file join [scratch] $name] $settings
}

# Values of one table of the written Liberty, as a flat list.
proc tableValues {text name} {
    if {![regexp "$name \\(\"\[^\"\]+\"\\) \\{(\[^\}\]*)\\}" $text -> body]} {
        error "no table $name"
    }
    regexp {values \((.*)\);} $body -> values
    return [regexp -all -inline {[-+0-9.eE]+} $values]
}

proc attribute {text name} {
    if {![regexp "\\m$name : (\[^;\]+);" $text -> value]} {
        error "no attribute $name"
    }
    return [string trim $value \"]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

test liberty-1.1 {shipped settings hold the kit's seven by seven indices} -body {
    set settings [zonal::liberty::settings config/characterise.tcl]
    list [llength [dict get $settings slews]] [llength [dict get $settings loads]] \
        [lindex [dict get $settings slews] end] [lindex [dict get $settings loads] end]
} -result {7 7 1.5 0.181284}

test liberty-1.2 {the small grid passes} -body {
    zonal::liberty::settingsFault $small
} -result ""

test liberty-1.3 {an empty index list} -body {
    zonal::liberty::settingsFault [dict replace $small slews {}]
} -result "slews {} must hold at least two values"

test liberty-1.4 {a single index} -body {
    zonal::liberty::settingsFault [dict replace $small loads {0.0005}]
} -result "loads {0.0005} must hold at least two values"

test liberty-1.5 {indices that repeat a value} -body {
    zonal::liberty::settingsFault [dict replace $small slews {0.01 0.01}]
} -result "slews {0.01 0.01} do not increase at 0.01"

test liberty-1.6 {indices that fall} -body {
    zonal::liberty::settingsFault [dict replace $small loads {0.01 0.0005}]
} -result "loads {0.01 0.0005} do not increase at 0.0005"

test liberty-1.7 {a zero load} -body {
    zonal::liberty::settingsFault [dict replace $small loads {0 0.01}]
} -result "loads {0 0.01}: 0 is not a positive number"

test liberty-1.8 {a capacitance point off the grid} -body {
    zonal::liberty::settingsFault [dict replace $small capacitance_slew 0.02]
} -result "capacitance_slew 0.02 is not one of the slews"

test liberty-1.9 {settle share at its limit} -body {
    zonal::liberty::settingsFault [dict replace $small settle_share 0.2]
} -result "settle_share 0.2 is not above 0 and below 0.2"

test liberty-1.10 {one step under the least count} -body {
    list [zonal::liberty::settingsFault [dict replace $small steps 20]] \
        [zonal::liberty::settingsFault [dict replace $small steps 19]]
} -result {{} {steps 19 is not an integer of at least 20}}

test liberty-1.11 {a missing and an unknown param} -body {
    list [zonal::liberty::settingsFault [dict remove $small steps]] \
        [zonal::liberty::settingsFault [dict replace $small step 50]]
} -result {{param steps is missing} {unknown param step}}

test liberty-1.12 {faulty settings stop a characterisation} -body {
    characteriseSwitch zo_switch_1 $cases/zo_switch_1.spice [dict replace $small slews {}]
} -returnCodes error -result "slews {} must hold at least two values"

# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

test liberty-2.1 {unateness of a few functions} -body {
    set topology {inputs {A B C} functions {Y {!A} X {A&B} Z {A^B} W {(A|B)&!C}}}
    list [zonal::liberty::sense $topology A Y] [zonal::liberty::sense $topology B X] \
        [zonal::liberty::sense $topology A Z] [zonal::liberty::sense $topology C W] \
        [zonal::liberty::sense $topology B W] [zonal::liberty::sense $topology B Y]
} -result {negative_unate positive_unate non_unate negative_unate positive_unate {}}

test liberty-2.2 {every input of the majority cell is negative unate} -body {
    lmap input {A B C} {zonal::liberty::sense $majority $input Y}
} -result {negative_unate negative_unate negative_unate}

test liberty-2.3 {side states of the majority cell: the other two differ} -body {
    lmap state [zonal::liberty::sideStates $majority A Y] {dict get $state side}
} -result {{B 0 C 1} {B 1 C 0}}

test liberty-2.4 {side states of an XOR input switch the output both ways} -body {
    zonal::liberty::sideStates {inputs {A B} functions {Y {A^B}}} A Y
} -result {{side {B 0} follows 1} {side {B 1} follows 0}}

test liberty-2.5 {when strings in the kit's form} -body {
    lmap values [zonal::liberty::assignments {A B}] {zonal::liberty::when $values}
} -result {!A&!B !A&B A&!B A&B}

test liberty-2.6 {operating condition names} -body {
    list [zonal::liberty::conditionName {process tt vdd 1.8 temp 25}] \
        [zonal::liberty::conditionName {process ss vdd 1.6 temp 100}] \
        [zonal::liberty::conditionName {process ff vdd 1.95 temp -40}]
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

test liberty-2.7 {a supply off the 10 mV grid} -body {
    zonal::liberty::conditionName {process tt vdd 1.805 temp 25}
} -returnCodes error -result "vdd 1.805 is not a whole number of 10 mV steps"

test liberty-2.8 {the mux's data inputs are negative unate and its select is not unate} -body {
    set mux [zonal::topology::read cells/zo_mux2ib_1.tcl $template]
    list [lmap input {A0 A1 S} {zonal::liberty::sense $mux $input Y}] \
        [lmap state [zonal::liberty::sideStates $mux S Y] {
            list [zonal::liberty::when [dict get $state side]] [dict get $state follows]
        }] \
        [lmap state [zonal::liberty::sideStates $mux A0 Y] {
            zonal::liberty::when [dict get $state side]
        }]
} -result {{negative_unate negative_unate non_unate} {{!A0&A1 0} {A0&!A1 1}} {!A1&!S A1&!S}}

test liberty-2.9 {the XOR of the library switches Y both ways from either input} -body {
    set xor [zonal::topology::read cells/zo_xor2b_1.tcl $template]
    list [lmap input {A B} {zonal::liberty::sense $xor $input Y}] \
        [lmap state [zonal::liberty::sideStates $xor B Y] {dict get $state follows}]
} -result {{non_unate non_unate} {1 0}}

# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

test liberty-3.1 {each entry takes the slower side state, in either order} -body {
    set first  {{1.0 5.0} {3.0 2.0}}
    set second {{2.0 4.0} {3.0 6.0}}
    list [zonal::liberty::worst [list $first $second]] \
        [zonal::liberty::worst [list $second $first]]
} -result {{{2.0 5.0} {3.0 6.0}} {{2.0 5.0} {3.0 6.0}}}

test liberty-3.2 {a table of one side state is kept as it is} -body {
    zonal::liberty::worst {{{0.1 0.2} {0.3 0.4}}}
} -result {{0.1 0.2} {0.3 0.4}}

# Two side states of a plan, measures made up so that each is the slower at
# one entry: the tables must hold the larger figure at both.
test liberty-3.3 {tables from measures hold the slower side state} -body {
    set settings [dict replace $small slews {0.01 0.1} loads {0.0005 0.01}]
    set topology {name zo_case drive 1 inputs {A B C} outputs Y
                  functions {Y {!((A&B)|(C&(A|B)))}}}
    set transients [zonal::liberty::plan $topology $settings]
    set states [zonal::liberty::assignments {A B C}]
    set values [dict create]
    for {set k 0} {$k < 8} {incr k} {
        dict set values l${k}_vpwr 0.0
        dict set values l${k}_vpb 0.0
    }
    foreach transient $transients {
        dict with transient {}
        set delay [expr {($state == 0) == ($row == 0) ? 2e-10 : 1e-10}]
        foreach what {delay slew} {
            dict set values ${name}_$what $delay
        }
        foreach what {qpwr qpb qin} {
            dict set values ${name}_$what 0.0
        }
        dict set values ${name}_vend [expr {$rises ? 1.8 : 0}]
    }
    set figures [zonal::liberty::figures $topology $transients $states $values \
        $tt $settings]
    lmap input {A B C} {dict get $figures tables Y $input cell_fall}
} -result {{{0.2 0.2} {0.2 0.2}} {{0.2 0.2} {0.2 0.2}} {{0.2 0.2} {0.2 0.2}}}

# Measures made up for a plan of CELL: every delay and slew 0.1 ns, the
# input charge of side state 0 FIRST and of the others SECOND (in C, with
# the sign a rising input gives), and the supply charge of each transient
# from CHARGE, a command prefix called with the transient.
proc madeUp {topology settings first second charge} {
    set transients [zonal::liberty::plan $topology $settings]
    set states [zonal::liberty::assignments [dict get $topology inputs]]
    set values [dict create]
    for {set k 0} {$k < [llength $states]} {incr k} {
        dict set values l${k}_vpwr 0.0
        dict set values l${k}_vpb 0.0
    }
    foreach transient $transients {
        dict with transient {}
        dict set values ${name}_delay 1e-10
        dict set values ${name}_slew 1e-10
        dict set values ${name}_qpwr [{*}$charge $transient]
        dict set values ${name}_qpb 0.0
        set sign [expr {$level ? -1 : 1}]
        dict set values ${name}_qin [expr {$sign * ($state == 0 ? $first : $second)}]
        dict set values ${name}_vend [expr {$rises ? 1.8 : 0}]
    }
    return [list $transients $states $values]
}

proc noCharge {transient} {
    return 0.0
}

test liberty-3.4 {pin capacitance takes the larger side state, in either order} -body {
    set topology {name zo_case drive 1 inputs {A B} outputs Y functions {Y {A ^ B}}}
    lmap {first second} {3.6e-15 9e-15 9e-15 3.6e-15} {
        lassign [madeUp $topology $small $first $second noCharge] transients states values
        dict get [zonal::liberty::figures $topology $transients $states $values \
            $tt $small] capacitance A
    }
} -result {{0.005 0.005} {0.005 0.005}}

# The supplies deliver 2 fJ inside the cell on every edge, and on a rising
# output the charge of the load too, which at drive 4 is four times the
# index.
proc driveCharge {transient} {
    set energy 2e-15
    if {[dict get $transient rises]} {
        set energy [expr {$energy + [dict get $transient load] * 1e-12 * 1.8 * 1.8}]
    }
    return [expr {-$energy / 1.8}]
}

test liberty-3.5 {the load's C V^2 comes off at the drive's own load} -body {
    set topology [dict replace [switchCell zo_switch_4] drive 4]
    lassign [madeUp $topology $small 1e-15 1e-15 driveCharge] transients states values
    set tables [dict get [zonal::liberty::figures $topology $transients $states $values \
        $tt $small] tables Y A]
    lmap quantity {rise_power fall_power} {
        lmap row [dict get $tables $quantity] {
            lmap value $row {format %.4f $value}
        }
    }
} -result {{{0.0020 0.0020} {0.0020 0.0020}} {{0.0020 0.0020} {0.0020 0.0020}}}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test liberty-4.1 {a missing netlist} -body {
    characteriseSwitch zo_switch_1 $cases/absent.spice
} -returnCodes error -result "$cases/absent.spice cannot be read"

test liberty-4.2 {a netlist with a device the subset lacks} -body {
    characteriseSwitch zo_lvt_1 $cases/zo_lvt_1.spice
} -returnCodes error -result "$cases/zo_lvt_1.spice uses sky130_fd_pr__nfet_01v8_lvt,\
    which the model subset does not hold: it holds only sky130_fd_pr__nfet_01v8,\
    sky130_fd_pr__pfet_01v8_hvt"

test liberty-4.3 {a netlist whose ports are in another order} -body {
    characteriseSwitch zo_swapped_1 $cases/zo_swapped_1.spice
} -returnCodes error -result "$cases/zo_swapped_1.spice: zo_swapped_1 has ports\
    {A Y VPWR VPB VNB VGND}, not {A Y VGND VNB VPB VPWR}"

test liberty-4.4 {a missing LEF} -body {
    zonal::liberty::characterise [switchCell zo_switch_1] tt $tt \
        $cases/zo_switch_1.spice $models $cases/absent.lef [scratch] $small
} -returnCodes error -result "$cases/absent.lef cannot be read"

test liberty-4.5 {a LEF macro without its size} -body {
    zonal::liberty::characterise [switchCell zo_switch_1] tt $tt \
        $cases/zo_switch_1.spice $models $cases/nosize.lef [scratch] $small
} -returnCodes error -result "$cases/nosize.lef has no SIZE for macro zo_switch_1"

test liberty-4.6 {an output that never switches fails its measure} -body {
    characteriseSwitch zo_stuck_1 $cases/zo_stuck_1.spice
} -returnCodes error -match glob -result "ngspice failed in *zo_stuck_1: *t0_delay*"

test liberty-4.7 {a window too short for the output to settle} -body {
    characteriseSwitch zo_switch_1 $cases/zo_switch_1.spice \
        [dict replace $small settle_floor 0.01 settle_slope 0]
} -returnCodes error -match glob -result "zo_switch_1: Y did not settle within 1% of\
    its rail in the * ns window of A rising at 0.01 pF *"

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

set switchPlan [zonal::liberty::plan [switchCell zo_switch_1] $small]
set switchStates [zonal::liberty::assignments A]
set switchNames [zonal::liberty::measureNames $switchPlan $switchStates]

proc printed {names} {
    set lines [list zonal:begin]
    foreach name $names {
        lappend lines "$name = 1.0e-12"
    }
    lappend lines zonal:end
    return [join $lines \n]
}

test liberty-5.1 {every measure printed once reads back} -body {
    dict size [zonal::liberty::measures [printed $switchNames] $switchPlan \
        $switchStates zo_switch_1]
} -result [llength $switchNames]

test liberty-5.2 {a missing measure} -body {
    zonal::liberty::measures [printed [lrange $switchNames 1 end]] $switchPlan \
        $switchStates "zo_switch_1 at tt"
} -returnCodes error -result "zo_switch_1 at tt: measure l0_vpwr is missing"

test liberty-5.3 {a measure printed twice} -body {
    zonal::liberty::measures [printed [linsert $switchNames 3 t0_slew]] $switchPlan \
        $switchStates "zo_switch_1 at tt"
} -returnCodes error -result "zo_switch_1 at tt: measure t0_slew printed twice"

test liberty-5.4 {a garbled measure} -body {
    set output [string map {"t0_delay = 1.0e-12" "t0_delay = failed"} \
        [printed $switchNames]]
    zonal::liberty::measures $output $switchPlan $switchStates "zo_switch_1 at tt"
} -returnCodes error -result "zo_switch_1 at tt: unparsed measure line\
    \"t0_delay = failed\""

# ------------------------------------------------------------------------------
# Second calculations on the switch cell
# ------------------------------------------------------------------------------

# The switch cell's inner 10 fF is charged from VPWR on the output rise and
# emptied into VGND on the fall, so its rise energy is C V^2 at every point
# and its fall energy nothing.  Its input is 5 fF and nothing else.
set switchLiberty [characteriseSwitch zo_switch_1 $cases/zo_switch_1.spice]
set energy [expr {10e-15 * 1.8 * 1.8 * 1e12}]

test liberty-6.1 {rise energy is the inner capacitor's C V^2} -body {
    lmap value [tableValues $switchLiberty rise_power] {within $value $energy 0.03}
} -result {1 1 1 1}

test liberty-6.2 {fall energy is about nothing} -body {
    lmap value [tableValues $switchLiberty fall_power] {
        expr {abs($value) < 0.02 * $energy}
    }
} -result {1 1 1 1}

test liberty-6.3 {pin capacitance is the input capacitor} -body {
    lmap name {capacitance rise_capacitance fall_capacitance} {
        within [attribute $switchLiberty $name] 0.005 0.02
    }
} -result {1 1 1}

# Each stage of the switch cell has one switch open in either state, so
# both states leak 2 V^2 / roff, 6.48 pW, from VPWR.
test liberty-6.5 {leakage is 2 V^2 / roff in nW, in every state and the mean} -body {
    set values [regexp -all -inline {value : ([-+0-9.eE]+);} $switchLiberty]
    concat [lmap {match value} $values {within $value 0.00648 0.01}] \
        [within [attribute $switchLiberty cell_leakage_power] 0.00648 0.01]
} -result {1 1 1}

# The closed switch charges the load through its 1 kohm alone, so the 20 to
# 80% time is R C ln 4 (13.86 ps at 10 fF); the 0.5 fF column is left out,
# because 0.69 ps is far below the time step.
test liberty-6.6 {output slews at 10 fF are R C ln 4} -body {
    set expected [expr {1e3 * 10e-15 * log(4) * 1e9}]
    lmap table {rise_transition fall_transition} {
        lmap {least most} [tableValues $switchLiberty $table] {within $most $expected 0.02}
    }
} -result {{1 1} {1 1}}

# The pull-up closes when A has fallen to 0.75 V, 0.15 V past the input's
# 50% point, then charges the load for R C ln 2 to its own 50%.
test liberty-6.7 {rise delays are the ramp to the switch point plus R C ln 2} -body {
    set result {}
    set values [tableValues $switchLiberty cell_rise]
    foreach slew {0.01 0.01 0.1 0.1} load {0.5e-15 10e-15 0.5e-15 10e-15} value $values {
        set expected [expr {0.15 / 1.8 * $slew / 0.6 + 1e3 * $load * log(2) * 1e9}]
        lappend result [within $value $expected 0.02]
    }
    set result
} -result {1 1 1 1}

test liberty-6.4 {output delay of a switch into its loads grows with the load} -body {
    lassign [tableValues $switchLiberty cell_rise] least most
    expr {$most > $least && $least > 0}
} -result 1

# ------------------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------------------

test liberty-7.1 {library, cell and conditions are named from the corner} -body {
    list [regexp {^/\* zo_switch_1 at corner tt, generated by zonal liberty from the extracted netlist} $switchLiberty] \
        [regexp {library \("zo_switch_1__tt_025C_1v80"\)} $switchLiberty] \
        [attribute $switchLiberty default_operating_conditions] \
        [attribute $switchLiberty area]
} -result {1 1 tt_025C_1v80 3.7536}

test liberty-7.2 {pins and limits} -body {
    list [attribute $switchLiberty function] [attribute $switchLiberty timing_sense] \
        [attribute $switchLiberty max_capacitance] [attribute $switchLiberty max_transition] \
        [llength [regexp -all -inline {leakage_power \(\)} $switchLiberty]]
} -result {!A negative_unate 0.01 0.1 2}

test liberty-7.3 {loads are scaled by the drive} -body {
    set topology [dict replace [switchCell zo_switch_4] drive 4]
    set figures [dict create \
        tables      [dict create Y [dict create A [dict create sense negative_unate \
            cell_rise {{1 1} {1 1}} cell_fall {{1 1} {1 1}} \
            rise_transition {{1 1} {1 1}} fall_transition {{1 1} {1 1}} \
            rise_power {{1 1} {1 1}} fall_power {{1 1} {1 1}}]]] \
        capacitance {A {0.001 0.001}} \
        leakage     {{!A 1e-12 0} {A 1e-12 0}}]
    set text [zonal::liberty::write $topology tt $tt $small $figures 1.0 netlist.spice]
    list [attribute $text max_capacitance] [attribute $text cell_leakage_power]
} -result {0.04 0.001}

finish

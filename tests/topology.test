# ==============================================================================
# topology.test  Topology reader: cells, refusals and size limits
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

set cases tests/cases/topology

proc readCase {name} {
    zonal::topology::read $::cases/$name $::template
}

# Fills the limit inverter with the given sizes and returns "accepted" or
# the refusal with its file name cut off, leaving LINE: message.
proc limitCase {nwidth nlength pwidth plength} {
    set text [string map [list @nwidth@ $nwidth @nlength@ $nlength \
        @pwidth@ $pwidth @plength@ $plength] [readFile $::cases/limits.tcl.in]]
    set path [writeFile [file join [scratch] limits.tcl] $text]
    if {[catch {zonal::topology::read $path $::template} message]} {
        return [string range $message [string length $path:] end]
    }
    return accepted
}

# One grid step above a template value.
proc stepAbove {name} {
    set units [zonal::fingers::units [dict get $::template $name]]
    zonal::fingers::text [expr {$units + [zonal::fingers::units [dict get $::template grid]]}]
}

set nmax [dict get $template nband_max]
set pmax [dict get $template pband_max]
set nover [stepAbove nband_max]
set pover [stepAbove pband_max]

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

test topology-1.1 {zo_inv_1 reads cleanly} -body {
    set cell [zonal::topology::read cells/zo_inv_1.tcl $template]
    list [dict get $cell name] [dict get $cell inputs] [dict get $cell outputs] \
        [dict get $cell functions] [llength [dict get $cell devices]] \
        [dict keys [dict get $cell groups]] [dict get $cell file]
} -result {zo_inv_1 A Y {Y !A} 2 {n p} cells/zo_inv_1.tcl}

test topology-1.2 {zo_majn_1 reads cleanly} -body {
    set cell [zonal::topology::read cells/zo_majn_1.tcl $template]
    set types {}
    dict for {group size} [dict get $cell groups] {
        lappend types $group [dict get $size type]
    }
    list [dict get $cell name] [dict get $cell inputs] [dict get $cell outputs] \
        [llength [dict get $cell devices]] $types [llength [dict get $cell sleep]]
} -result {zo_majn_1 {A B C} Y 10 {nab nfet nc nfet pab pfet pc pfet} 4}

test topology-1.5 {zo_xor2b_1 reads cleanly, with its two inner stages} -body {
    set cell [zonal::topology::read cells/zo_xor2b_1.tcl $template]
    list [dict get $cell inputs] [dict get $cell outputs] [llength [dict get $cell devices]] \
        [dict keys [dict get $cell groups]] [dict get $cell stages] \
        [llength [dict get $cell sleep]] [dict get $cell neighbour]
} -result {{A B} Y 12 {ndn ndp xn xpn xps yn yp} {nd 1 x 1} 4 sky130_fd_sc_hd__xor2_1}

test topology-1.6 {zo_mux2ib_1 reads cleanly, with its transmission gates} -body {
    set cell [zonal::topology::read cells/zo_mux2ib_1.tcl $template]
    set gates {}
    foreach device [dict get $cell devices] {
        if {[dict get $device source] in {A0 A1}} {
            lappend gates [dict get $device name] [dict get $device gate]
        }
    }
    list [dict get $cell inputs] [dict get $cell functions] [dict get $cell stages] $gates \
        [llength [dict get $cell sleep]] [dict get $cell neighbour]
} -result {{A0 A1 S} {Y !((A0&!S)|(A1&S))} {sb 1 m 1} {MN0 sb MP0 S MN1 S MP1 sb} 8\
    sky130_fd_sc_hd__mux2i_1}

test topology-1.3 {every key of the returned dict is present} -body {
    lsort [dict keys [zonal::topology::read cells/zo_inv_1.tcl $template]]
} -result [lsort {name height drive inputs outputs functions devices groups
    stages sleep balance neighbour weights file}]

test topology-1.4 {group keys and the stackable flag} -body {
    set groups [dict get [zonal::topology::read cells/zo_majn_1.tcl $template] groups]
    set reference [dict get [zonal::topology::read cells/zo_inv_1.tcl $template] groups]
    list [lsort [dict keys [dict get $groups nab]]] \
        [dict get $groups nab stackable] [dict get $reference n stackable]
} -result {{finger_width fingers free length line stackable type} 1 0}

# ------------------------------------------------------------------------------
# A case using every command
# ------------------------------------------------------------------------------

test topology-2.1 {cell, pins and function} -body {
    set cell [readCase nand2.tcl]
    list [dict get $cell name] [dict get $cell height] [dict get $cell drive] \
        [dict get $cell inputs] [dict get $cell outputs] [dict get $cell functions]
} -result {zo_nand2_case 1 2 {A B} Y {Y {!(A & B)}}}

test topology-2.2 {devices in file order with their lines} -body {
    lindex [dict get [readCase nand2.tcl] devices] 1
} -result {name MN2 type nfet drain n1 gate B source VGND group n line 10}

test topology-2.3 {groups with canonical sizes} -body {
    dict get [readCase nand2.tcl] groups
} -result {n {fingers 2 finger_width 0.42 length 0.15 free {fingers width}\
    stackable 1 type nfet line 14} p {fingers 1 finger_width 0.665 length 0.15\
    free fingers stackable 0 type pfet line 15}}

test topology-2.4 {no stage, sleep in pin order, balance, neighbour, weights} -body {
    set cell [readCase nand2.tcl]
    list [dict get $cell stages] [dict get $cell sleep] [dict get $cell balance] \
        [dict get $cell neighbour] [dict get $cell weights]
} -result {{} {{A 0 B 1} {A 1 B 1}} 0.5 sky130_fd_sc_hd__nand2_2\
    {sleep 1 energy 0 delay 2 area 0.5}}

test topology-2.5 {no parse state or interpreter is left behind} -body {
    readCase nand2.tcl
    catch {readCase unknown_command.tcl}
    list [info vars {::zonal::topology::parse[0-9]*}] [interp children]
} -result {{} {}}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test topology-3.1 {unknown command} -body {
    readCase unknown_command.tcl
} -returnCodes error -result "$cases/unknown_command.tcl:7: unknown command \"colour\""

test topology-3.2 {command substitution finds no exec} -setup {
    file delete /tmp/zonal-case-escaped
} -body {
    list [refusal {readCase substitution.tcl}] [file exists /tmp/zonal-case-escaped]
} -result [list "$cases/substitution.tcl:5: unknown command \"exec\"" 0]

test topology-3.3 {wrong argument count} -body {
    readCase wrong_count.tcl
} -returnCodes error -result "$cases/wrong_count.tcl:6: wrong number of\
    arguments: should be \"pins {INPUTS} {OUTPUTS}\""

test topology-3.4 {unknown option} -body {
    readCase unknown_option.tcl
} -returnCodes error -result "$cases/unknown_option.tcl:13: unknown option\
    \"-colour\": should be \"group G -fingers F -finger_width W -length L\
    ?-free {fingers width length}? ?-stackable?\""

test topology-3.5 {a continued command is reported at its first line} -body {
    readCase continued.tcl
} -returnCodes error -match glob -result "$cases/continued.tcl:18: unknown option \"-colour\"*"

test topology-3.6 {missing cell} -body {
    readCase missing_cell.tcl
} -returnCodes error -result "$cases/missing_cell.tcl:12: the file has no cell command"

test topology-3.7 {missing pins} -body {
    readCase missing_pins.tcl
} -returnCodes error -result "$cases/missing_pins.tcl:12: the file has no pins command"

test topology-3.8 {input that no device uses} -body {
    readCase missing_input.tcl
} -returnCodes error -result "$cases/missing_input.tcl:6: missing pin B: no\
    device terminal uses it"

test topology-3.9 {output that no device uses} -body {
    readCase missing_output.tcl
} -returnCodes error -result "$cases/missing_output.tcl:6: missing pin Z: no\
    device terminal uses it"

test topology-3.10 {output without a function} -body {
    readCase no_function.tcl
} -returnCodes error -result "$cases/no_function.tcl:6: output Y has no function"

test topology-3.11 {function of a non-output} -body {
    readCase function_of_input.tcl
} -returnCodes error -result "$cases/function_of_input.tcl:8: function of A,\
    which is not an output"

test topology-3.12 {function with a foreign operator} -body {
    readCase function_operator.tcl
} -returnCodes error -result "$cases/function_operator.tcl:7: function of Y:\
    unexpected \"+\" in {!(A + B)}"

test topology-3.13 {function reading a non-input} -body {
    readCase function_name.tcl
} -returnCodes error -result "$cases/function_name.tcl:7: function of Y reads\
    C, which is not an input"

test topology-3.14 {net with one terminal} -body {
    readCase one_terminal.tcl
} -returnCodes error -result "$cases/one_terminal.tcl:10: net n1 has one\
    terminal, the drain of MX"

test topology-3.15 {device type} -body {
    readCase device_type.tcl
} -returnCodes error -result "$cases/device_type.tcl:9: device MN: type nmos is\
    not nfet or pfet"

test topology-3.16 {undefined group} -body {
    readCase undefined_group.tcl
} -returnCodes error -result "$cases/undefined_group.tcl:10: device MP: group\
    pull_up is not defined"

test topology-3.17 {group holding nfets and pfets} -body {
    readCase mixed_group.tcl
} -returnCodes error -result "$cases/mixed_group.tcl:12: group both holds both\
    nfets and pfets"

test topology-3.18 {group holding no device} -body {
    readCase empty_group.tcl
} -returnCodes error -result "$cases/empty_group.tcl:14: group spare holds no device"

test topology-3.19 {zero fingers} -body {
    readCase fingers_zero.tcl
} -returnCodes error -result "$cases/fingers_zero.tcl:13: group p: fingers 0\
    is not an integer >= 1"

test topology-3.20 {fractional fingers} -body {
    readCase fingers_fraction.tcl
} -returnCodes error -result "$cases/fingers_fraction.tcl:13: group p: fingers\
    1.5 is not an integer >= 1"

test topology-3.21 {fingers with a leading zero, which Tcl would read as octal} -body {
    readCase fingers_octal.tcl
} -returnCodes error -result "$cases/fingers_octal.tcl:13: group p: fingers 08\
    is not an integer >= 1"

test topology-3.22 {start size against the reference} -body {
    readCase reference_size.tcl
} -returnCodes error -result "$cases/reference_size.tcl:12: group n: start\
    sizes against the reference need the sizing loop, which is not built yet"

test topology-3.23 {sleep state naming a non-input} -body {
    readCase sleep_non_input.tcl
} -returnCodes error -result "$cases/sleep_non_input.tcl:17: sleep state\
    {A 1 B 1 Y 0} names Y, which is not an input"

test topology-3.24 {sleep state missing an input} -body {
    readCase sleep_missing_input.tcl
} -returnCodes error -result "$cases/sleep_missing_input.tcl:17: sleep state\
    {A 1} misses input B"

test topology-3.25 {sleep state with a value other than 0 or 1} -body {
    readCase sleep_value.tcl
} -returnCodes error -result "$cases/sleep_value.tcl:17: sleep state {A x B 1}\
    gives A the value x, not 0 or 1"

test topology-3.26 {garbled file: open brace} -body {
    readCase garbled_brace.tcl
} -returnCodes error -result "$cases/garbled_brace.tcl:9: unbalanced brace or\
    quote: the command that starts here never closes"

test topology-3.27 {garbled file: open quote} -body {
    readCase garbled_quote.tcl
} -returnCodes error -result "$cases/garbled_quote.tcl:7: unbalanced brace or\
    quote: the command that starts here never closes"

test topology-3.28 {garbled file: stray close brace} -body {
    readCase extra_brace.tcl
} -returnCodes error -result "$cases/extra_brace.tcl:6: extra characters after\
    close-brace"

test topology-3.29 {missing file} -body {
    readCase absent.tcl
} -returnCodes error -result "$cases/absent.tcl:1: cannot be read: no such file\
    or directory"

test topology-3.30 {cell given twice} -body {
    readCase cell_twice.tcl
} -returnCodes error -result "$cases/cell_twice.tcl:7: cell given twice: first\
    at line 5"

test topology-3.31 {cell height} -body {
    readCase cell_height.tcl
} -returnCodes error -result "$cases/cell_height.tcl:5: cell height 3 is not 1 or 2"

test topology-3.32 {weights override with a negative} -body {
    readCase weights_override.tcl
} -returnCodes error -result "$cases/weights_override.tcl:7: weight energy -1\
    is not a non-negative number"

test topology-3.33 {nets that differ only in case} -body {
    readCase case_nets.tcl
} -returnCodes error -result "$cases/case_nets.tcl:10: net N1 differs from net\
    n1 only in case"

test topology-3.34 {a stage on a net that no gate reads} -body {
    readCase stage_not_gate.tcl
} -returnCodes error -result "$cases/stage_not_gate.tcl:17: stage n1 is the gate\
    of no device"

test topology-3.35 {a stage on the output} -body {
    readCase stage_pin.tcl
} -returnCodes error -result "$cases/stage_pin.tcl:15: stage Y is a pin or a\
    rail, not an inner node"

test topology-3.36 {a stage on an inner node that gates read} -body {
    dict get [readCase stage_inner.tcl] stages
} -result {mid 2}

test topology-3.37 {a transmission gate whose two gates are one net} -body {
    readCase gate_same.tcl
} -returnCodes error -result "$cases/gate_same.tcl:12: devices MNT and MPT form\
    a transmission gate whose two gates are both sb"

test topology-3.38 {the same transmission gate on sb and S} -body {
    llength [dict get [readCase gate_pair.tcl] devices]
} -result 6

# ------------------------------------------------------------------------------
# Size limits, each side of each limit
# ------------------------------------------------------------------------------

test topology-4.1 {nfet finger width below the floor} -body {
    limitCase 0.415 0.15 0.42 0.15
} -result {12: group n: finger width 0.415 is below the minimum 0.42}

test topology-4.2 {nfet finger width at the floor} -body {
    limitCase 0.42 0.15 0.42 0.15
} -result accepted

test topology-4.3 {nfet finger width off the grid} -body {
    limitCase 0.4225 0.15 0.42 0.15
} -result {12: group n: finger width 0.4225 is off the 0.005 grid}

test topology-4.4 {nfet finger width on the grid} -body {
    limitCase 0.425 0.15 0.42 0.15
} -result accepted

test topology-4.5 {nfet length below the floor} -body {
    limitCase 0.42 0.145 0.42 0.15
} -result {12: group n: length 0.145 is below the minimum 0.15}

test topology-4.6 {nfet length at the floor} -body {
    limitCase 0.42 0.15 0.42 0.15
} -result accepted

test topology-4.7 {nfet finger width one step over the band} -body {
    limitCase $nover 0.15 0.42 0.15
} -result "12: group n: finger width $nover is above the nfet band maximum $nmax"

test topology-4.8 {nfet finger width at the band maximum} -body {
    limitCase $nmax 0.15 0.42 0.15
} -result accepted

test topology-4.9 {pfet finger width below the floor} -body {
    limitCase 0.42 0.15 0.415 0.15
} -result {13: group p: finger width 0.415 is below the minimum 0.42}

test topology-4.10 {pfet finger width at the floor} -body {
    limitCase 0.42 0.15 0.42 0.15
} -result accepted

test topology-4.11 {pfet finger width off the grid} -body {
    limitCase 0.42 0.15 0.4225 0.15
} -result {13: group p: finger width 0.4225 is off the 0.005 grid}

test topology-4.12 {pfet finger width on the grid} -body {
    limitCase 0.42 0.15 0.425 0.15
} -result accepted

test topology-4.13 {pfet length below the floor} -body {
    limitCase 0.42 0.15 0.42 0.145
} -result {13: group p: length 0.145 is below the minimum 0.15}

test topology-4.14 {pfet length at the floor} -body {
    limitCase 0.42 0.15 0.42 0.15
} -result accepted

test topology-4.15 {pfet finger width one step over the band} -body {
    limitCase 0.42 0.15 $pover 0.15
} -result "13: group p: finger width $pover is above the pfet band maximum $pmax"

test topology-4.16 {pfet finger width at the band maximum} -body {
    limitCase 0.42 0.15 $pmax 0.15
} -result accepted

test topology-4.17 {length off the grid} -body {
    limitCase 0.42 0.1525 0.42 0.15
} -result {12: group n: length 0.1525 is off the 0.005 grid}

test topology-4.18 {digits below 0.0001 um are off the grid, not rounded} -body {
    limitCase 0.42 0.15 0.42000001 0.15
} -result {13: group p: finger width 0.42000001 is off the 0.005 grid}

test topology-4.19 {trailing zeros are exact} -body {
    limitCase 0.4200 0.15000 0.42 0.15
} -result accepted

test topology-4.20 {a width that is not a number} -body {
    limitCase wide 0.15 0.42 0.15
} -result {12: group n: finger width wide is not a number}

finish

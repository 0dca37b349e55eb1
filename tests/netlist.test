# ==============================================================================
# netlist.test  CDL schematics and Verilog models
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

set nand2 tests/cases/topology/nand2.tcl
set verilogCases tests/cases/verilog

# A topology built in place, for operators and constants no cell uses yet.
set logic {
    name      zo_logic_case
    inputs    {A B C}
    outputs   {X Y Z}
    functions {X {A ^ B} Y {!(A & 1) | (B & 0)} Z {(A|B) ^ !C}}
    file      tests/netlist.test
}

proc topologyOf {path} {
    zonal::topology::read $path $::template
}

proc schematicOf {path} {
    set topology [topologyOf $path]
    zonal::netlist::cdl $topology [zonal::decision::start $topology]
}

# Instance lines, one list per line.
proc instances {schematic} {
    set lines {}
    foreach line [split $schematic \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Expected instance lines, from the topology and the decision.
# The inner nets of series strings, named in INNER, are split per finger.
proc expectedInstances {topology decision {inner {}}} {
    set models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt}
    set bodies {nfet VNB pfet VPB}
    set lines {}
    foreach device [dict get $topology devices] {
        dict with device {}
        set size [dict get $decision groups $group]
        set fingers [dict get $size fingers]
        for {set k 1} {$k <= $fingers} {incr k} {
            set d [expr {$drain in $inner && $fingers > 1 ? "${drain}_$k" : $drain}]
            set s [expr {$source in $inner && $fingers > 1 ? "${source}_$k" : $source}]
            lappend lines "X${name}_$k $d $gate $s [dict get $bodies $type]\
                [dict get $models $type] w=[dict get $size finger_width]\
                l=[dict get $size length]"
        }
    }
    return $lines
}

# Value of an output for one assignment of the inputs, from the topology's
# function; the function language reads the same in Tcl's expr.
proc evaluate {expression values} {
    expr [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
}

# Path delays of every arc, rise 0.1 ns and fall 0.2 ns, for models whose
# Liberty is not under test.
proc specifyOf {topology} {
    set delays [dict create]
    dict for {output expression} [dict get $topology functions] {
        foreach input [dict get $topology inputs] {
            if {[regexp "\\m$input\\M" $expression]} {
                dict set delays $output $input {0.1 0.2}
            }
        }
    }
    return [dict create file case.lib delays $delays transition 0.1 load 0.01]
}

proc modelOf {topology} {
    zonal::netlist::verilog $topology [specifyOf $topology]
}

proc writeModel {topology} {
    writeFile [file join [scratch] [dict get $topology name].v] [modelOf $topology]
}

# A bench that walks every input pattern and prints inputs and outputs.
proc writeBench {topology} {
    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]
    set connections {}
    foreach pin [concat $inputs $outputs] {
        lappend connections ".$pin\($pin\)"
    }
    set count [expr {1 << [llength $inputs]}]
    set text "module bench;\n"
    append text "    reg [join $inputs {, }];\n"
    append text "    wire [join $outputs {, }];\n"
    append text "    integer i;\n"
    append text "    [dict get $topology name] dut (\n"
    append text "`ifdef USE_POWER_PINS\n"
    append text "        .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0),\n"
    append text "`endif\n"
    append text "        [join $connections {, }]);\n"
    append text "    initial begin\n"
    append text "        for (i = 0; i < $count; i = i + 1) begin\n"
    append text "            {[join $inputs {, }]} = i;\n"
    append text "            #1 \$display(\"%b %b\", {[join $inputs {, }]}, {[join $outputs {, }]});\n"
    append text "        end\n"
    append text "    end\n"
    append text "endmodule\n"
    writeFile [file join [scratch] bench.v] $text
}

proc expectedTable {topology} {
    set inputs [dict get $topology inputs]
    set count [expr {1 << [llength $inputs]}]
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set values {}
        set pattern ""
        foreach input $inputs bit [split [format %0*b [llength $inputs] $i] ""] {
            dict set values $input $bit
            append pattern $bit
        }
        set result ""
        foreach output [dict get $topology outputs] {
            append result [evaluate [dict get $topology functions $output] $values]
        }
        lappend lines "$pattern $result"
    }
    return $lines
}

# Runs a tool and returns "ok", or what it printed; a missing tool fails.
proc clean {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        return "[lindex $args 0] failed: $output"
    }
    if {$output ne ""} {
        return "[lindex $args 0] printed: $output"
    }
    return ok
}

# ------------------------------------------------------------------------------
# CDL
# ------------------------------------------------------------------------------

test netlist-1.1 {schematic of the nand2 case} -body {
    schematicOf $nand2
} -result {* zo_nand2_case schematic
* Generated by zonal from tests/cases/topology/nand2.tcl and its sizing decision.

.subckt zo_nand2_case A B Y VGND VNB VPB VPWR
XMN1_1 Y A n1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1_2 Y A n1_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_1 n1_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_2 n1_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
XMP2_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
.ends
}

foreach {number cell ports inner} {
    1 zo_inv_1  {A Y VGND VNB VPB VPWR}       {}
    2 zo_majn_1 {A B C Y VGND VNB VPB VPWR}   {n1 p1}
} {
    test netlist-2.$number "port order of $cell" -body {
        set lines [split [schematicOf cells/$cell.tcl] \n]
        list [lindex $lines 0] [lindex $lines 3] [lindex $lines end-1]
    } -result [list "* $cell schematic" ".subckt $cell $ports" .ends]

    test netlist-2.$number.1 "one instance per finger of $cell" -body {
        set topology [topologyOf cells/$cell.tcl]
        set decision [zonal::decision::start $topology]
        expr {[instances [zonal::netlist::cdl $topology $decision]]
            eq [expectedInstances $topology $decision]}
    } -result 1

    test netlist-2.$number.2 "instances follow a changed decision of $cell" -body {
        set topology [topologyOf cells/$cell.tcl]
        set decision [zonal::decision::start $topology]
        dict for {group size} [dict get $decision groups] {
            dict set decision groups $group fingers [expr {[dict get $size fingers] + 1}]
        }
        expr {[instances [zonal::netlist::cdl $topology $decision]]
            eq [expectedInstances $topology $decision $inner]}
    } -result 1
}

test netlist-2.3 {zo_majn_1 has 5 nfet and 2*1+3*3 pfet lines at its start sizes} -body {
    set count 0
    foreach line [instances [schematicOf cells/zo_majn_1.tcl]] {
        if {[regexp {sky130_fd_pr__[np]fet_01v8} $line]} {
            incr count
        }
    }
    set count
} -result 16

test netlist-2.4 {schematic of a decision for another cell} -body {
    set decision [zonal::decision::start [topologyOf cells/zo_inv_1.tcl]]
    zonal::netlist::cdl [topologyOf $nand2] $decision
} -returnCodes error -result {the decision is for zo_inv_1, not zo_nand2_case}

test netlist-2.5 {schematic of a decision missing a group} -body {
    set topology [topologyOf $nand2]
    set decision [zonal::decision::start $topology]
    dict unset decision groups p
    zonal::netlist::cdl $topology $decision
} -returnCodes error -result {device MP1: the decision has no group p}

# ------------------------------------------------------------------------------
# Verilog text
# ------------------------------------------------------------------------------

test netlist-3.1 {model of the nand2 case} -body {
    set topology [topologyOf $nand2]
    zonal::netlist::verilog $topology [zonal::netlist::specify $topology \
        $verilogCases/nand2.lib nand2.lib]
} -result {// =============================================================================
// zo_nand2_case  Functional model
// =============================================================================
// Generated by zonal from tests/cases/topology/nand2.tcl and nand2.lib.
// Path delays are cell_rise and cell_fall of that file at an input
// transition of 0.1 ns and a load of 0.01 pF.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module zo_nand2_case (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire A,
    input  wire B,
    output wire Y
);

    assign Y = ~(A & B);

    specify
        (A => Y) = (0.0222, 0.1222);
        (B => Y) = (0.0444, 0.1444);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
}

test netlist-3.2 {operators and constants} -body {
    set assigns {}
    foreach line [split [modelOf $logic] \n] {
        if {[string match *assign* $line]} {
            lappend assigns [string trim $line]
        }
    }
    set assigns
} -result {{assign X = A ^ B;} {assign Y = ~(A & 1'b1) | (B & 1'b0);}\
    {assign Z = (A|B) ^ ~C;}}

# ------------------------------------------------------------------------------
# Verilog tools
# ------------------------------------------------------------------------------

foreach {number source} {
    1 cells/zo_inv_1.tcl
    2 cells/zo_majn_1.tcl
    3 logic
} {
    test netlist-4.$number "model parses in iverilog and yosys: $source" -body {
        set topology [expr {$source eq "logic" ? $logic : [topologyOf $source]}]
        set model [writeModel $topology]
        list \
            [clean iverilog -g2012 -o /dev/null $model] \
            [clean iverilog -g2012 -DUSE_POWER_PINS -o /dev/null $model] \
            [clean yosys -q -p "read_verilog $model"] \
            [clean yosys -q -p "read_verilog -DUSE_POWER_PINS $model"]
    } -result {ok ok ok ok}

    test netlist-4.$number.1 "simulated truth table matches the function: $source" -body {
        set topology [expr {$source eq "logic" ? $logic : [topologyOf $source]}]
        set model [writeModel $topology]
        set bench [writeBench $topology]
        set expected [expectedTable $topology]
        set results {}
        foreach define {{} -DUSE_POWER_PINS} {
            set binary [file join [scratch] bench.vvp]
            exec iverilog -g2012 {*}$define -o $binary $model $bench
            set table [lsearch -all -inline -regexp [split [exec vvp -n $binary] \n] \
                {^[01]+ [01xz]+$}]
            lappend results [expr {$table eq $expected}]
        }
        set results
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Path delays from Liberty
# ------------------------------------------------------------------------------

test netlist-5.1 {rise and fall come from their own tables} -body {
    dict get [zonal::netlist::specify [topologyOf $nand2] \
        $verilogCases/nand2.lib nand2.lib] delays
} -result {Y {A {0.0222 0.1222} B {0.0444 0.1444}}}

test netlist-5.2 {an arc missing from the Liberty} -body {
    zonal::netlist::specify [topologyOf $nand2] $verilogCases/one_arc.lib x
} -returnCodes error -result "$verilogCases/one_arc.lib: zo_nand2_case has no\
    arc from B to Y"

test netlist-5.3 {a group that never closes} -body {
    zonal::netlist::specify [topologyOf $nand2] $verilogCases/unclosed.lib x
} -returnCodes error -result "$verilogCases/unclosed.lib: group library never closes"

test netlist-5.4 {a table row one value short} -body {
    zonal::netlist::specify [topologyOf $nand2] $verilogCases/short_row.lib x
} -returnCodes error -result "$verilogCases/short_row.lib: zo_nand2_case/Y\
    cell_rise has a row of 2 values for 3 loads"

test netlist-5.5 {a word among the values} -body {
    zonal::netlist::specify [topologyOf $nand2] $verilogCases/text.lib x
} -returnCodes error -result "$verilogCases/text.lib: zo_nand2_case/Y cell_fall:\
    \"fast\" is not a number"

test netlist-5.6 {a missing Liberty file} -body {
    zonal::netlist::specify [topologyOf $nand2] $verilogCases/absent.lib x
} -returnCodes error -result "$verilogCases/absent.lib cannot be read"

test netlist-5.7 {a Liberty without the cell} -body {
    zonal::netlist::specify [topologyOf cells/zo_inv_1.tcl] $verilogCases/nand2.lib x
} -returnCodes error -result "$verilogCases/nand2.lib has no cell zo_inv_1"

test netlist-5.8 {a cell with no committed Liberty stops, naming the target} -body {
    zonal::netlist::committed [scratch] zo_new_1
} -returnCodes error -result "zo_new_1 has no committed Liberty\
    views/lib/tt/zo_new_1.lib: its drawn views are built, so run make liberty\
    benches, then make update-views"

test netlist-5.9 {the shipped cells have their committed Liberty} -body {
    lmap cell {zo_inv_1 zo_majn_1} {zonal::netlist::committed . $cell}
} -result {views/lib/tt/zo_inv_1.lib views/lib/tt/zo_majn_1.lib}

finish

# ==============================================================================
# bench.test  fo4 deck generator, drive rule and threshold bench
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::models 0.1
package require zonal::spice  0.1
package require zonal::bench  0.1

# The drive cases are sized against the inverter that was committed when
# they were written (n 1 x 0.42/1.0 um, p 3 x 0.6 um), kept here, so that a
# new reference does not move their figures.
set reference tests/cases/drive/zo_inv_1_reference.cdl

proc caseTopology {path {schematic ""}} {
    set topology [zonal::topology::read $path $::template]
    dict set topology file $path
    if {$schematic ne ""} {
        dict set topology schematic $schematic
    }
    return $topology
}

proc driveCase {name} {
    caseTopology tests/cases/drive/$name.tcl tests/cases/drive/$name.cdl
}

proc cellTopology {cell} {
    caseTopology cells/$cell.tcl views/cdl/$cell.cdl
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The typical corner's model subset, built once from the kit.
proc models {} {
    global env modelsPath
    if {![info exists modelsPath]} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, and the bench tests need the kit's models"
        }
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        set modelsPath [writeFile [file join [scratch] tt.spice] \
            [zonal::models::subset $library tt]]
    }
    return $modelsPath
}

# Figures of the fo4 deck of CELLS at tt, 1.8 V, against the schematic
# reference, each run in a folder of its own.
proc fo4 {cells netlists args} {
    global reference runs
    set deck [zonal::bench::deck fo4 $cells {*}$args]
    set text [zonal::bench::standalone $deck [models] 25 1.8 [concat $reference $netlists]]
    set output [zonal::spice::run [file join [scratch] run[incr runs]] $text]
    set detail [expr {[dict exists $args -detail] && [dict get $args -detail]}]
    return [zonal::spice::parse $output [zonal::bench::figures $cells $detail]]
}
set runs 0

# Drive cases run once with every node's ratio.
proc driveFigures {name} {
    global driveRuns
    if {![info exists driveRuns($name)]} {
        set driveRuns($name) [fo4 [list [driveCase $name]] \
            [list tests/cases/drive/$name.cdl] -detail 1]
    }
    return $driveRuns($name)
}

proc ratio {figures name} {
    format %.4f [dict get $figures $name]
}

# ------------------------------------------------------------------------------
# Logic of a topology
# ------------------------------------------------------------------------------

test bench-stages-1 {an inner stage is a gate net that is no pin and no supply} -body {
    list [zonal::bench::stages [driveCase zo_drive_min_case]] \
        [zonal::bench::stages [cellTopology zo_majn_1]] \
        [zonal::bench::stages [cellTopology zo_inv_1]]
} -result {mid {} {}}

test bench-vectors-1 {every arc of zo_majn_1 in every side state that sensitises it} -body {
    lmap vector [zonal::bench::vectors [cellTopology zo_majn_1]] {
        list [dict get $vector input] [dict get $vector side] \
            [dict get $vector before Y] [dict get $vector after Y]
    }
} -result {{A {B 0 C 1} 1 0} {A {B 1 C 0} 1 0} {B {A 0 C 1} 1 0} {B {A 1 C 0} 1 0} {C {A 0 B 1} 1 0} {C {A 1 B 0} 1 0}}

test bench-vectors-2 {the inner stage's own edges are known} -body {
    set vector [lindex [zonal::bench::vectors [driveCase zo_drive_min_case]] 0]
    list [dict get $vector before] [dict get $vector after]
} -result {{Y 0 mid 1} {Y 1 mid 0}}

test bench-vectors-5 {a node joined to the switching input by an open transmission gate is passed} -body {
    lmap vector [zonal::bench::vectors [driveCase zo_mux_ref_case]] {
        list [zonal::bench::Label $vector] [dict get $vector passed]
    }
} -result {{a0_a10s0 m} {a0_a11s0 m} {a1_a00s1 m} {a1_a01s1 m} {s_a00a10 {}} {s_a00a11 {}}\
    {s_a01a10 {}} {s_a01a11 {}}}

test bench-vectors-3 {devices that do not give the function are refused} -body {
    refusal {zonal::bench::vectors [caseTopology tests/cases/bench/wrong_function.tcl]}
} -result {zo_wrong_case: the devices give Y = 1 for {A 0}, but its function gives 0}

test bench-vectors-4 {a topology with no function is refused} -body {
    set topology [driveCase zo_drive_ref_case]
    dict set topology functions {}
    refusal {zonal::bench::vectors $topology}
} -result {zo_drive_ref_case: output Y has no function}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test bench-deck-1 {the deck is the same on every generation and says how it is made} -body {
    set cells [list [cellTopology zo_inv_1] [cellTopology zo_majn_1]]
    set first [zonal::bench::deck fo4 $cells]
    set second [zonal::bench::deck fo4 $cells]
    list [expr {$first eq $second}] [lindex [split $first \n] 0] \
        [string match "*Generated by zonal bench fo4 from cells/zo_inv_1.tcl,*" $first]
} -result {1 {* fo4 bench: drive of every stage against the reference inverter} 1}

test bench-deck-2 {the replica holds every drawn finger of the fanout on one drain node} -body {
    set deck [zonal::bench::deck fo4 [list [driveCase zo_drive_ref_case]]]
    lmap line [split $deck \n] {
        if {![string match xrep_* $line]} continue
        regsub -all {\s+} $line " "
    }
} -result {{xrep_zo_drive_ref_case_mid ramp rep_zo_drive_ref_case_mid 0 0 vdd vdd zo_inv_1} {xrep_zo_drive_ref_case_mid_mn2_1 rep_zo_drive_ref_case_mid_d rep_zo_drive_ref_case_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1} {xrep_zo_drive_ref_case_mid_mp2_1 rep_zo_drive_ref_case_mid_d rep_zo_drive_ref_case_mid vload vload sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15} {xrep_zo_drive_ref_case_mid_mp2_2 rep_zo_drive_ref_case_mid_d rep_zo_drive_ref_case_mid vload vload sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15} {xrep_zo_drive_ref_case_mid_mp2_3 rep_zo_drive_ref_case_mid_d rep_zo_drive_ref_case_mid vload vload sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15}}

test bench-deck-3 {a stage of drive 2 gets half its fanout and half its wiring} -body {
    set topology [caseTopology tests/cases/bench/zo_stage_case.tcl \
        tests/cases/bench/zo_stage_case.cdl]
    dict set topology extracted tests/cases/bench/zo_stage_case.spice
    set deck [zonal::bench::deck fo4 [list $topology]]
    lmap line [split $deck \n] {
        if {![regexp {^(xrep_zo_stage_case_mid_|crep_zo_stage_case_mid\s)} $line]} continue
        lrange [regexp -all -inline {\S+} $line] end-1 end
    }
} -result {{l=1 m=0.5} {l=1 m=0.5} {l=0.15 m=0.5} {l=0.15 m=0.5} {l=0.15 m=0.5} {0 0.17f}}

test bench-wiring-1 {wiring counts the node's pieces, never a look-alike or a piece-to-piece capacitor} -body {
    set text [readFile tests/cases/bench/zo_stage_case.spice]
    format %.4g [zonal::bench::wiring $text zo_stage_case mid]
} -result 3.4e-16

test bench-wiring-2 {a capacitance that is no number is refused} -body {
    refusal {zonal::bench::wiring ".subckt zo_x A\nC1 mid 0 big\n.ends" zo_x mid}
} -result {capacitance "big" is not a number}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test bench-input-1 {an unknown bench is refused} -body {
    refusal {zonal::bench::deck fo5 [list [driveCase zo_drive_ref_case]]}
} -result {unknown bench fo5: the only generated bench is fo4}

test bench-input-2 {an unknown option is refused} -body {
    refusal {zonal::bench::deck fo4 [list [driveCase zo_drive_ref_case]] -loops 3}
} -result {unknown option "-loops": should be -iterations, -start, -detail, -cost, -ramps, -hold or -steps}

test bench-input-10 {given ramps must be a positive rise and fall, and the hold at least 2 ramps} -body {
    set cells [list [driveCase zo_drive_ref_case]]
    list [refusal {zonal::bench::deck fo4 $cells -ramps 1e-10}] \
        [refusal {zonal::bench::deck fo4 $cells -ramps {1e-10 -2e-10}}] \
        [refusal {zonal::bench::deck fo4 $cells -hold 1}] \
        [refusal {zonal::bench::deck fo4 $cells -cost maybe}] \
        [refusal {zonal::bench::deck fo4 $cells -steps 9}]
} -result {{-ramps {1e-10} is not a rise and a fall time} {-ramps {1e-10 -2e-10} is not a rise and a fall time} {-hold 1 is not a count of at least 2 ramps} {-cost maybe is not a boolean} {-steps 9 is not a count of at least 10 time steps}}

test bench-ramps-4 {given ramps leave out the fixed-point search and the reference's window} -body {
    set deck [zonal::bench::deck fo4 [list [driveCase zo_drive_ref_case]] -ramps {2e-10 3e-10} -hold 4]
    list [regexp -line {^repeat } $deck] [regexp -line {^set rise = 2e-10$} $deck] \
        [regexp -line {^  let start = longest$} $deck] [regexp -line {^  let hold = 4 \* longest$} $deck]
} -result {0 1 1 1}

test bench-cost-1 {the cost adds an energy for every vector and a delay for every output edge} -body {
    set majority [cellTopology zo_majn_1]
    set names [zonal::bench::figures [list $majority] 0 1]
    list [llength [lsearch -all $names energy_*]] [llength [lsearch -all $names delay_*]] \
        [lsearch -inline $names delay_fall_zo_majn_1_c_a1b0_y] [llength [lsearch -all $names sleep_*]]
} -result {6 12 delay_fall_zo_majn_1_c_a1b0_y 0}

test bench-cost-2 {each driven input has a zo_inv_1 driver on the counted supply} -body {
    set deck [zonal::bench::deck fo4 [list [cellTopology zo_inv_1]] -cost 1]
    list [regexp -line {^xcost_zo_inv_1_a_driver\s+ramp cost_zo_inv_1_a_in 0 0 cost_zo_inv_1_a_vdd cost_zo_inv_1_a_vdd zo_inv_1$} $deck] \
        [regexp -line {^xcost_zo_inv_1_a\s+cost_zo_inv_1_a_in cost_zo_inv_1_a_y 0 0 cost_zo_inv_1_a_vdd cost_zo_inv_1_a_vdd zo_inv_1$} $deck] \
        [regexp -line {integ i\(vcost_zo_inv_1_a\) from=\$&start to=\$&end} $deck]
} -result {1 1 1}

test bench-input-3 {an iteration count of zero is refused} -body {
    refusal {zonal::bench::deck fo4 [list [driveCase zo_drive_ref_case]] -iterations 0}
} -result {-iterations 0 is not a count of at least 1}

test bench-input-4 {a missing schematic is refused} -body {
    set topology [driveCase zo_drive_ref_case]
    dict set topology schematic tests/cases/bench/missing.cdl
    refusal {zonal::bench::deck fo4 [list $topology]}
} -result {schematic tests/cases/bench/missing.cdl cannot be read}

test bench-input-5 {a schematic without the cell is refused} -body {
    set topology [driveCase zo_drive_ref_case]
    dict set topology schematic tests/cases/bench/no_subcircuit.cdl
    refusal {zonal::bench::deck fo4 [list $topology]}
} -result {tests/cases/bench/no_subcircuit.cdl holds no subcircuit zo_drive_ref_case}

test bench-input-6 {a missing extracted netlist is refused} -body {
    set topology [driveCase zo_drive_ref_case]
    dict set topology extracted tests/cases/bench/missing.spice
    refusal {zonal::bench::deck fo4 [list $topology]}
} -result {extracted netlist tests/cases/bench/missing.spice cannot be read}

test bench-input-7 {a cell given twice is refused} -body {
    set topology [driveCase zo_drive_ref_case]
    refusal {zonal::bench::deck fo4 [list $topology $topology]}
} -result {cell zo_drive_ref_case is given twice}

test bench-input-8 {an unknown cell stops zonal bench} -body {
    set out [file join [scratch] unknown.sp]
    set status [catch {exec [info nameofexecutable] bin/zonal bench fo4 $out zo_nope_1 2>@1} message]
    list $status [string match "zonal bench: */cells/zo_nope_1.tcl:1: cannot be read*" $message] \
        [file exists $out]
} -result {1 1 0}

test bench-input-9 {a missing cell netlist stops the run before ngspice} -body {
    set deck [zonal::bench::deck fo4 [list [driveCase zo_drive_ref_case]]]
    refusal {zonal::bench::standalone $deck [models] 25 1.8 {tests/cases/bench/missing.cdl}}
} -result {tests/cases/bench/missing.cdl cannot be read}

# ------------------------------------------------------------------------------
# Rule and worst pick
# ------------------------------------------------------------------------------

proc ruleFigures {args} {
    dict merge {rise_ratio_x 1 fall_ratio_x 1 voh_x 0.9 vol_x 0.1} $args
}

test bench-judge-1 {figures exactly at every limit pass} -body {
    zonal::bench::judge [ruleFigures] x
} -result {}

test bench-judge-2 {a rise ratio just over 1 fails the rule} -body {
    zonal::bench::judge [ruleFigures rise_ratio_x 1.0001] x
} -result {{rise_ratio_x 1.0001 1}}

test bench-judge-3 {a fall ratio just over 1 fails the rule} -body {
    zonal::bench::judge [ruleFigures fall_ratio_x 1.0001] x
} -result {{fall_ratio_x 1.0001 1}}

test bench-judge-4 {levels just past 0.9 and 0.1 VDD fail} -body {
    zonal::bench::judge [ruleFigures voh_x 0.8999 vol_x 0.1001] x
} -result {{voh_x 0.8999 0.9} {vol_x 0.1001 0.1}}

test bench-judge-5 {a missing figure is refused} -body {
    refusal {zonal::bench::judge [dict remove [ruleFigures] vol_x] x}
} -result {figure vol_x is missing}

test bench-worst-1 {the worst of unequal values is picked in both orders} -body {
    set lines [list "* worst pick" "v1 a 0 1" "r1 a 0 1" ".control" "op" \
        "let small = 0.7" "let large = 1.2"]
    foreach {name values sense} {
        largest_first  {large small} max
        largest_last   {small large} max
        least_first    {small large} min
        least_last     {large small} min
    } {
        lappend lines {*}[zonal::bench::worst $name $values $sense]
    }
    set names {largest_first largest_last least_first least_last}
    lappend lines [zonal::spice::report $names] ".endc" ".end"
    set output [zonal::spice::run [file join [scratch] worst] [join $lines \n]\n]
    set figures [zonal::spice::parse $output $names]
    lmap name $names {format %.2f [dict get $figures $name]}
} -result {1.20 1.20 0.70 0.70}

# ------------------------------------------------------------------------------
# Fixed point of the ramps
# ------------------------------------------------------------------------------

test bench-ramps-1 {the ramps converge within five iterations} -body {
    set figures [driveFigures zo_drive_ref_case]
    set count [dict get $figures ramp_iterations]
    list [expr {$count >= 1 && $count <= 5}] \
        [expr {[dict get $figures ramp_rise_ps] > 0 && [dict get $figures ramp_fall_ps] > 0}]
} -result {1 1}

test bench-ramps-2 {a limit one iteration short of the fixed point fails, and one at it passes} -body {
    set count [expr {int([dict get [driveFigures zo_drive_ref_case] ramp_iterations])}]
    set cells [list [driveCase zo_drive_ref_case]]
    set netlists {tests/cases/drive/zo_drive_ref_case.cdl}
    set short [refusal {fo4 $cells $netlists -iterations [expr {$count - 1}]}]
    set enough [fo4 $cells $netlists -iterations $count]
    list [string match "*error: the input ramps did not converge in [expr {$count - 1}] iterations" $short] \
        [expr {[dict get $enough ramp_rise_ps] == [dict get [driveFigures zo_drive_ref_case] ramp_rise_ps]}]
} -result {1 1}

test bench-ramps-3 {ramps that start far from the fixed point fail after five iterations} -body {
    set message [refusal {fo4 [list [driveCase zo_drive_ref_case]] \
        {tests/cases/drive/zo_drive_ref_case.cdl} -start 1e-7}]
    string match "*error: the input ramps did not converge in 5 iterations" $message
} -result 1

# ------------------------------------------------------------------------------
# Drive rule
# ------------------------------------------------------------------------------

test bench-drive-1 {a minimum inner stage behind a reference output inverter fails} -body {
    set figures [driveFigures zo_drive_min_case]
    set misses [lmap miss [zonal::bench::judge $figures zo_drive_min_case] {lindex $miss 0}]
    expr {"rise_ratio_zo_drive_min_case" in $misses}
} -result 1

test bench-drive-2 {the minimum inner stage itself is what breaks the rise bound} -body {
    set figures [driveFigures zo_drive_min_case]
    expr {[dict get $figures rise_zo_drive_min_case_a_mid] > 1.5}
} -result 1

test bench-drive-3 {a reference-strength inner stage passes} -body {
    zonal::bench::judge [driveFigures zo_drive_ref_case] zo_drive_ref_case
} -result {}

# D1 pins where the reference-strength buffer stands while bench-drive-3 is a
# listed miss, so that a change of load or ramp still fails a test.
test bench-drive-6 {the reference-strength buffer misses only its output fall, by under 1%} -body {
    set figures [driveFigures zo_drive_ref_case]
    list [expr {[dict get $figures rise_ratio_zo_drive_ref_case] <= 1.0}] \
        [expr {[dict get $figures fall_ratio_zo_drive_ref_case] > 1.0}] \
        [expr {[dict get $figures fall_ratio_zo_drive_ref_case] < 1.01}] \
        [expr {[dict get $figures fall_zo_drive_ref_case_a_mid] <= 1.0}]
} -result {1 1 1 1}

test bench-drive-7 {the reference held against itself gives ratios of exactly 1} -body {
    set figures [fo4 [list [cellTopology zo_inv_1]] {}]
    list [dict get $figures rise_ratio_zo_inv_1] [dict get $figures fall_ratio_zo_inv_1] \
        [zonal::bench::judge $figures zo_inv_1]
} -match regexp -result {^1\.0+e\+00 1\.0+e\+00 \{\}$}

test bench-drive-4 {the worst stage is picked, the inner one for rise and the output for fall} -body {
    set figures [driveFigures zo_drive_min_case]
    set mid [list [dict get $figures rise_zo_drive_min_case_a_mid] \
        [dict get $figures fall_zo_drive_min_case_a_mid]]
    set out [list [dict get $figures rise_zo_drive_min_case_a_y] \
        [dict get $figures fall_zo_drive_min_case_a_y]]
    list [expr {[lindex $mid 0] > [lindex $out 0]}] [expr {[lindex $out 1] > [lindex $mid 1]}] \
        [expr {[dict get $figures rise_ratio_zo_drive_min_case] == [lindex $mid 0]}] \
        [expr {[dict get $figures fall_ratio_zo_drive_min_case] == [lindex $out 1]}]
} -result {1 1 1 1}

# Row R2 on the XOR: its inner nodes nd and x against the reference driving
# replicas of their fanout.
proc innerWorst {figures cell} {
    set worst 0
    dict for {name value} $figures {
        if {[regexp "^(rise|fall)_${cell}_.*_(nd|x)\$" $name]} {
            set worst [expr {max($worst, $value)}]
        }
    }
    return $worst
}

test bench-drive-8 {an XOR with minimum inner stages fails on an inner node} -body {
    set figures [driveFigures zo_xor_min_case]
    set misses [lmap miss [zonal::bench::judge $figures zo_xor_min_case] {lindex $miss 0}]
    list [expr {"rise_ratio_zo_xor_min_case" in $misses}] \
        [expr {[innerWorst $figures zo_xor_min_case] > 1.5}] \
        [expr {[dict get $figures rise_ratio_zo_xor_min_case] == [innerWorst $figures zo_xor_min_case]}]
} -result {1 1 1}

test bench-drive-9 {an XOR with inner stages of reference strength meets every inner bound} -body {
    expr {[innerWorst [driveFigures zo_xor_ref_case] zo_xor_ref_case] <= 1.0}
} -result 1

# The mux's node m is timed where S opens a gate onto a held data input, and
# not where a data input ramps through an open gate.
test bench-drive-10 {the mux's node m is timed on the S edges alone} -body {
    set figures [driveFigures zo_mux_ref_case]
    set names [dict keys [dict filter $figures key *_m]]
    list [llength $names] [lsort -unique [lmap name $names {
        regexp -inline {_(a0|a1|s)_} $name
    }]]
} -result {4 {{_s_ s}}}

test bench-drive-11 {a mux with a minimum pull-up on its inverted select fails on sb} -body {
    set figures [driveFigures zo_mux_min_case]
    set misses [lmap miss [zonal::bench::judge $figures zo_mux_min_case] {lindex $miss 0}]
    set worst [dict get $figures rise_ratio_zo_mux_min_case]
    list [expr {"rise_ratio_zo_mux_min_case" in $misses}] \
        [expr {$worst == [dict get $figures rise_zo_mux_min_case_s_a00a11_sb]}] \
        [expr {[dict get [driveFigures zo_mux_ref_case] rise_zo_mux_ref_case_s_a00a11_sb] < 1.0}]
} -result {1 1 1}

test bench-drive-5 {the worst side state of zo_majn_1 is picked on both edges} -body {
    set topology [cellTopology zo_majn_1]
    set figures [fo4 [list $topology] {views/cdl/zo_majn_1.cdl} -detail 1]
    set result {}
    foreach edge {rise fall} {
        set values [dict values [dict filter $figures key ${edge}_zo_majn_1_*]]
        set largest [tcl::mathfunc::max {*}$values]
        set least [tcl::mathfunc::min {*}$values]
        lappend result [llength $values] [expr {$largest > 1.05 * $least}] \
            [expr {[dict get $figures ${edge}_ratio_zo_majn_1] == $largest}]
    }
    set result
} -result {6 1 1 6 1 1}

# ------------------------------------------------------------------------------
# Committed inputs
# ------------------------------------------------------------------------------

test bench-cases-1 {the drive cases' schematics are what zonal writes from their topologies} -body {
    lmap name {zo_drive_min_case zo_drive_ref_case zo_xor_min_case zo_xor_ref_case
            zo_mux_min_case zo_mux_ref_case} {
        set topology [caseTopology tests/cases/drive/$name.tcl]
        expr {[zonal::netlist::cdl $topology [zonal::decision::start $topology]]
            eq [readFile tests/cases/drive/$name.cdl]}
    }
} -result {1 1 1 1 1 1}

test bench-threshold-1 {the threshold bench prints the reference's switching threshold} -body {
    set text [zonal::bench::standalone [readFile benches/threshold.sp] [models] 25 1.8 \
        [list $reference]]
    set output [zonal::spice::run [file join [scratch] threshold] $text]
    set value [dict get [zonal::spice::parse $output vm_zo_inv_1] vm_zo_inv_1]
    expr {$value > 0.45 && $value < 0.55}
} -result 1

# The threshold comes from a DC sweep and a crossing measure, and is checked
# here by operating points of the same inverter at that input and 20 mV to
# either side, which must give the output equal to, above and below it.
test bench-threshold-2 {operating points agree with the threshold and its sense} -body {
    set text [zonal::bench::standalone [readFile benches/threshold.sp] [models] 25 1.8 \
        [list $reference]]
    set output [zonal::spice::run [file join [scratch] threshold_sweep] $text]
    set vm [expr {1.8 * [dict get [zonal::spice::parse $output vm_zo_inv_1] vm_zo_inv_1]}]

    set deck [zonal::spice::header "threshold points" [file normalize [models]] 25]
    append deck "\n.include [file normalize $reference]\nvdd vdd 0 1.8\n"
    foreach {name offset} {at 0 below -0.02 above 0.02} {
        append deck "v$name in_$name 0 [expr {$vm + $offset}]\n"
        append deck "x$name in_$name out_$name 0 0 vdd vdd zo_inv_1\n"
    }
    append deck ".control\nop\n"
    foreach name {at below above} {
        append deck "let gap_$name = v(out_$name) - v(in_$name)\n"
    }
    append deck "[zonal::spice::report {gap_at gap_below gap_above}]\n.endc\n.end\n"
    set gaps [zonal::spice::parse [zonal::spice::run [file join [scratch] threshold_points] $deck] \
        {gap_at gap_below gap_above}]
    dict with gaps {}
    list [expr {abs($gap_at) < 1e-3}] [expr {$gap_below > 0.02}] [expr {$gap_above < -0.02}]
} -result {1 1 1}

finish

# ==============================================================================
# draw.test  Cells the layout generator draws and refuses
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set zonal [file join $root bin zonal]
set folder [file join $root build tests draw]
file delete -force $folder

test draw-odd-width "an odd multiple of 0.005 um is refused before drawing" -body {
    set status [catch {exec $zonal draw zo_inv_1 [file join $root tests cases draw zo_inv_1.tcl] \
        [file join $folder odd] 2>@1} output]
    list $status [regexp {finger width 0.595 um is an odd multiple of 0.005 um} $output] \
        [llength [glob -nocomplain -directory [file join $folder odd] *.mag]]
} -result {1 1 0}

test draw-missing-decision "a missing decision file fails" -body {
    catch {exec $zonal draw zo_inv_1 [file join $root tests cases draw nothing.tcl] \
        [file join $folder missing] 2>@1}
} -result 1

test draw-unknown-cell "a cell with no topology file fails" -body {
    catch {exec $zonal draw zo_absent_1 [file join $root views sizing zo_inv_1.tcl] \
        [file join $folder unknown] 2>@1}
} -result 1

test draw-sized-mirror "the feasibility study's sized mirror is drawn" -body {
    set status [catch {exec $zonal draw zo_majn_1 [file join $root tests cases draw zo_majn_1_sized.tcl] \
        [file join $folder sized] 2>@1} output]
    list $status [llength [glob -nocomplain -directory [file join $folder sized] zo_majn_1.mag]]
} -result {0 1}

# Decisions under tests/cases/draw that signoff's drc and lvs were run on
# (doc/layout.rst) draw here too, each at its width
foreach {name cell width} {
    zo_inv_1_balanced   zo_inv_1  3.22
    zo_majn_1_study     zo_majn_1 9.20
    zo_majn_1_stacked   zo_majn_1 9.66
    zo_majn_1_crowded   zo_majn_1 5.52
} {
    test draw-case-$name "$name is drawn $width um wide" -body {
        set output [exec $zonal draw $cell [file join $root tests cases draw $name.tcl] \
            [file join $folder $name] 2>@1]
        regexp -inline {[0-9.]+ um wide} $output
    } -match glob -result [list "$width um wide"]
}

# ------------------------------------------------------------------------------
# Small gates, at widths that the columns alone would not hold
# ------------------------------------------------------------------------------

# Topologies written apart from the library, each drawn from a decision of
# tests/cases/draw.  Returns the width, or the refusal.
set cases [file join $root tests cases draw cells]

proc drawCase {name} {
    global root zonal folder cases
    regexp {^(.*_case)_} $name -> cell
    set status [catch {exec env ZONAL_CELLS=$cases $zonal draw $cell \
        [file join $root tests cases draw $name.tcl] [file join $folder $name] 2>@1} output]
    if {$status} {
        return [lindex [regexp -inline -line {^zonal draw: .*$} $output] 0]
    }
    return [lindex [regexp -inline {[0-9.]+ um wide} $output] 0]
}

# Every minimum cell of three or more inputs was refused for a pad with no
# track in reach before the generator widened cells, and the random-size
# cases for their joins or crossings.
foreach {name width} {
    zo_nand2_case_min       1.84
    zo_nor2_case_min        1.84
    zo_nand3_case_min       2.30
    zo_nor3_case_min        2.30
    zo_nand4_case_min       2.76
    zo_nor4_case_min        2.76
    zo_a21oi_case_min       2.30
    zo_o21ai_case_min       2.30
    zo_a22oi_case_min       3.22
    zo_o22ai_case_min       3.68
    zo_o22ai_case_random_1  5.98
    zo_o22ai_case_random_2  8.28
    zo_nor4_case_random     *.*
} {
    test draw-sweep-$name "$name is drawn $width um wide" -body {
        drawCase $name
    } -match glob -result "$width um wide"
}

test draw-sweep-refused "a cell that no width holds is refused, naming the gate" -body {
    drawCase zo_nor3_case_wide
} -match glob -result {*no order can be drawn, even 4 sites wider: gate C: no met2 level is free for its join}

# The minimum two-and-two OR-AND-invert needs one site past its columns for
# Y's channel crossing.
proc widen {cell decision limits} {
    global root folder
    set ::env(ZONAL_ROOT) $root
    set ::env(ZONAL_OUT) [file join $folder widen]
    set ::env(ZONAL_CELL) $cell
    set ::env(ZONAL_DECISION) [file join $root tests cases draw $decision.tcl]
    set ::env(ZONAL_LIMITS) $limits
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc \
        [file join $root tests magic widen.tcl] < /dev/null 2>@1]
    return [regexp -all -inline -line {^limit .*$} $output]
}

test draw-widen-1 "a cell that needs one more site is refused at none, naming the net, and drawn at one" -body {
    widen zo_o22ai_case zo_o22ai_case_min {0 1}
} -match glob -result {{limit 0 refused *even 0 sites wider: net Y: no room for its channel crossing*} {limit 1 drawn 3.68}}

# signoff's drc, and its extraction's match of layout and schematic, on the
# minimum three-input NAND and two-and-one AND-OR-invert, in run folders of
# the sizing loop's evaluator
lappend auto_path [file join $root zonal]
package require zonal::decision
package require zonal::evaluate

foreach name {zo_nand3_case_min zo_a21oi_case_min} {
    test draw-signoff-$name "$name passes signoff's drc and lvs" -body {
        regexp {^(.*_case)_} $name -> cell
        set run [file join $folder signoff $name]
        zonal::evaluate::build $root $cell \
            [zonal::decision::read [file join $root tests cases draw $name.tcl]] $run $cases
        zonal::evaluate::drc $root $run
    } -result {}
}

# ------------------------------------------------------------------------------
# Topologies that this generator draws or refuses
# ------------------------------------------------------------------------------

proc refusals {} {
    global root folder
    set ::env(ZONAL_ROOT) $root
    set ::env(ZONAL_OUT) [file join $folder refuse]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc \
        [file join $root tests magic refuse.tcl] < /dev/null 2>@1]
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^case (\S+) (drawn|refused)(?: (.*))?$} $line -> name verdict message]} {
            dict set results $name [list $verdict $message]
        }
    }
    return $results
}
set refused [refusals]

test draw-refuse-gate-contact "a net that is a gate and a drain is refused" -body {
    dict get $refused zo_buf_case
} -match glob -result {refused {*net X is both a gate and a source or drain*}}

test draw-refuse-height "a double-height cell is refused" -body {
    dict get $refused zo_tall_case
} -match glob -result {refused {*double height*}}

test draw-skew "a NAND listed in opposite gate orders in its two bands is drawn" -body {
    dict get $refused zo_skew_case
} -result {drawn {}}

test draw-refuse-counts "a string over groups of different finger counts is refused, naming the net" -body {
    dict get $refused zo_count_case
} -match glob -result {refused {*series net n1 joins groups of 2 and 3 fingers*}}

test draw-refuse-widths "a string over fingers of different widths is refused, naming the net" -body {
    dict get $refused zo_width_case
} -match glob -result {refused {*series net n1 joins fingers of 0.42 and 0.5 um*}}

cleanupTests

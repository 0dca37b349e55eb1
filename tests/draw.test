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
    zo_majn_1_crowded   zo_majn_1 *.*
} {
    test draw-case-$name "$name is drawn $width um wide" -body {
        set output [exec $zonal draw $cell [file join $root tests cases draw $name.tcl] \
            [file join $folder $name] 2>@1]
        regexp -inline {[0-9.]+ um wide} $output
    } -match glob -result [list "$width um wide"]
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

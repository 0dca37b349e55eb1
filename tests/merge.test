# ==============================================================================
# merge.test  Delays on the merged netlist against the rc netlist
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::evaluate 0.1

set runs  [file join $root build tests merge]
set rc    tests/cases/sleep/zo_majn_1_wide.spice
set limit 0.001

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every delay_* figure of zo_majn_1 on NETLIST under the zo_inv_1 of
# REFERENCE, with the short hold and the committed reference's ramps at tt.
# The cell has no inner stage, so its schematic is read for the subcircuit
# alone and the netlist serves.
proc delays {folder netlist reference options} {
    set template [zonal::config::template config/template.tcl]
    set corners [zonal::config::corners config/corners.tcl]
    set topology [zonal::topology::read cells/zo_majn_1.tcl $template]
    dict set topology schematic $netlist
    dict set topology extracted $netlist
    set zonal::spice::options $options
    set figures [zonal::evaluate::simulate $folder $topology $reference \
        build/models/tt.spice [dict get $corners tt] {658.4e-12 1642e-12} 1 ""]
    return [dict filter $figures key delay_*]
}

# zo_majn_1_wide.spice holds a 0.0032 ohm resistor on Y.  The merged netlist
# runs at abstol 1e-15 and the rc netlist at 1e-12, because at 1e-15 the rc
# transient had reached 0.46 ns after 15 minutes and was stopped.  The rc run
# goes in a child tclsh beside the merged one, because one after the other
# they take about 26 s.
proc figures {} {
    global figuresResult runs rc root
    if {[info exists figuresResult]} {
        return $figuresResult
    }
    file mkdir $runs
    set reference [writeFile [file join $runs zo_inv_1.spice] \
        [zonal::evaluate::merge [readFile build/extracted/zo_inv_1.spice] zo_inv_1]]
    set netlist [writeFile [file join $runs zo_majn_1.spice] \
        [zonal::evaluate::merge [readFile $rc] zo_majn_1]]

    set arguments [list [file join $runs rc] $rc $reference "gmin=1e-16 abstol=1e-12"]
    set script [writeFile [file join $runs rc.tcl] [join [list \
        [list source [file join $root tests setup.tcl]] \
        [list package require zonal::evaluate 0.1] \
        [list proc delays {folder netlist reference options} [info body delays]] \
        "puts \[delays $arguments\]"] \n]\n]
    set child [open |[list [info nameofexecutable] $script] r]

    set merged [delays [file join $runs merged] $netlist $reference $zonal::spice::options]
    set output [read $child]
    close $child
    set figuresResult [dict create merged $merged rc [string trim $output]]
    return $figuresResult
}

# Names of the delays of FIRST that SECOND misses by more than LIMIT, as a
# share of FIRST's
proc apart {first second limit} {
    set names {}
    dict for {name value} $first {
        if {abs([dict get $second $name] / $value - 1) > $limit} {
            lappend names $name
        }
    }
    return $names
}

proc option {folder} {
    regexp -line {^\.option .*abstol=(\S+)} [readFile [file join $folder deck.sp]] -> abstol
    return $abstol
}

# ------------------------------------------------------------------------------
# Merged against rc
# ------------------------------------------------------------------------------

test merge-1 {zo_majn_1's 12 delays agree within 0.1% on the merged and on the rc netlist} -body {
    set figures [figures]
    list [dict size [dict get $figures merged]] \
        [apart [dict get $figures merged] [dict get $figures rc] $limit] \
        [option [file join $runs merged]] [option [file join $runs rc]]
} -result {12 {} 1e-15 1e-12}

test merge-2 {a delay scaled by 1.002 is outside 0.1% and one scaled by 1.0009 inside} -body {
    set merged [dict get [figures] merged]
    set scaled $merged
    dict set scaled delay_rise_zo_majn_1_a_b0c1_y \
        [expr {[dict get $merged delay_rise_zo_majn_1_a_b0c1_y] * 1.002}]
    dict set scaled delay_fall_zo_majn_1_c_a1b0_y \
        [expr {[dict get $merged delay_fall_zo_majn_1_c_a1b0_y] * 1.0009}]
    apart $merged $scaled $limit
} -result {delay_rise_zo_majn_1_a_b0c1_y}

finish

# ==============================================================================
# joins.test  met2 gate joins of drawn cells
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
source [file join $root zonal layout.tcl]
package require zonal::config

set zonal  [file join $root bin zonal]
set folder [file join $root build tests joins]
file delete -force $folder
set t [zonal::layout::template_units [zonal::config::template [file join $root config template.tcl]]]

# met2 rectangles of a written cell that come within 0.5 um of a rail's
# centre line
proc outside {path} {
    global t
    set keep $zonal::layout::rail_keep
    set top [expr {[dict get $t height] - $keep}]
    set out {}
    foreach rect [dict get [zonal::layout::read_mag $path] metal2] {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $keep || $y2 > $top} { lappend out $rect }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Committed cell
# ------------------------------------------------------------------------------

test joins-majn "every met2 rectangle of zo_majn_1 lies between 0.5 and 2.22 um" -body {
    exec $zonal draw zo_majn_1 [file join $root views sizing zo_majn_1.tcl] [file join $folder majn] 2>@1
    set path [file join $folder majn zo_majn_1.mag]
    list [llength [dict get [zonal::layout::read_mag $path] metal2]] [outside $path]
} -match glob -result {[1-9]* {}}

# ------------------------------------------------------------------------------
# Every level at once
# ------------------------------------------------------------------------------

# Nested joins that take the row and all four met2 levels, drawn alone in
# Magic by draw_gates, with pads 0.65 um apart
set script {
    if {[catch {
        set root $env(ZONAL_ROOT)
        lappend auto_path [file join $root zonal]
        package require zonal::config
        source [file join $root zonal layout.tcl]
        set t [zonal::layout::template_units [zonal::config::template [file join $root config template.tcl]]]

        set columns {}
        set x 100
        foreach gate {A B C D E F E D C B A} {
            lappend columns [dict create gate $gate x $x]
            incr x 130
        }
        set plan [zonal::layout::gate_plan $columns [zonal::layout::runs $columns]]

        cd $env(ZONAL_OUT)
        load levels -force
        snap internal
        zonal::layout::draw_gates $columns $plan $t
        select top cell
        drc check
        drc catchup
        puts "levels [lsort [lmap join [dict get $plan joins] { dict get $join level }]]"
        puts "errors [drc list count total]"
        writeall force levels
    } message]} {
        puts "failed $message"
    }
    exit 0
}

test joins-levels "every met2 level drawn at once passes Magic's DRC and keeps clear of the rails" -body {
    file mkdir [file join $folder levels]
    set path [file join $folder levels levels.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set env(ZONAL_ROOT) $root
    set env(ZONAL_OUT) [file join $folder levels]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(levels|errors|failed) (.*)$} $line -> key value]} { lappend found $key $value }
    }
    lappend found outside [outside [file join $folder levels levels.mag]]
} -result {levels {high low mid row top} errors 0 outside {}}

cleanupTests

# ==============================================================================
# access.test  Every pin of every built cell is reached by the router
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
package require zonal::config
package require zonal::topology

set template [zonal::config::template [file join $root config template.tcl]]
set folder [file join $root build tests access]
file delete -force $folder
file mkdir $folder

# ------------------------------------------------------------------------------
# One cell, one orientation, routed by OpenROAD
# ------------------------------------------------------------------------------

proc route {cell orientation} {
    global root template folder
    set topology [zonal::topology::read [file join $root cells $cell.tcl] $template]
    set pins [concat [dict get $topology inputs] [dict get $topology outputs]]
    set connections {}
    foreach pin $pins { lappend connections ".$pin\($pin\)" }

    set run [file join $folder $cell-$orientation]
    file mkdir $run
    set channel [open [file join $run top.v] w]
    puts $channel "module top ([join $pins {, }]);"
    puts $channel "    input [join [dict get $topology inputs] {, }];"
    puts $channel "    output [join [dict get $topology outputs] {, }];"
    puts $channel "    $cell u1 ([join $connections {, }]);"
    puts $channel "endmodule"
    close $channel

    set ::env(ZONAL_LEF) [file join $root build views lef $cell.lef]
    set ::env(ZONAL_VERILOG) [file join $run top.v]
    set ::env(ZONAL_ORIENTATION) $orientation
    set ::env(ZONAL_REPORT) [file join $run drc.rpt]
    set status [catch {exec openroad -no_init -exit -threads 1 \
        [file join $root tests openroad access.tcl] 2>@1} output]

    # the last count is the one after the final iteration
    set violations ""
    foreach {match count} [regexp -all -inline {Number of violations = (\d+)} $output] {
        set violations $count
    }
    set errors [regexp -all -line {^\[ERROR } $output]
    set routed [regexp -line {^access: routed$} $output]
    return [list $status $errors $routed $violations]
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

foreach cell {zo_inv_1 zo_majn_1} {
    foreach orientation {R0 MY} {
        test access-$cell-$orientation "$cell ($orientation) routes with every pin reached" -body {
            route $cell $orientation
        } -result {0 0 1 0}
    }
}

cleanupTests

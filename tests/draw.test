# ==============================================================================
# draw.test  Decisions that the layout generator refuses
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

cleanupTests

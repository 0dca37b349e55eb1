# ==============================================================================
# readback.test  Drawn finger sizes read back from the layout
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
package require zonal::config

set template [zonal::config::template [file join $root config template.tcl]]
set widths [dict create \
    nfet [list [dict get $template min_finger_width] 0.5 [dict get $template nband_max]] \
    pfet [list [dict get $template min_finger_width] 0.6 [dict get $template pband_max]]]

# ------------------------------------------------------------------------------
# One Magic run draws every case
# ------------------------------------------------------------------------------

proc draw_cases {run cases} {
    global root
    set folder [file join $root build tests readback $run]
    file delete -force $folder
    file mkdir $folder
    set ::env(ZONAL_ROOT)  $root
    set ::env(ZONAL_OUT)   $folder
    set ::env(ZONAL_CASES) [join $cases \n]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc \
        [file join $root tests magic readback.tcl] < /dev/null 2>@1]
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^case (\S+) (pass|fail)(?: (.*))?$} $line -> name verdict message]} {
            dict set results $name [list $verdict $message]
        }
    }
    return $results
}

set sizes {}
foreach type {nfet pfet} {
    for {set fingers 1} {$fingers <= 12} {incr fingers} {
        foreach width [dict get $widths $type] {
            foreach length {0.15 1} {
                lappend sizes [list $type-$fingers-$width-$length $type $width $length $fingers]
            }
        }
    }
}

# gencell raises a width under its wmin to 0.42 um without a message, and
# draws an odd multiple of 0.005 um 0.005 um wider
set refused {
    {raised-nfet nfet 0.36  0.15 2}
    {raised-pfet pfet 0.4   0.15 1}
    {odd-nfet    nfet 0.425 0.15 1}
    {odd-pfet    pfet 0.595 0.15 3}
}

set results [dict merge [draw_cases sizes $sizes] [draw_cases refused $refused]]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

foreach case $sizes {
    set name [lindex $case 0]
    test readback-$name "drawn $name reads back as asked" -body {
        dict get $results $name
    } -result {pass {}}
}

foreach name {raised-nfet raised-pfet odd-nfet odd-pfet} {
    test readback-$name "drawn $name differs from the asked size and is refused" -body {
        lindex [dict get $results $name] 0
    } -result fail
}

test readback-raised-message "a raised width names both sizes" -body {
    lindex [dict get $results raised-nfet] 1
} -match glob -result "*drawn 0.420/0.150 um, asked 0.36/0.15 um"

test readback-odd-message "an odd multiple of 0.005 um names both sizes" -body {
    lindex [dict get $results odd-nfet] 1
} -match glob -result "*drawn 0.430/0.150 um, asked 0.425/0.15 um"

cleanupTests

# ==============================================================================
# readback.test  Drawn finger sizes read back from the layout
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
package require zonal::config
source [file join $root zonal layout.tcl]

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

# Every finger kind at the floor, a middle width and the band maximum
set kinds {}
foreach type {nfet pfet} {
    foreach width [dict get $widths $type] {
        foreach length {0.15 1} {
            foreach kind {cc bc bb} {
                lappend kinds [list finger $type-$kind-$width-$length $type $width $length $kind]
            }
        }
    }
}

# Devices of 1 to 12 fingers, contacted on both sides or with one side bare
# inside a two-high string
set devices {}
foreach type {nfet pfet} {
    set width [lindex [dict get $widths $type] 1]
    for {set fingers 1} {$fingers <= 12} {incr fingers} {
        foreach side {contacted bare} {
            lappend devices [list cell zo_${type}_${side}_$fingers $type $width $fingers $side]
        }
    }
}

# gencell raises a width under its wmin to 0.42 um without a message, and
# draws an odd multiple of 0.005 um 0.005 um wider
set refused {
    {finger raised-nfet nfet 0.36  0.15 cc}
    {finger raised-pfet pfet 0.4   0.15 bc}
    {finger odd-nfet    nfet 0.425 0.15 bb}
    {finger odd-pfet    pfet 0.595 0.15 cc}
}

set results [dict merge [draw_cases kinds $kinds] [draw_cases devices $devices] \
    [draw_cases refused $refused]]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

foreach case $kinds {
    set name [lindex $case 1]
    test readback-$name "drawn $name reads back as asked" -body {
        dict get $results $name
    } -result [list pass [lindex $case end]]
}

foreach case $devices {
    lassign $case - name type width fingers side
    set count [expr {$side eq "contacted" ? $fingers : 2 * $fingers}]
    test readback-$name "$fingers fingers, $side, are drawn and read back" -body {
        dict get $results $name
    } -result [list pass "$count fingers"]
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

test readback-contacts "a finger drawn with other contacts than asked is refused" -body {
    set shapes [dict create gates {{-15 -50 15 50}} strips {{-43 -38 38} {43 -38 38}}]
    zonal::layout::read_back [dict create name M1_1 kind bc width 100 length 30 \
        width_um 0.5 length_um 0.15] $shapes
} -returnCodes error -result "finger M1_1: drawn with 2 contacts, asked 1"

cleanupTests

# ==============================================================================
# layout.test  Placement logic of the generator, without Magic
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root zonal layout.tcl]

proc device {name drain gate source {fingers 1}} {
    return [dict create name $name type nfet drain $drain gate $gate \
        source $source fingers $fingers]
}

proc chain {devices} {
    set out {}
    foreach device [zonal::layout::orient $devices] {
        lappend out [list [dict get $device nets] [dict get $device share]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

test layout-units-1 "0.005 um is one unit" -body {
    list [zonal::layout::u 0.005] [zonal::layout::u 2.72] [zonal::layout::u -0.19]
} -result {1 544 -38}

test layout-units-2 "a value off the 0.005 um grid is refused" -body {
    zonal::layout::u 0.4225
} -returnCodes error -match glob -result "*off the 0.005 um grid"

# ------------------------------------------------------------------------------
# Orientation
# ------------------------------------------------------------------------------

# A greedy choice shares VGND between MN4 and MN5 and loses two contacts
test layout-orient-1 "the mirror's pull-down shares every contact" -body {
    chain [list [device MN4 n2 A VGND] [device MN5 n2 B VGND] [device MN2 n1 B VGND] \
        [device MN1 Y A n1] [device MN3 Y C n2 3]]
} -result {{{VGND n2} 0} {{n2 VGND} 1} {{VGND n1} 1} {{n1 Y} 1} {{Y n2 Y n2} 1}}

test layout-orient-2 "the chain listed the other way round shares every contact" -body {
    chain [list [device MN3 Y C n2 3] [device MN1 Y A n1] [device MN2 n1 B VGND] \
        [device MN5 n2 B VGND] [device MN4 n2 A VGND]]
} -result {{{n2 Y n2 Y} 0} {{Y n1} 1} {{n1 VGND} 1} {{VGND n2} 1} {{n2 VGND} 1}}

test layout-orient-3 "an even finger count keeps one net on both ends" -body {
    chain [list [device M1 Y A VGND 2] [device M2 Y B VGND]]
} -result {{{Y VGND Y} 0} {{Y VGND} 1}}

test layout-orient-4 "devices with no common net share nothing" -body {
    chain [list [device M1 Y A n1] [device M2 n2 B VGND]]
} -result {{{Y n1} 0} {{n2 VGND} 0}}

test layout-orient-5 "an empty band gives no devices" -body {
    zonal::layout::orient {}
} -result {}

# ------------------------------------------------------------------------------
# Track intervals
# ------------------------------------------------------------------------------

test layout-overlaps-1 "a bar exactly one spacing away is free" -body {
    list [zonal::layout::overlaps {{0 100}} 128 200 28] \
         [zonal::layout::overlaps {{128 200}} 0 100 28]
} -result {0 0}

test layout-overlaps-2 "a bar one unit short of the spacing collides, in both orders" -body {
    list [zonal::layout::overlaps {{0 100}} 127 200 28] \
         [zonal::layout::overlaps {{127 200}} 0 100 28]
} -result {1 1}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

test layout-columns-1 "the k-th nfet and pfet form column k" -body {
    set p [dict create name MP type pfet drain Y gate A source VPWR fingers 3]
    set n [dict create name MN type nfet drain Y gate A source VGND fingers 1]
    set columns [zonal::layout::columns [list $p $n]]
    list [llength $columns] [dict get [lindex $columns 0] gate] \
        [dict get [lindex $columns 0] n name] [dict get [lindex $columns 0] p name]
} -result {1 A MN MP}

test layout-columns-2 "a column whose gates differ is refused" -body {
    set p [dict create name MP type pfet drain Y gate B source VPWR fingers 1]
    set n [dict create name MN type nfet drain Y gate A source VGND fingers 1]
    zonal::layout::columns [list $n $p]
} -returnCodes error -match glob -result "column 0: nfet gate A and pfet gate B differ*"

# ------------------------------------------------------------------------------
# Output pin
# ------------------------------------------------------------------------------

set rows [dict create site_width 92 track_offset 46]

proc strip {net x} {
    return [dict create band n x $x net $net bottom 51 top 181]
}

test layout-pin-1 "a strip on a track needs no shift" -body {
    zonal::layout::output_pin [list [strip VGND 142] [strip Y 230] [strip n1 318]] {} Y $rows
} -result {0 {230 213 247 51 181}}

test layout-pin-2 "a strip near a track is widened over it, the track on the right" -body {
    zonal::layout::output_pin [list [strip VGND 118] [strip Y 214] [strip n1 340]] {} Y $rows
} -result {0 {230 197 247 51 181}}

test layout-pin-3 "a strip near a track is widened over it, the track on the left" -body {
    zonal::layout::output_pin [list [strip VGND 90] [strip Y 246] [strip n1 342]] {} Y $rows
} -result {0 {230 213 263 51 181}}

test layout-pin-4 "a boxed strip takes the least shift, neighbours in either order" -body {
    set left  [zonal::layout::output_pin [list [strip VGND 105] [strip Y 201] [strip n1 297]] {} Y $rows]
    set right [zonal::layout::output_pin [list [strip n1 105] [strip Y 201] [strip VGND 297]] {} Y $rows]
    list [lindex $left 0] [lindex $right 0]
} -result {1 1}

test layout-pin-5 "of two output strips the one needing less shift wins" -body {
    zonal::layout::output_pin [list [strip VGND 105] [strip Y 201] [strip n1 297] [strip Y 500]] {} Y $rows
} -result {0 {506 483 523 51 181}}

test layout-pin-6 "a bridge of another net bounds the reach like a strip" -body {
    zonal::layout::output_pin [list [strip VGND 105] [strip Y 201]] {{n 297 330 51 181}} Y $rows
} -result {1 {229 184 246 51 181}}

test layout-pin-7 "an output with no strip is refused" -body {
    zonal::layout::output_pin [list [strip VGND 110]] {} Y $rows
} -returnCodes error -result "output Y has no contact"

cleanupTests

# ==============================================================================
# layout.test  Placement logic of the generator, without Magic
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
source [file join $root zonal layout.tcl]
package require zonal::config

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
# Kinds and positions
# ------------------------------------------------------------------------------

# A finger of L = 0.15 um whose diffusion ends 0.265 um past its gate when
# contacted and 0.14 um when bare
proc finger {name left right {inner_left 0} {inner_right 0} {length 30}} {
    return [dict create name $name gate G left $left right $right \
        inner_left $inner_left inner_right $inner_right length $length width 100 type nfet]
}

proc outlines {columns} {
    set out [dict create]
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set half [expr {[dict get $finger length] / 2}]
            set kind [dict get $finger kind]
            set left  [expr {$half + ([string index $kind 0] eq "c" ? 53 : 28)}]
            set right [expr {$half + ([string index $kind 1] eq "c" ? 53 : 28)}]
            dict set out [dict get $finger name] [dict create left $left right $right]
        }
    }
    return $out
}

proc column {gate args} {
    set out [dict create gate $gate]
    foreach {band finger} $args {
        dict set finger gate $gate
        dict set out $band $finger
    }
    return $out
}

proc xs {columns} {
    lmap column $columns { dict get $column x }
}

proc placed {columns} {
    set columns [zonal::layout::kinds $columns]
    lindex [zonal::layout::place $columns [outlines $columns]] 0
}

test layout-kinds-1 "a shared node is contacted by the left finger only" -body {
    set columns [zonal::layout::kinds [list \
        [column A n [finger M1 Y VGND]] [column A n [finger M2 VGND Y]]]]
    lmap column $columns { dict get $column n kind }
} -result {cc bc}

test layout-kinds-2 "nodes inside a string are bare on both sides" -body {
    set columns [zonal::layout::kinds [list \
        [column A n [finger M1 Y n1 0 1]] [column B n [finger M2 n1 n2 1 1]] \
        [column C n [finger M3 n2 VGND 1 0]]]]
    lmap column $columns { dict get $column n kind }
} -result {cb bb bc}

test layout-kinds-3 "of two neighbours of different widths the wider holds the contact, in either order" -body {
    set narrow [finger M1 Y VGND]
    set wide [dict replace [finger M2 VGND Y] width 120]
    list [lmap column [zonal::layout::kinds [list [column A n $narrow] [column A n $wide]]] {
            dict get $column n kind }] \
         [lmap column [zonal::layout::kinds [list [column A n $wide] [column A n $narrow]]] {
            dict get $column n kind }]
} -result {{cb cc} {cc bc}}

test layout-place-1 "neighbours sharing a contact stand 0.43 um apart" -body {
    set x [xs [placed [list [column A n [finger M1 Y VGND]] [column A n [finger M2 VGND Y]]]]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -result 86

test layout-place-2 "neighbours inside a string stand 0.36 um apart" -body {
    set x [xs [placed [list [column A n [finger M1 Y n1 0 1]] [column A n [finger M2 n1 VGND 1 0]]]]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -result 72

test layout-place-3 "neighbours of no common net keep 0.27 um of diffusion between them" -body {
    set x [xs [placed [list [column A n [finger M1 Y n1]] [column A n [finger M2 n2 VGND]]]]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -result 190

test layout-place-4 "two single-column gates of different nets keep their li1 pads 0.17 um apart" -body {
    set x [xs [placed [list [column A n [finger M1 Y VGND]] [column B n [finger M2 VGND Y]]]]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -result 100

test layout-place-7 "a wider neighbour's contact keeps 0.075 um from the narrower one's poly" -body {
    set narrow [finger M1 Y VGND]
    set wide [dict replace [finger M2 VGND Y] width 120]
    set x [xs [placed [list [column A n $wide] [column A n $narrow]]]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -result 98

test layout-place-5 "the first finger keeps half the diffusion spacing from the cell side" -body {
    lindex [xs [placed [list [column A n [finger M1 Y VGND]]]]] 0
} -result 95

test layout-place-6 "neighbours pushed apart get a diffusion bridge" -body {
    set columns [zonal::layout::kinds [list [column A n [finger M1 Y VGND] p [finger P1 Y VPWR]] \
        [column B n [finger M2 VGND Y]] [column C p [finger P2 VPWR Y]]]]
    lassign [zonal::layout::place $columns [outlines $columns]] placed bridges
    lmap bridge $bridges { dict get $bridge band }
} -result {p}

# Magic's NPC closing fills a gap below 0.26 um between the gate contacts'
# NPC, and the rule asks 0.27 um, so pads from 0.63 um to 0.64 um apart
# (0.26 um gaps counted in, since whether Magic closes one exactly that wide
# was not measured) are pushed to 0.64 um.
proc pads {pitch} {
    set first [finger M1 a b]
    set second [finger M2 c d]
    set columns [zonal::layout::kinds [list [column A n $first] [column B n $second]]]
    set outlines [dict create M1 {left 68 right 68} M2 [dict create left [expr {$pitch - 68 - 54}] right 68]]
    set x [xs [lindex [zonal::layout::place $columns $outlines] 0]]
    expr {[lindex $x 1] - [lindex $x 0]}
}

test layout-npc-1 "pads whose NPC gap Magic closes stay where they are" -body {
    pads 125
} -result 125

test layout-npc-2 "pads one unit past the closed gap are pushed to the rule" -body {
    list [pads 126] [pads 127] [pads 128] [pads 129]
} -result {128 128 128 129}

# ------------------------------------------------------------------------------
# licon.9
# ------------------------------------------------------------------------------

set implants [dict create psdm_bottom 271 psdm_top 582]

test layout-licon-1 "a poly contact 0.11 um under psdm passes" -body {
    zonal::layout::licon_faults {{0 215 34 249}} $implants
} -result {}

test layout-licon-2 "a poly contact one unit closer to psdm is a fault, below or above" -body {
    list [llength [zonal::layout::licon_faults {{0 216 34 250}} $implants]] \
         [llength [zonal::layout::licon_faults {{0 603 34 637}} $implants]] \
         [llength [zonal::layout::licon_faults {{0 604 34 638}} $implants]]
} -result {1 1 0}

test layout-licon-3 "the first generator's gate row breaks licon.9" -body {
    zonal::layout::licon_faults {{100 240 134 274}} $implants
} -result {{poly contact at (0.500, 1.200) is within 0.11 um of psdm (licon.9)}}

test layout-licon-4 "a garbled rectangle fails" -body {
    zonal::layout::licon_faults {{0 215 34}} $implants
} -returnCodes error -result {poly contact "0 215 34" is not a rectangle}

# ------------------------------------------------------------------------------
# Gate joins
# ------------------------------------------------------------------------------

proc gates {pattern} {
    set columns {}
    set x 100
    foreach gate $pattern {
        lappend columns [dict create gate $gate x $x n [dict create length 30]]
        incr x 200
    }
    zonal::layout::gate_plan $columns [zonal::layout::runs $columns]
}

proc levels {plan} {
    lmap join [dict get $plan joins] { list [dict get $join net] [dict get $join level] }
}

test layout-join-1 "a net of one run needs no join" -body {
    dict get [gates {A B}] joins
} -result {}

test layout-join-2 "a join over no other stack takes the gate row" -body {
    lmap join [dict get [gates {A B A}] joins] { list [dict get $join net] [dict get $join level] }
} -result {{A row}}

test layout-join-3 "two interleaved joins take the levels under and over the row, in either order" -body {
    list [lmap join [dict get [gates {A B A B}] joins] { dict get $join level }] \
         [lmap join [dict get [gates {B A B A}] joins] { dict get $join level }]
} -result {{low mid} {low mid}}

test layout-join-4 "three joins that each interleave with the others are refused, naming the net" -body {
    gates {A B C A B C}
} -returnCodes error -result "gate C: no met2 level is free for its join"

test layout-join-5 "four interleaved joins get levels, two sharing the one under the row" -body {
    levels [gates {A B A B C D C B D}]
} -result {{A low} {B high} {C mid} {D low}}

test layout-join-6 "nested joins fill the row and every met2 level" -body {
    levels [gates {A B C D E F E D C B A}]
} -result {{A low} {B top} {C high} {D mid} {E row}}

test layout-join-7 "one nested join more than the levels hold is refused, naming the gate" -body {
    gates {A B C D E F G F E D C B A}
} -returnCodes error -result "gate E: no met2 level is free for its join"

# A nested pair beside a net that crosses both: the crossing net must go
# under the row, so the outer of the pair must stand above the inner one.
# Listed first, the outer net would take the low level on a first fit.
test layout-join-8 "the outer of two nested joins takes the farther level, listed first or second" -body {
    list [levels [gates {A B C B A C}]] [levels [gates {B A C A B C}]]
} -result {{{A high} {B mid} {C low}} {{B high} {A mid} {C low}}}

test layout-join-9 "a run without a net fails" -body {
    zonal::layout::gate_plan [list [dict create gate A x 100 n [dict create length 30]]] \
        [list [dict create columns 0]]
} -returnCodes error -result {gate run "columns 0" has no net or no columns}

test layout-join-10 "met2 levels keep spacing from the via landings and each other, and 0.5 um from the rails" -body {
    set t [zonal::layout::template_units [zonal::config::template [file join $root config template.tcl]]]
    set row [dict get $t gate_row]
    set half $zonal::layout::m2_half
    set edges [list [expr {$row - $zonal::layout::via_cut}] [expr {$row + $zonal::layout::via_cut}]]
    dict for {level offset} $zonal::layout::join_levels {
        if {$level eq "row"} continue
        lappend edges [expr {$row + $offset - $half}] [expr {$row + $offset + $half}]
    }
    set edges [lsort -integer $edges]
    set gaps {}
    for {set i 1} {$i < [llength $edges] - 1} {incr i 2} {
        lappend gaps [expr {[lindex $edges [expr {$i + 1}]] - [lindex $edges $i]}]
    }
    set keep $zonal::layout::rail_keep
    list [lsort -integer -unique $gaps] [expr {[lindex $edges 0] >= $keep}] \
        [expr {[lindex $edges end] <= [dict get $t height] - $keep}]
} -result {28 1 1}

# ------------------------------------------------------------------------------
# Output pin
# ------------------------------------------------------------------------------

set rows [dict create site_width 92 track_offset 46]

proc strip {net x} {
    return [dict create band n x $x net $net bottom 51 top 181]
}

# The output pin at a shift of the cell, from the reach of its strips
proc pinAt {strips bridges shift} {
    zonal::layout::output_at [zonal::layout::output_reach $strips $bridges Y] $shift $::rows
}

test layout-pin-1 "a strip on a track needs no shift" -body {
    pinAt [list [strip VGND 142] [strip Y 230] [strip n1 318]] {} 0
} -result {230 213 247 51 181}

test layout-pin-2 "a strip near a track is widened over it, the track on the right" -body {
    pinAt [list [strip VGND 118] [strip Y 214] [strip n1 340]] {} 0
} -result {230 197 247 51 181}

test layout-pin-3 "a strip near a track is widened over it, the track on the left" -body {
    pinAt [list [strip VGND 90] [strip Y 246] [strip n1 342]] {} 0
} -result {230 213 263 51 181}

test layout-pin-4 "a boxed strip reaches no track unshifted and one a unit over, neighbours in either order" -body {
    set left  [list [strip VGND 105] [strip Y 201] [strip n1 297]]
    set right [list [strip n1 105] [strip Y 201] [strip VGND 297]]
    list [pinAt $left {} 0] [pinAt $right {} 0] \
        [expr {[pinAt $left {} 1] ne ""}] [expr {[pinAt $right {} 1] ne ""}]
} -result {{} {} 1 1}

test layout-pin-5 "of two output strips the first that reaches a track wins" -body {
    pinAt [list [strip VGND 105] [strip Y 201] [strip n1 297] [strip Y 500]] {} 0
} -result {506 483 523 51 181}

test layout-pin-6 "a bridge of another net bounds the reach like a strip" -body {
    list [pinAt [list [strip VGND 105] [strip Y 201]] {{n 297 330 51 181}} 0] \
        [pinAt [list [strip VGND 105] [strip Y 201]] {{n 297 330 51 181}} 1]
} -result {{} {229 184 246 51 181}}

test layout-pin-7 "an output with no strip has no reach" -body {
    zonal::layout::output_reach [list [strip VGND 110]] {} Y
} -result {}

# ------------------------------------------------------------------------------
# Channel crossings
# ------------------------------------------------------------------------------

# Net Y rises from its n contact at 200 under a via stack and steps sideways
# at its landing; net X, on the n track, keeps its vertical clear of that.
proc crossing_plan {extra} {
    return [dict create \
        wires [concat [list [dict create net X track n xs {450 600}] \
                            [dict create net X track p_inner xs {450 600}] \
                            [dict create net Y track p_inner xs {100 200}]] $extra] \
        crosses [dict create Y [dict create mode strips xs {200}] \
                             X [dict create mode track xs {450 600}]]]
}

test layout-crossing-1 "a crossing under a via stack steps sideways at its landing, to the nearer side" -body {
    dict get [zonal::layout::crossings [crossing_plan {}] 1000 {{170 230}}] Y
} -result {{200 119}}

test layout-crossing-2 "blocked on the left, it steps right, and the n-track vertical keeps clear" -body {
    set found [zonal::layout::crossings [crossing_plan {}] 1000 {{170 230} {60 110}}]
    list [dict get $found Y] [dict get $found X]
} -result {{{200 281}} {{450 450}}}

test layout-crossing-3 "of two crossings crowded by via stacks the second is refused, naming its net" -body {
    set plan [crossing_plan {}]
    dict set plan crosses Z [dict create mode strips xs {450}]
    dict unset plan crosses X
    dict set plan wires [list [dict create net Y track p_inner xs {100 200}] \
        [dict create net Z track p_inner xs {450 470}]]
    zonal::layout::crossings $plan 660 {{170 230} {60 110} {420 480} {340 360} {480 700}}
} -returnCodes error -match glob -result "net Z: no room for its channel crossing*"

test layout-crossing-4 "a crossing with no room is refused, naming the net" -body {
    zonal::layout::crossings [crossing_plan {}] 260 {{0 300}}
} -returnCodes error -match glob -result "net Y: no room for its channel crossing*"

cleanupTests

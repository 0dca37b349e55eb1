# ==============================================================================
# layout.tcl  Cell layout generator, run inside Magic
# ==============================================================================

package provide zonal::layout 0.1
package require zonal::strings 0.1

namespace eval zonal::layout {
    variable grid 0.005            ;# um per Magic internal unit (magscale 1 2)

    # sky130 rules used for placement, in internal units
    variable diff_space     54     ;# diffusion spacing 0.27
    variable poly_space     42     ;# poly spacing 0.21
    variable poly_diff      15     ;# poly to diffusion 0.075
    variable li_space       34     ;# li1 spacing 0.17
    variable m1_space       28     ;# met1 spacing 0.14
    variable cut            34     ;# licon and mcon 0.17
    variable bar_over       12     ;# poly past a gate contact 0.06
    variable pad_half       33     ;# gate pad, poly, 0.33 tall
    variable pad_li_x       33     ;# gate pad, li1, 0.33 wide and 0.17 tall
    variable pad_space      100    ;# gate pads of two nets, 0.50 for li1
    variable m1_half        23     ;# met1 over mcon, 0.23 tall
    variable m1_end         29     ;# met1 past the centre of an end mcon
    variable m1_thin        28     ;# n track between its mcons, 0.14 tall
    variable edge_diff      27     ;# diffusion to the cell side, half of 0.27
    variable edge_poly      21     ;# poly to the cell side, half of 0.21
    variable contact_gap    28     ;# gate to a shared contact's centre 0.14
    variable pad_half_x     27     ;# gate pad, poly, 0.27 wide
    variable npc_closed     126    ;# least pad pitch not known to close NPC, 0.63
    variable npc_space      128    ;# pad pitch that keeps npc.2, 0.64
    variable edge_li        17     ;# li1 to the cell side 0.085
    variable edge_m1        14     ;# met1 to the cell side 0.07
    variable via_cut        26     ;# half of Magic's via1, 0.26 with its overlap
    variable via_half       32     ;# met1 and met2 0.03 past the via1
    variable m2_space       28     ;# met2 spacing 0.14
    variable licon_psdm     22     ;# poly licon to psdm, licon.9, 0.11

    # alignments of the two bands tried per pair of directions
    variable alignment_limit 16

    # sites a cell may grow past its columns before it is refused, and the
    # step by which columns are pushed apart to make room
    variable widen_limit 4
    variable spread_step 46
}

foreach step {devices order place gates wire pins} {
    source [file join [file dirname [info script]] layout $step.tcl]
}

# ------------------------------------------------------------------------------
# Units and shapes
# ------------------------------------------------------------------------------

proc zonal::layout::u {um} {
    variable grid
    set value [expr {$um / $grid}]
    set units [expr {int(round($value))}]
    if {abs($value - $units) > 1e-6} {
        error "$um um is off the 0.005 um grid"
    }
    return $units
}

proc zonal::layout::template_units {template} {
    set out [dict create]
    foreach key {site_width height track_offset rail_width rail_li_width
                 nwell_bottom nwell_top nsdm_bottom nsdm_top psdm_bottom
                 psdm_top hvtp_bottom hvtp_top nband_bottom nband_max
                 pband_top pband_max n_track gate_row
                 p_inner_track p_outer_track} {
        if {![dict exists $template $key]} {
            error "template has no $key"
        }
        dict set out $key [u [dict get $template $key]]
    }
    return $out
}

# Magic writes each file on the coarsest grid that holds it: no magscale
# line means 0.01 um units, twice the 0.005 um units used here.
proc zonal::layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set scale 2
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $layers
}

proc zonal::layout::bbox {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Finger subcells are drawn once per type, size and kind, and read back.
proc zonal::layout::finger_shapes {cell finger cache} {
    upvar 1 $cache made
    set key [list [dict get $finger type] [dict get $finger width_um] \
        [dict get $finger length_um] [subcell_kind [dict get $finger kind]]]
    if {![info exists made($key)]} {
        set child [subcell $cell {*}$key]
        set shapes [shapes $child [dict get $finger type]]
        set asked $finger
        dict set asked kind [subcell_kind [dict get $finger kind]]
        read_back $asked $shapes
        set made($key) [list $child $shapes]
    }
    return $made($key)
}

# Poly contacts closer to psdm than licon.9 allows.  The mask hints are
# turned into psdm only when GDS is written, and signoff's decks do not hold
# this rule, so the generator checks it on the written layout.
proc zonal::layout::licon_faults {rects t} {
    variable licon_psdm
    variable grid
    set low  [expr {[dict get $t psdm_bottom] - $licon_psdm}]
    set high [expr {[dict get $t psdm_top] + $licon_psdm}]
    set out {}
    foreach rect $rects {
        set numbers [lmap value $rect {string is integer -strict $value}]
        if {[llength $rect] != 4 || 0 in $numbers} {
            error "poly contact \"$rect\" is not a rectangle"
        }
        lassign $rect x1 y1 x2 y2
        if {$y2 > $low && $y1 < $high} {
            lappend out [format "poly contact at (%.3f, %.3f) is within 0.11 um of psdm (licon.9)" \
                [expr {$x1 * $grid}] [expr {$y1 * $grid}]]
        }
    }
    return $out
}

# Vertical positions from the bands: nfets stand on the n band's bottom and
# pfets hang from the p band's top.
proc zonal::layout::settle {columns outlines t} {
    set out {}
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            if {$band eq "n"} {
                set y [expr {[dict get $t nband_bottom] - [dict get $shape diff_bottom]}]
            } else {
                set y [expr {[dict get $t pband_top] - [dict get $shape diff_top]}]
            }
            dict set finger y $y
            dict set finger poly_top [dict get $shape poly_top]
            dict set finger poly_bottom [dict get $shape poly_bottom]
            dict set column $band $finger
        }
        lappend out $column
    }
    return $out
}

# The last finger of each band ends in a contact, whose diffusion reaches
# past any pad of its column, so pads need not be counted here.
proc zonal::layout::width_of {columns outlines} {
    variable edge_diff
    variable edge_poly
    set right 0
    foreach column $columns {
        set x [dict get $column x]
        set right [expr {max($right, $x + [channel_half $column] + $edge_poly)}]
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            set right [expr {max($right, $x + [dict get $shape right] + $edge_diff)}]
        }
    }
    return $right
}

# Everything a candidate needs before it is drawn: its shift, so that the
# output reaches a track, its width, the met1 tracks, the gate joins, the
# input pins and the channel crossings, which keep clear of the gate row's
# via stacks and of each input pin's track.  The narrowest width up to LIMIT
# that holds them wins, then the least shift.  A refusal is an error that
# names the pin, gate or net that found no room, with the error code
# {ZONAL ROOM x} where it knows the place.
proc zonal::layout::design {columns bridges runs outlines topo t limit} {
    set output [lindex [dict get $topo outputs] 0]
    set site [dict get $t site_width]

    # tracks and joins, alike at every shift
    set strips [strips $columns $outlines]
    set reaches [output_reach $strips {} $output]
    if {![llength $reaches]} { error "output $output has no contact" }
    set wiring [route $strips [list $output]]
    set plan [gate_plan $columns $runs [fixed_crossings $wiring]]
    set pads [pad_extents $plan]

    set right [width_of $columns $outlines]
    set least [expr {(($right + $site - 1) / $site) * $site}]

    # A candidate whose crossings find no room in its widest cell, with no
    # input pin in their way, is refused before its shifts are searched.
    crossings $wiring $limit [dict get $plan channel]

    # Shifts that put every pin on the same tracks, relative to the columns,
    # give the same crossings but for the lattice of their verticals, so
    # each such set is planned once per width.
    set refusal [list "output $output: no contact strip reaches a routing track" NONE]
    set crossing ""
    set tried [dict create]
    for {set width $least} {$width <= $limit} {incr width $site} {
        for {set shift 0} {$shift < $site && $right + $shift <= $width} {incr shift} {
            set pin [output_at $reaches $shift $t]
            if {$pin eq ""} continue
            if {[catch {input_pins $pads $shift $topo $width $t} pins options]} {
                set refusal [list $pins [Unshift $options $shift]]
                continue
            }
            set key [list $width [expr {$shift % 2}] [lindex $pin 0] \
                [lmap {net choice} $pins {expr {[lindex $choice 2] - $shift}}]]
            if {[dict exists $tried $key]} continue
            dict set tried $key 1
            if {![catch {design_at $columns $bridges $runs $outlines $output $shift $pin \
                    $width $pins $t} found options]} {
                return $found
            }
            set crossing [list $found [Unshift $options $shift]]
        }
    }
    if {$crossing ne ""} { set refusal $crossing }
    error [lindex $refusal 0] "" [lindex $refusal 1]
}

# The error code of a refusal, its place taken back by SHIFT
proc zonal::layout::Unshift {options shift} {
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ne {ZONAL ROOM}} { return NONE }
    return [list ZONAL ROOM [expr {[lindex $code 2] - $shift}]]
}

# A candidate with gaps pushed in before the first column right of each
# place that found no room.  Returns its design, or "" once it would grow
# past LIMIT or names no place.
proc zonal::layout::spread {columns outlines topo t x limit} {
    variable spread_step
    set gaps [dict create]
    while 1 {
        lassign [place $columns $outlines $gaps] placed
        set index [lsearch -exact [lmap column $placed {expr {[dict get $column x] > $x}}] 1]
        if {$index <= 0} { return "" }
        dict incr gaps $index $spread_step
        lassign [place $columns $outlines $gaps] placed bridges runs
        set placed [settle $placed $outlines $t]
        if {[width_of $placed $outlines] > $limit} { return "" }
        if {![catch {design $placed $bridges $runs $outlines $topo $t $limit} found options]} {
            return $found
        }
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {ZONAL ROOM}} { return "" }
        set x [lindex $code 2]
    }
}

# Each input's pin on one of its pads once the cell is moved right by SHIFT
proc zonal::layout::input_pins {pads shift topo width t} {
    set moved [lmap pad $pads {
        dict incr pad left $shift
        dict incr pad right $shift
        set pad
    }]
    set pins [dict create]
    foreach net [dict get $topo inputs] {
        dict set pins $net [pin_pad $moved $net $width $t]
    }
    return $pins
}

# The candidate moved right by SHIFT and planned at WIDTH
proc zonal::layout::design_at {columns bridges runs outlines output shift pin width pins t} {
    variable m1_end
    set columns [shift $columns $shift]
    set strips [strips $columns $outlines]
    lassign $pin track low high y1 y2
    set pin [list [expr {$track + $shift}] [expr {$low + $shift}] [expr {$high + $shift}] $y1 $y2]
    set moved {}
    foreach bridge $bridges {
        dict incr bridge left $shift
        dict incr bridge right $shift
        lappend moved $bridge
    }

    set wiring [route $strips [list $output]]
    set plan [gate_plan $columns $runs [fixed_crossings $wiring]]
    set keep [dict get $plan channel]
    dict for {net choice} $pins {
        set track [lindex $choice 2]
        lappend keep [list [expr {$track - $m1_end}] [expr {$track + $m1_end}]]
    }
    set verticals [crossings $wiring $width $keep]

    return [dict create width $width columns $columns bridges $moved runs $runs \
        outlines $outlines strips $strips pin $pin wiring $wiring plan $plan \
        pins $pins verticals $verticals]
}

proc zonal::layout::draw {topo decision template} {
    variable cut
    variable alignment_limit
    variable widen_limit

    set t [template_units $template]
    set cell [dict get $topo name]
    if {[dict get $topo height] != 1} {
        error "$cell: double height is not drawn by this generator yet"
    }
    set contacts {}
    foreach device [dict get $topo devices] {
        lappend contacts [dict get $device drain] [dict get $device source]
    }
    foreach device [dict get $topo devices] {
        if {[dict get $device gate] in $contacts} {
            error "$cell: net [dict get $device gate] is both a gate and a source or drain,\
                   which this generator does not join yet"
        }
    }
    set outputs [dict get $topo outputs]
    if {[llength $outputs] != 1} {
        error "$cell: this generator draws cells of one output"
    }

    load $cell -force
    snap internal
    box 0 0 0 0

    # band sequences with sizes, from either end of each band's walk
    set sizes [dict get $decision groups]
    set byName [dict create]
    foreach device [zonal::strings::stacked $topo $decision] {
        dict set byName [dict get $device name] $device
    }
    set chains [zonal::strings::strings $topo $decision]
    # Each band is walked from either end, with its strings in the
    # topology's order or after its single devices, which keeps the fingers
    # of one gate together where strings would split them.
    foreach type {nfet pfet} band {n p} {
        set list {}
        set singles {}
        set strings {}
        foreach chain $chains {
            if {[dict get $chain type] ne $type} continue
            lappend list $chain
            if {[llength [dict get $chain devices]] == 1} {
                lappend singles $chain
            } else {
                lappend strings $chain
            }
        }
        set variants($band) {}
        foreach order [list $list [concat $singles $strings]] {
            foreach start {0 1} {
                set found {}
                foreach finger [sequence $order $start] {
                    if {$finger ne "break"} { set finger [sized $finger $type $sizes $byName] }
                    lappend found $finger
                }
                if {$found ni $variants($band)} { lappend variants($band) $found }
            }
        }
    }

    # The narrowest candidate whose gate joins can be drawn wins, the first
    # on a tie.  A candidate that finds no room for a pin or a crossing is
    # kept, with the place that it named, for a second pass.
    set site [dict get $t site_width]
    set best ""
    set refusal ""
    set crowded {}
    foreach nsequence $variants(n) {
        foreach psequence $variants(p) {
            foreach candidate [candidates $nsequence $psequence $alignment_limit] {
                set columns [kinds $candidate]
                set outlines [dict create]
                foreach column $columns {
                    foreach band {n p} {
                        if {![dict exists $column $band]} continue
                        set finger [dict get $column $band]
                        lassign [finger_shapes $cell $finger made] child shapes
                        dict set outlines [dict get $finger name] [outline $finger $shapes]
                    }
                }
                lassign [place $columns $outlines] placed bridges runs
                set placed [settle $placed $outlines $t]
                set least [expr {(([width_of $placed $outlines] + $site - 1) / $site) * $site}]
                set limit [expr {$least + $widen_limit * $site}]
                if {[catch {design $placed $bridges $runs $outlines $topo $t $limit} found options]} {
                    if {$refusal eq ""} { set refusal $found }
                    set code [dict get $options -errorcode]
                    if {[lrange $code 0 1] eq {ZONAL ROOM}} {
                        lappend crowded [list $least $columns $outlines [lindex $code 2]]
                    }
                    continue
                }
                if {$best eq "" || [dict get $found width] < [dict get $best width]} {
                    set best [dict replace $found least $least]
                }
            }
        }
    }

    # Second pass: room is made where the candidate found none, by pushing
    # the columns right of that place further right, 0.23 um at a time and
    # again at each next place that finds none, as long as the cell stays
    # within widen_limit sites of its own width.
    foreach entry [lsort -integer -index 0 $crowded] {
        lassign $entry least columns outlines x
        if {$best ne "" && [dict get $best width] <= $least} break
        set found [spread $columns $outlines $topo $t $x \
            [expr {$least + $widen_limit * $site}]]
        if {$found ne "" && ($best eq "" || [dict get $found width] < [dict get $best width])} {
            set best [dict replace $found least $least]
        }
    }
    if {$best eq ""} {
        error "$cell: no order can be drawn, even $widen_limit sites wider: $refusal"
    }
    dict with best {}

    # the pfets' own n-wells stay inside the row's
    foreach column $columns {
        if {![dict exists $column p]} continue
        set finger [dict get $column p]
        lassign [dict get [lindex [finger_shapes $cell $finger made] 1] well] w1 v1 w2 v2
        set y [dict get $finger y]
        if {$y + $v1 < [dict get $t nwell_bottom] || $y + $v2 > [dict get $t nwell_top]} {
            error "finger [dict get $finger name]: its own n-well leaves the row's n-well"
        }
    }

    # fingers
    set expected [dict create]
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            set child [lindex [finger_shapes $cell $finger made] 0]
            set x [expr {[dict get $finger x] + [dict get $shape origin]}]
            if {[dict get $shape flip]} {
                getcell $child h child 0 0 parent $x [dict get $finger y]
            } else {
                getcell $child child 0 0 parent $x [dict get $finger y]
            }
            identify [dict get $finger name]
            dict incr expected $child
        }
    }

    # Each finger's diffusion is filled to its full width out to its ends,
    # because an end contact with 0.04 um of side enclosure stands 0.02 um
    # short of the band at top and bottom, which leaves notches.
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            lappend bridges [dict create band $band \
                left [expr {[dict get $finger x] - [dict get $shape left]}] \
                right [expr {[dict get $finger x] + [dict get $shape right]}] \
                width [dict get $finger width]]
        }
    }

    # diffusion between neighbours pushed apart
    foreach bridge $bridges {
        set left  [dict get $bridge left]
        set right [dict get $bridge right]
        if {[dict get $bridge band] eq "n"} {
            set bottom [dict get $t nband_bottom]
            paint_box ndiff $left $bottom $right [expr {$bottom + [dict get $bridge width]}]
        } else {
            set top [dict get $t pband_top]
            paint_box pdiff $left [expr {$top - [dict get $bridge width]}] $right $top
        }
    }

    # gates and wiring
    draw_gates $columns $plan $t
    rails $width $t
    draw_wires $wiring $strips $t $verticals

    # wells and implant hints
    set height [dict get $t height]
    paint_box nwell -38 [dict get $t nwell_bottom] [expr {$width + 38}] [dict get $t nwell_top]
    paint_box pwell 0 0 $width [dict get $t nsdm_top]

    # ports: inputs, outputs, VGND, VNB, VPB, VPWR
    set index 1
    set row [dict get $t gate_row]
    foreach net [dict get $topo inputs] {
        lassign [dict get $pins $net] a b track
        paint_box locali $a [expr {$row - $cut / 2}] $b [expr {$row + $cut / 2}]
        label_port $net locali [list [expr {$track - $cut / 2}] [expr {$row - $cut / 2}] \
            [expr {$track + $cut / 2}] [expr {$row + $cut / 2}]] $index signal input
        incr index
    }
    lassign $pin track low high y1 y2
    paint_box locali $low $y1 $high $y2
    set y [expr {($y1 + $y2) / 2}]
    label_port [lindex $outputs 0] locali [list [expr {$track - $cut / 2}] [expr {$y - $cut / 2}] \
        [expr {$track + $cut / 2}] [expr {$y + $cut / 2}]] $index signal output
    incr index
    set first [expr {[dict get $t track_offset] - $cut / 2}]
    set last  [expr {[dict get $t track_offset] + $cut / 2}]
    label_port VGND metal1 [list $first [expr {-$cut / 2}] $last [expr {$cut / 2}]] $index ground bidirectional
    incr index
    label_port VNB pwell [list $first [expr {-$cut / 2}] $last [expr {$cut / 2}]] $index ground bidirectional
    incr index
    label_port VPB nwell [list $first [expr {$height - $cut / 2}] $last [expr {$height + $cut / 2}]] $index power bidirectional
    incr index
    label_port VPWR metal1 [list $first [expr {$height - $cut / 2}] $last [expr {$height + $cut / 2}]] $index power bidirectional

    # LEF properties; each mask hint is given as separate words, because a
    # quoted list is stored empty without a message
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    property MASKHINTS_NSDM 0 [dict get $t nsdm_bottom] $width [dict get $t nsdm_top]
    property MASKHINTS_PSDM 0 [dict get $t psdm_bottom] $width [dict get $t psdm_top]
    property MASKHINTS_HVTP 0 [dict get $t hvtp_bottom] $width [dict get $t hvtp_top]
    property MASKHINTS_STDCELL 0 0 $width $height
    property generator "zonal draw, from cells/$cell.tcl and its sizing decision"

    # Magic would stamp each file with the clock, and no rebuilt view would
    # equal its committed copy.
    set children [lsort [cellname list children $cell]]
    foreach child $children { cellname timestamp $child 1 }
    cellname timestamp $cell 1
    writeall force {*}$children $cell

    # subcells of candidates that lost are not kept
    foreach key [array names made] {
        set child [lindex $made($key) 0]
        if {$child ni $children} { file delete $child.mag }
    }

    # licon.9 on the written cell
    set layers [read_mag $cell.mag]
    if {![dict exists $layers polycont]} {
        error "$cell: the written cell has no poly contact"
    }
    set faults [licon_faults [dict get $layers polycont] $t]
    if {[llength $faults]} {
        error "$cell: [join $faults {; }]"
    }

    # every finger read back from the written cell
    set drawn [instances $cell.mag]
    dict for {child count} $expected {
        set found [expr {[dict exists $drawn $child] ? [dict get $drawn $child] : 0}]
        if {$found != $count} {
            error "$cell: $child placed $found times, asked $count"
        }
    }
    dict for {child count} $drawn {
        if {![dict exists $expected $child]} {
            error "$cell: $child placed $count times, asked none"
        }
    }
    return [dict create cell $cell width $width least $least children $children]
}

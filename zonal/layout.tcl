# ==============================================================================
# layout.tcl  Cell layout generator, run inside Magic
# ==============================================================================

package provide zonal::layout 0.1

namespace eval zonal::layout {
    variable grid 0.005            ;# um per Magic internal unit (magscale 1 2)

    # sky130 rules used for placement, in internal units
    variable diff_space     54     ;# diffusion spacing 0.27
    variable poly_space     42     ;# poly spacing 0.21
    variable li_space       34     ;# li1 spacing 0.17
    variable m1_space       28     ;# met1 spacing 0.14
    variable cut            34     ;# licon and mcon 0.17
    variable bar_over       12     ;# poly past a gate contact 0.06
    variable pad_half       33     ;# gate pad, poly and li1, 0.33 tall
    variable m1_half        23     ;# met1 over mcon, 0.23 tall
    variable m1_end         29     ;# met1 past the centre of an end mcon
    variable edge_diff      28     ;# diffusion to the cell side 0.14
    variable edge_li        17     ;# li1 to the cell side 0.085
    variable edge_m1        14     ;# met1 to the cell side 0.07
    variable via_cut        26     ;# half of Magic's via1, 0.26 with its overlap
    variable via_half       32     ;# met1 and met2 0.03 past the via1
    variable m2_space       28     ;# met2 spacing 0.14
}

# ------------------------------------------------------------------------------
# Units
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
                 pband_top pband_max n_outer_track n_inner_track gate_row
                 p_inner_track p_outer_track} {
        if {![dict exists $template $key]} {
            error "template has no $key"
        }
        dict set out $key [u [dict get $template $key]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------

proc zonal::layout::devices {topo decision} {
    set groups [dict get $decision groups]
    set out {}
    foreach device [dict get $topo devices] {
        set group [dict get $device group]
        if {![dict exists $groups $group]} {
            error "device [dict get $device name]: the decision has no group $group"
        }
        set size [dict get $groups $group]
        set width  [u [dict get $size finger_width]]
        set length [u [dict get $size length]]

        # gencell centres a device on its origin, so half of an odd number
        # of internal units is rounded and the finger comes out 0.005 um wide.
        foreach {what value} [list "finger width" $width length $length] {
            if {$value % 2} {
                error "group $group: $what [dict get $size [expr {$what eq "length" ? "length" : "finger_width"}]] um\
                       is an odd multiple of 0.005 um, which gencell draws 0.005 um larger"
            }
        }
        dict set device fingers [dict get $size fingers]
        dict set device width   $width
        dict set device length  $length
        dict set device width_um  [dict get $size finger_width]
        dict set device length_um [dict get $size length]
        lappend out $device
    }
    return $out
}

# ------------------------------------------------------------------------------
# Device subcells
# ------------------------------------------------------------------------------

proc zonal::layout::generator {type} {
    switch -- $type {
        nfet    { return sky130_fd_pr__nfet_01v8 }
        pfet    { return sky130_fd_pr__pfet_01v8_hvt }
        default { error "unknown device type $type" }
    }
}

proc zonal::layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Magic writes each file on the coarsest grid that holds it: no magscale
    # line means 0.01 um units, twice the 0.005 um units used here.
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

# Draws one device subcell with gencell, writes it, and reads its shapes back
proc zonal::layout::subcell {parent type width_um length_um fingers} {
    set before [cellname list children $parent]
    set name [generator $type]
    box 0 0 0 0

    # min_allc 0 keeps gencell from adding alternating poly contacts to short
    # multi-finger gates; every gate is contacted in the channel instead.
    # gate_to_diffcont 0.165 (the kit's 0.145 plus 0.02) sets neighbouring
    # single gates 0.48 um apart, so that their gate pads keep the 0.21 um
    # poly spacing while the two devices share one contact exactly, since
    # Magic refuses contacts that partly overlap between subcells.
    magic::gencell sky130::$name zonal_probe \
        w $width_um l $length_um nf $fingers m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 min_allc 0 \
        gate_to_diffcont 0.165

    set child ""
    foreach cell [cellname list children $parent] {
        if {[lsearch -exact $before $cell] < 0} { set child $cell }
    }
    if {$child eq ""} {
        error "gencell drew no $name w=$width_um l=$length_um nf=$fingers"
    }
    select cell zonal_probe
    delete

    cellname timestamp $child 1
    writeall force $child
    return $child
}

proc zonal::layout::shapes {child type} {
    set layers [read_mag $child.mag]
    if {$type eq "nfet"} {
        set gate nmos; set diff ndiff; set contact ndiffc
    } else {
        set gate pmoshvt; set diff pdiff; set contact pdiffc
    }
    foreach layer [list $gate $diff $contact poly locali] {
        if {![dict exists $layers $layer]} {
            error "$child.mag has no $layer"
        }
    }

    set gates [lsort -integer -index 0 [dict get $layers $gate]]
    set strips {}
    foreach rect [lsort -integer -index 0 [dict get $layers $contact]] {
        lassign $rect x1 y1 x2 y2
        lappend strips [expr {($x1 + $x2) / 2}]
    }
    # A contact strip's li1 is the contact itself, which Magic stores as one
    # type for both layers, and the li1 caps beyond its ends.
    set li {}
    foreach rect [concat [dict get $layers locali] [dict get $layers $contact]] {
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {[dict exists $li $x]} {
            lassign [dict get $li $x] low high
            set y1 [expr {min($y1, $low)}]
            set y2 [expr {max($y2, $high)}]
        }
        dict set li $x [list $y1 $y2]
    }
    set well {}
    if {[dict exists $layers nwell]} {
        set well [bbox [dict get $layers nwell]]
    }
    return [dict create \
        gates  $gates \
        strips $strips \
        li     $li \
        diff   [bbox [concat [dict get $layers $diff] [dict get $layers $contact]]] \
        poly   [bbox [dict get $layers poly]] \
        well   $well]
}

# Every drawn finger is measured and compared with the asked size, because
# gencell raises a width below its wmin without a message.
proc zonal::layout::read_back {device shapes} {
    set name [dict get $device name]
    set gates [dict get $shapes gates]
    set fingers [dict get $device fingers]
    if {[llength $gates] != $fingers} {
        error "device $name: drawn with [llength $gates] fingers, asked $fingers"
    }
    if {[llength [dict get $shapes strips]] != $fingers + 1} {
        error "device $name: drawn with [llength [dict get $shapes strips]] contacts, asked [expr {$fingers + 1}]"
    }
    foreach rect $gates {
        lassign $rect x1 y1 x2 y2
        set length [expr {$x2 - $x1}]
        set width  [expr {$y2 - $y1}]
        if {$width != [dict get $device width] || $length != [dict get $device length]} {
            variable grid
            error [format "device %s: finger drawn %.3f/%.3f um, asked %s/%s um" $name \
                [expr {$width * $grid}] [expr {$length * $grid}] \
                [dict get $device width_um] [dict get $device length_um]]
        }
    }
}

# ------------------------------------------------------------------------------
# Columns and diffusion sharing
# ------------------------------------------------------------------------------

# The k-th nfet and the k-th pfet form column k and share its gate.
proc zonal::layout::columns {devices} {
    set bands [dict create nfet {} pfet {}]
    foreach device $devices {
        dict lappend bands [dict get $device type] $device
    }
    set nfets [dict get $bands nfet]
    set pfets [dict get $bands pfet]
    set count [expr {max([llength $nfets], [llength $pfets])}]
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        set column [dict create]
        set gate ""
        foreach band {n p} list [list $nfets $pfets] {
            if {$k < [llength $list]} {
                set device [lindex $list $k]
                dict set column $band $device
                if {$gate ne "" && $gate ne [dict get $device gate]} {
                    error "column $k: nfet gate $gate and pfet gate [dict get $device gate] differ;\
                           list the two networks in matching gate order"
                }
                set gate [dict get $device gate]
            }
        }
        dict set column gate $gate
        lappend out $column
    }
    return $out
}

# Picks which terminal lies on the left contact of each device so that the
# most neighbours share a contact, by dynamic programming over the chain.
proc zonal::layout::orient {list} {
    set count [llength $list]
    if {$count == 0} { return {} }

    # score of each choice: left terminal drain (0) or source (1)
    set scores {}
    set choices {}
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $list $i]
        set row {}
        set from {}
        foreach side {0 1} {
            set left [expr {$side ? [dict get $device source] : [dict get $device drain]}]
            if {$i == 0} {
                lappend row 0
                lappend from -1
                continue
            }
            set best -1
            set best_side 0
            foreach before {0 1} {
                set right [right_net [lindex $list [expr {$i - 1}]] $before]
                set score [expr {[lindex $scores end $before] + ($right eq $left)}]
                if {$score > $best} { set best $score; set best_side $before }
            }
            lappend row $best
            lappend from $best_side
        }
        lappend scores $row
        lappend choices $from
    }

    # walk back from the better end
    set side [expr {[lindex $scores end 1] > [lindex $scores end 0] ? 1 : 0}]
    set sides [list $side]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set side [lindex $choices $i $side]
        set sides [linsert $sides 0 $side]
    }

    set out {}
    set previous ""
    foreach device $list side $sides {
        set drain  [dict get $device drain]
        set source [dict get $device source]
        set left  [expr {$side ? $source : $drain}]
        set other [expr {$side ? $drain : $source}]
        set nets {}
        for {set j 0} {$j <= [dict get $device fingers]} {incr j} {
            lappend nets [expr {$j % 2 ? $other : $left}]
        }
        dict set device nets $nets
        dict set device share [expr {$previous ne "" && $left eq $previous}]
        set previous [lindex $nets end]
        lappend out $device
    }
    return $out
}

proc zonal::layout::right_net {device side} {
    set left  [expr {$side ? [dict get $device source] : [dict get $device drain]}]
    set other [expr {$side ? [dict get $device drain] : [dict get $device source]}]
    return [expr {[dict get $device fingers] % 2 ? $other : $left}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

proc zonal::layout::place {columns geometry} {
    variable diff_space
    variable poly_space
    variable bar_over
    variable edge_diff

    set last [dict create n "" p ""]
    set previous_poly ""
    set placed {}
    foreach column $columns {
        set bands {}
        foreach band {n p} {
            if {[dict exists $column $band]} { lappend bands $band }
        }

        # extents relative to the column centre
        set poly_left Inf; set poly_right -Inf
        foreach band $bands {
            set device [dict get $column $band]
            set shapes [dict get $geometry [dict get $device name]]
            foreach rect [dict get $shapes gates] {
                set poly_left  [expr {min($poly_left,  [lindex $rect 0] - $bar_over)}]
                set poly_right [expr {max($poly_right, [lindex $rect 2] + $bar_over)}]
            }
        }

        # least centre from spacing, and exact centres from sharing
        set least -Inf
        if {$previous_poly ne ""} {
            set least [expr {$previous_poly + $poly_space - $poly_left}]
        }
        # A band that cannot share its contact exactly, because the other
        # band or a gate pad asks for more room, is spaced and bridged in li1.
        set exact {}
        set bound [dict create]
        foreach band $bands {
            set device [dict get $column $band]
            set shapes [dict get $geometry [dict get $device name]]
            set before [dict get $last $band]
            if {$before eq ""} {
                set least [expr {max($least, $edge_diff - [lindex [dict get $shapes diff] 0])}]
                continue
            }
            set before_shapes [dict get $geometry [dict get $before name]]
            set before_x [dict get $before x]
            dict set bound $band [expr {$before_x + [lindex [dict get $before_shapes diff] 2] \
                + $diff_space - [lindex [dict get $shapes diff] 0]}]
            if {[dict get $device share]} {
                dict set exact $band [expr {$before_x + [lindex [dict get $before_shapes strips] end] \
                    - [lindex [dict get $shapes strips] 0]}]
            }
        }
        set spaced $least
        dict for {band value} $bound {
            if {![dict exists $exact $band]} { set spaced [expr {max($spaced, $value)}] }
        }

        set x ""
        foreach candidate [lsort -integer -unique [dict values $exact]] {
            if {$candidate < $spaced} continue
            set fits 1
            dict for {band value} $exact {
                if {$value != $candidate && $candidate < [dict get $bound $band]} { set fits 0 }
            }
            if {$fits} { set x $candidate; break }
        }
        if {$x eq ""} {
            set x $spaced
            foreach value [dict values $bound] { set x [expr {max($x, $value)}] }
        }
        dict for {band value} $exact {
            if {$value != $x} {
                dict set column $band share 0
                dict set column $band bridge 1
            }
        }

        foreach band $bands {
            dict set column $band x $x
            dict set last $band [dict get $column $band]
        }
        dict set column x $x
        dict set column poly [list [expr {$x + $poly_left}] [expr {$x + $poly_right}]]
        set previous_poly [expr {$x + $poly_right}]
        lappend placed $column
    }
    return $placed
}

proc zonal::layout::shift {columns offset} {
    set out {}
    foreach column $columns {
        dict incr column x $offset
        lassign [dict get $column poly] left right
        dict set column poly [list [expr {$left + $offset}] [expr {$right + $offset}]]
        foreach band {n p} {
            if {[dict exists $column $band]} {
                set device [dict get $column $band]
                dict incr device x $offset
                dict set column $band $device
            }
        }
        lappend out $column
    }
    return $out
}

# Contacts of both bands, with shared ones merged.  A bridged contact joins
# the previous device's last one, and the li1 bridge between them is listed.
proc zonal::layout::strips {columns geometry} {
    variable cut
    set out {}
    set bridges {}
    foreach band {n p} {
        set seen [dict create]
        set previous ""
        foreach column $columns {
            if {![dict exists $column $band]} continue
            set device [dict get $column $band]
            set shapes [dict get $geometry [dict get $device name]]
            set y [dict get $device y]
            set first 1
            foreach offset [dict get $shapes strips] net [dict get $device nets] {
                set x [expr {[dict get $device x] + $offset}]
                lassign [dict get [dict get $shapes li] $offset] y1 y2
                set key $x
                foreach other [dict keys $seen] {
                    if {abs($other - $x) < $cut} { set key $other }
                }
                if {$first && [dict exists $device bridge] && [dict get $device bridge]} {
                    set joined [dict get $seen $previous]
                    if {[dict get $joined net] ne $net} {
                        error "bridge at $x joins [dict get $joined net] and $net"
                    }
                    lappend bridges [list $band $previous $x \
                        [expr {max([dict get $joined bottom], $y + $y1)}] \
                        [expr {min([dict get $joined top], $y + $y2)}]]
                    set first 0
                    set previous $key
                    continue
                }
                set first 0
                set previous $key
                if {[dict exists $seen $key]} {
                    if {[dict get $seen $key net] ne $net} {
                        error "contact at $x joins [dict get $seen $key net] and $net"
                    }
                    continue
                }
                dict set seen $key [dict create band $band x $x net $net \
                    bottom [expr {$y + $y1}] top [expr {$y + $y2}]]
            }
        }
        foreach key [lsort -integer [dict keys $seen]] {
            lappend out [dict get $seen $key]
        }
    }
    return [list $out $bridges]
}

# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------

proc zonal::layout::overlaps {intervals left right space} {
    foreach interval $intervals {
        lassign $interval a b
        if {$left < $b + $space && $right + $space > $a} { return 1 }
    }
    return 0
}

proc zonal::layout::route {strips columns outputs} {
    variable m1_space
    variable m1_end
    variable m1_half

    # contacts by net and band
    set nets [dict create]
    foreach strip $strips {
        set net [dict get $strip net]
        dict lappend nets $net [dict get $strip band] [dict get $strip x]
    }

    set tracks [dict create n_outer {} n_inner {} p_outer {} p_inner {}]
    set wires {}
    set crosses {}
    foreach net [lsort [dict keys $nets]] {
        if {$net in {VGND VPWR}} continue
        set xs [dict create n {} p {}]
        foreach {band x} [dict get $nets $net] { dict lappend xs $band $x }
        set in_n [llength [dict get $xs n]]
        set in_p [llength [dict get $xs p]]
        if {$in_n + $in_p < 2} {
            if {$net in $outputs} {
                error "output $net has one contact"
            }
            continue
        }
        if {$in_n && $in_p} {
            lappend crosses $net
            foreach band {n p} {
                set list [lsort -integer [dict get $xs $band]]
                set left  [expr {[lindex $list 0] - $m1_end}]
                set right [expr {[lindex $list end] + $m1_end}]
                if {[overlaps [dict get $tracks ${band}_inner] $left $right $m1_space]} {
                    error "net $net: the $band inner track is taken"
                }
                dict lappend tracks ${band}_inner [list $left $right]
                lappend wires [dict create net $net track ${band}_inner xs $list]
            }
            continue
        }
        set band [expr {$in_n ? "n" : "p"}]
        set list [lsort -integer [dict get $xs $band]]
        set left  [expr {[lindex $list 0] - $m1_end}]
        set right [expr {[lindex $list end] + $m1_end}]
        set placed 0
        foreach track [list ${band}_outer ${band}_inner] {
            if {![overlaps [dict get $tracks $track] $left $right $m1_space]} {
                dict lappend tracks $track [list $left $right]
                lappend wires [dict create net $net track $track xs $list]
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "net $net: no free track in the $band band"
        }
    }

    # gate bars: neighbouring columns of one net merge
    set bars {}
    foreach column $columns {
        set gate [dict get $column gate]
        lassign [dict get $column poly] left right
        if {[llength $bars] && [dict get [lindex $bars end] net] eq $gate} {
            set bar [lindex $bars end]
            dict lappend bar columns $column
            dict set bar right $right
            lset bars end $bar
        } else {
            lappend bars [dict create net $gate columns [list $column] left $left right $right]
        }
    }

    # Nets of two or more bars are joined in met2 over the gate row, because
    # a met1 join would cover the pads of the inputs between, and the router
    # could not reach them.  Only the via stacks take room in met1.
    variable via_half
    variable m2_space
    set channel {}
    set joined {}
    set joins {}
    set count [dict create]
    foreach bar $bars { dict incr count [dict get $bar net] }
    foreach net [dict keys $count] {
        if {[dict get $count $net] < 2} continue
        set xs {}
        foreach bar $bars {
            if {[dict get $bar net] eq $net} {
                lappend xs [contact_x [lindex [dict get $bar columns] 0]]
            }
        }
        set xs [lsort -integer $xs]
        set left  [expr {[lindex $xs 0] - $via_half}]
        set right [expr {[lindex $xs end] + $via_half}]
        if {[overlaps $joined $left $right $m2_space]} {
            error "gate $net: the met2 join over the gate row is taken"
        }
        lappend joined [list $left $right]
        foreach x $xs {
            lappend channel [list [expr {$x - $via_half}] [expr {$x + $via_half}]]
        }
        lappend joins [dict create net $net xs $xs]
    }

    return [dict create wires $wires crosses $crosses bars $bars joins $joins channel $channel]
}

# Gate contacts sit over the fingers of the wider device of a column
proc zonal::layout::contacts {column} {
    set best {}
    foreach band {n p} {
        if {![dict exists $column $band]} continue
        set device [dict get $column $band]
        set xs {}
        foreach rect [dict get $device gates] {
            lassign $rect x1 y1 x2 y2
            lappend xs [expr {[dict get $device x] + ($x1 + $x2) / 2}]
        }
        if {[llength $xs] > [llength $best]} { set best $xs }
    }
    return $best
}

proc zonal::layout::contact_x {column} {
    return [lindex [contacts $column] 0]
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc zonal::layout::paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc zonal::layout::rails {width t} {
    variable cut
    set height [dict get $t height]
    set half_m1 [expr {[dict get $t rail_width] / 2}]
    set half_li [expr {[dict get $t rail_li_width] / 2}]
    foreach y [list 0 $height] {
        paint_box metal1 0 [expr {$y - $half_m1}] $width [expr {$y + $half_m1}]
        paint_box locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set x [dict get $t track_offset]} {$x < $width} {incr x [dict get $t site_width]} {
            paint_box mcon [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
                [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
        }
    }
}

proc zonal::layout::mcon_at {x y} {
    variable cut
    paint_box mcon [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
        [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

# Extends a contact's li1 strip so that it covers y1 to y2
proc zonal::layout::strip_li {strip y1 y2} {
    variable cut
    set x [dict get $strip x]
    set bottom [expr {min($y1, [dict get $strip bottom])}]
    set top    [expr {max($y2, [dict get $strip top])}]
    paint_box locali [expr {$x - $cut / 2}] $bottom [expr {$x + $cut / 2}] $top
}

proc zonal::layout::draw_wires {plan strips width t} {
    variable cut
    variable m1_space
    variable m1_half
    variable m1_end
    variable edge_m1

    set by_x [dict create]
    foreach strip $strips {
        dict set by_x [dict get $strip band],[dict get $strip x] $strip
    }

    # rails
    foreach strip $strips {
        set net [dict get $strip net]
        if {$net eq "VGND"} {
            if {[dict get $strip band] ne "n"} { error "VGND contact in the p band" }
            strip_li $strip 0 [dict get $strip top]
        } elseif {$net eq "VPWR"} {
            if {[dict get $strip band] ne "p"} { error "VPWR contact in the n band" }
            strip_li $strip [dict get $strip bottom] [dict get $t height]
        }
    }

    # track bars
    set bars [dict create]
    foreach wire [dict get $plan wires] {
        set track [dict get $wire track]
        set y [dict get $t ${track}_track]
        set band [string index $track 0]
        set xs [dict get $wire xs]
        foreach x $xs {
            set strip [dict get $by_x $band,$x]
            strip_li $strip [expr {$y - $cut / 2}] [expr {$y + $cut / 2}]
            mcon_at $x $y
        }
        dict set bars [dict get $wire net],$track [list [lindex $xs 0] [lindex $xs end] $y]
    }

    # verticals of nets in both bands
    set channel [dict get $plan channel]
    set verticals {}
    foreach net [dict get $plan crosses] {
        lassign [dict get $bars $net,n_inner] n_left n_right n_y
        lassign [dict get $bars $net,p_inner] p_left p_right p_y
        # contact positions first, then the nearest free place in the cell
        set candidates [lsort -integer -unique [list $n_left $n_right $p_left $p_right]]
        set nearest {}
        for {set x [expr {$edge_m1 + $m1_half}]} {$x <= $width - $edge_m1 - $m1_half} {incr x 2} {
            lappend nearest [list [expr {abs($x - $n_left)}] $x]
        }
        foreach pair [lsort -integer -index 0 [lsort -integer -index 1 $nearest]] {
            lappend candidates [lindex $pair 1]
        }
        set chosen ""
        foreach x $candidates {
            set left  [expr {$x - $m1_half}]
            set right [expr {$x + $m1_half}]
            if {![overlaps [concat $channel $verticals] $left $right $m1_space]} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} { error "net $net: no room for its channel crossing" }
        lappend verticals [list [expr {$chosen - $m1_half}] [expr {$chosen + $m1_half}]]
        dict set bars $net,n_inner [list [expr {min($n_left, $chosen)}] [expr {max($n_right, $chosen)}] $n_y]
        dict set bars $net,p_inner [list [expr {min($p_left, $chosen)}] [expr {max($p_right, $chosen)}] $p_y]
        paint_box metal1 [expr {$chosen - $m1_half}] [expr {$n_y - $m1_half}] \
            [expr {$chosen + $m1_half}] [expr {$p_y + $m1_half}]
    }

    foreach key [dict keys $bars] {
        lassign [dict get $bars $key] left right y
        paint_box metal1 [expr {$left - $m1_end}] [expr {$y - $m1_half}] \
            [expr {$right + $m1_end}] [expr {$y + $m1_half}]
    }
    return $verticals
}

proc zonal::layout::draw_gates {plan t} {
    variable cut
    variable pad_half
    variable m1_half
    variable m1_end

    set row [dict get $t gate_row]
    set pads {}
    foreach bar [dict get $plan bars] {
        set xs {}
        foreach column [dict get $bar columns] {
            # fingers up or down to the gate row
            foreach band {n p} {
                if {![dict exists $column $band]} continue
                set device [dict get $column $band]
                foreach rect [dict get $device gates] {
                    lassign $rect x1 y1 x2 y2
                    set left  [expr {[dict get $device x] + $x1}]
                    set right [expr {[dict get $device x] + $x2}]
                    if {$band eq "n"} {
                        paint_box poly $left [expr {[dict get $device y] + $y2}] $right $row
                    } else {
                        paint_box poly $left $row $right [expr {[dict get $device y] + $y1}]
                    }
                }
            }
            lappend xs {*}[contacts $column]
        }
        paint_box poly [dict get $bar left] [expr {$row - $pad_half}] \
            [dict get $bar right] [expr {$row + $pad_half}]
        foreach x $xs {
            paint_box polycont [expr {$x - $cut / 2}] [expr {$row - $cut / 2}] \
                [expr {$x + $cut / 2}] [expr {$row + $cut / 2}]
        }
        set left  [expr {[lindex $xs 0] - $cut / 2}]
        set right [expr {[lindex $xs end] + $cut / 2}]
        paint_box locali $left [expr {$row - $pad_half}] $right [expr {$row + $pad_half}]
        lappend pads [dict create net [dict get $bar net] left $left right $right]
    }

    # via stacks from each pad to the met2 join
    variable via_half
    variable via_cut
    foreach join [dict get $plan joins] {
        set xs [dict get $join xs]
        foreach x $xs {
            mcon_at $x $row
            paint_box metal1 [expr {$x - $via_half}] [expr {$row - $via_cut}] \
                [expr {$x + $via_half}] [expr {$row + $via_cut}]
            paint_box via1 [expr {$x - $via_cut}] [expr {$row - $via_cut}] \
                [expr {$x + $via_cut}] [expr {$row + $via_cut}]
        }
        paint_box metal2 [expr {[lindex $xs 0] - $via_half}] [expr {$row - $via_cut}] \
            [expr {[lindex $xs end] + $via_half}] [expr {$row + $via_cut}]
    }
    return $pads
}

# Widens an input's gate pad over the nearest routing track
proc zonal::layout::pin_pad {pads net width t} {
    variable li_space
    variable edge_li
    variable cut
    set site [dict get $t site_width]
    set offset [dict get $t track_offset]
    set row [dict get $t gate_row]
    variable pad_half

    set count [llength $pads]
    for {set i 0} {$i < $count} {incr i} {
        set pad [lindex $pads $i]
        if {[dict get $pad net] ne $net} continue
        set floor $edge_li
        set ceiling [expr {$width - $edge_li}]
        if {$i > 0} {
            set floor [expr {[dict get [lindex $pads [expr {$i - 1}]] right] + $li_space}]
        }
        if {$i + 1 < $count} {
            set ceiling [expr {[dict get [lindex $pads [expr {$i + 1}]] left] - $li_space}]
        }
        set left [dict get $pad left]
        set right [dict get $pad right]
        set best ""
        for {set track $offset} {$track < $width} {incr track $site} {
            set a [expr {min($left, $track - $cut / 2)}]
            set b [expr {max($right, $track + $cut / 2)}]
            if {$a < $floor || $b > $ceiling} continue
            set cost [expr {($b - $a) - ($right - $left)}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $a $b $track]
            }
        }
        if {$best eq ""} continue
        lassign $best cost a b track
        paint_box locali $a [expr {$row - $pad_half}] $b [expr {$row + $pad_half}]
        return [list [expr {$track - $cut / 2}] [expr {$row - $cut / 2}] \
                     [expr {$track + $cut / 2}] [expr {$row + $cut / 2}]]
    }
    error "input $net: no gate pad reaches a routing track"
}

proc zonal::layout::label_port {name layer rect index use class} {
    lassign $rect x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0 0 0 0 c $layer
    port $name make $index
    port $name use $use
    port $name class $class
}

# Finds the least shift of the cell that brings a routing track within reach
# of one of the output's contact strips, where reach is what li1 spacing to
# the band's other strips and bridges allows.  Returns the shift and the pin:
# track, li1 left and right, bottom and top, all before the shift.
proc zonal::layout::output_pin {strips bridges net t} {
    variable cut
    variable li_space
    set site [dict get $t site_width]
    set offset [dict get $t track_offset]

    # The outermost strips lie 0.145 um inside their diffusion, which lies
    # 0.14 um inside the cell, so a pin within 0.115 um past them keeps its
    # li1 0.085 um from the cell's sides.
    set xs {}
    foreach strip $strips { lappend xs [dict get $strip x] }
    foreach bridge $bridges { lappend xs [lindex $bridge 2] }
    set leftmost  [expr {[tcl::mathfunc::min {*}$xs] - 23}]
    set rightmost [expr {[tcl::mathfunc::max {*}$xs] + 23}]

    set best ""
    foreach strip $strips {
        if {[dict get $strip net] ne $net} continue
        set band [dict get $strip band]
        set x [dict get $strip x]

        # li1 of other nets in the band
        set obstacles {}
        foreach other $strips {
            if {[dict get $other band] eq $band && [dict get $other net] ne $net} {
                lappend obstacles [list [expr {[dict get $other x] - $cut / 2}] \
                    [expr {[dict get $other x] + $cut / 2}]]
            }
        }
        foreach bridge $bridges {
            lassign $bridge bridge_band x1 x2
            if {$bridge_band eq $band && $x1 != $x} {
                lappend obstacles [list [expr {$x1 - $cut / 2}] [expr {$x2 + $cut / 2}]]
            }
        }
        set low $leftmost
        set high $rightmost
        foreach obstacle $obstacles {
            lassign $obstacle a b
            if {$b < $x} { set low [expr {max($low, $b + $li_space + $cut / 2)}] }
            if {$a > $x} { set high [expr {min($high, $a - $li_space - $cut / 2)}] }
        }

        # least shift that puts a track in reach, the nearest track taken
        for {set shift 0} {$shift < $site} {incr shift} {
            set found ""
            set first [expr {int(floor(($x - $site - $offset + $shift) / double($site)))}]
            for {set k $first} {$k <= $first + 2} {incr k} {
                set track [expr {$offset - $shift + $site * $k}]
                if {$track < $low || $track > $high} continue
                if {$found eq "" || abs($track - $x) < abs($found - $x)} {
                    set found $track
                }
            }
            if {$found eq ""} continue
            if {$best eq "" || $shift < [lindex $best 0]} {
                set best [list $shift [list $found \
                    [expr {min($x, $found) - $cut / 2}] [expr {max($x, $found) + $cut / 2}] \
                    [dict get $strip bottom] [dict get $strip top]]]
            }
            break
        }
    }
    if {$best eq ""} { error "output $net has no contact" }
    return $best
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc zonal::layout::draw {topo decision template} {
    variable cut
    variable edge_diff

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

    load $cell -force
    snap internal
    box 0 0 0 0

    # device subcells, one per distinct size
    set devices [devices $topo $decision]
    set geometry [dict create]
    set made [dict create]
    foreach device $devices {
        set key [list [dict get $device type] [dict get $device width_um] \
            [dict get $device length_um] [dict get $device fingers]]
        if {![dict exists $made $key]} {
            set child [subcell $cell {*}$key]
            dict set made $key [list $child [shapes $child [dict get $device type]]]
        }
        lassign [dict get $made $key] child shapes
        read_back $device $shapes
        dict set geometry [dict get $device name] $shapes
    }

    # orientation per band, then columns
    set oriented {}
    foreach type {nfet pfet} {
        set list {}
        foreach device $devices {
            if {[dict get $device type] eq $type} { lappend list $device }
        }
        lappend oriented {*}[orient $list]
    }
    set columns [columns $oriented]

    # vertical positions from the bands
    set fixed {}
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set device [dict get $column $band]
            set shapes [dict get $geometry [dict get $device name]]
            lassign [dict get $shapes diff] x1 y1 x2 y2
            if {$band eq "n"} {
                set y [expr {[dict get $t nband_bottom] - $y1}]
            } else {
                set y [expr {[dict get $t pband_top] - $y2}]
                lassign [dict get $shapes well] w1 v1 w2 v2
                if {$y + $v1 < [dict get $t nwell_bottom] || $y + $v2 > [dict get $t nwell_top]} {
                    error "device [dict get $device name]: its own n-well leaves the row's n-well"
                }
            }
            dict set device y $y
            dict set device gates [dict get $shapes gates]
            dict set column $band $device
        }
        lappend fixed $column
    }
    set columns [place $fixed $geometry]

    # The output's pin is one of its contact strips widened in li1 over a
    # routing track.  The cell moves right only as far as that needs.
    set outputs [dict get $topo outputs]
    lassign [strips $columns $geometry] strips bridges
    lassign [output_pin $strips $bridges [lindex $outputs 0] $t] offset pin
    set columns [shift $columns $offset]
    lassign [strips $columns $geometry] strips bridges

    # width from the rightmost shape
    set site [dict get $t site_width]
    set right 0
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set device [dict get $column $band]
            set shapes [dict get $geometry [dict get $device name]]
            set right [expr {max($right, [dict get $device x] + [lindex [dict get $shapes diff] 2])}]
        }
    }
    set width [expr {(($right + $edge_diff + $site - 1) / $site) * $site}]

    # devices
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set device [dict get $column $band]
            set key [list [dict get $device type] [dict get $device width_um] \
                [dict get $device length_um] [dict get $device fingers]]
            set child [lindex [dict get $made $key] 0]
            getcell $child child 0 0 parent [dict get $device x] [dict get $device y]
            identify [dict get $device name]
        }
    }

    # wiring
    set plan [route $strips $columns $outputs]
    rails $width $t
    foreach bridge $bridges {
        lassign $bridge band x1 x2 y1 y2
        paint_box locali [expr {$x1 - $cut / 2}] $y1 [expr {$x2 + $cut / 2}] $y2
    }
    draw_wires $plan $strips $width $t
    set pads [draw_gates $plan $t]

    # wells and implant hints
    set height [dict get $t height]
    paint_box nwell -38 [dict get $t nwell_bottom] [expr {$width + 38}] [dict get $t nwell_top]
    paint_box pwell 0 0 $width [dict get $t nsdm_top]

    # ports: inputs, outputs, VGND, VNB, VPB, VPWR
    set index 1
    foreach net [dict get $topo inputs] {
        label_port $net locali [pin_pad $pads $net $width $t] $index signal input
        incr index
    }
    if {[llength $outputs] != 1} {
        error "$cell: this generator draws cells of one output"
    }
    lassign $pin track low high y1 y2
    set track [expr {$track + $offset}]
    paint_box locali [expr {$low + $offset}] $y1 [expr {$high + $offset}] $y2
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

    return [dict create cell $cell width $width children $children]
}

# ==============================================================================
# gates.tcl  Poly columns, gate pads and gate joins
# ==============================================================================

namespace eval zonal::layout {
    variable m2_half        14     ;# met2 bar and stub, 0.14 wide
    variable rail_keep      100    ;# met2 to a rail's centre line, 0.50

    # met2 levels of the gate joins in the order they are tried, as offsets
    # from the gate row.  The first level on either side stands a landing's
    # half height, the met2 spacing and half a bar from the row, and each
    # further one a bar and a spacing beyond.  Below the row only one fits
    # above the rail keep-out.
    variable join_levels {
        row      0
        low    -68
        mid     68
        high   124
        top    180
    }
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# One pad per run.  Pads of one net with no other pad between them are joined
# in li1 along the gate row; a net left in several such clusters is joined in
# met2, through one via stack per cluster.
# AVOID lists the met1 intervals that a via stack must keep clear of (the
# crossing verticals that stand at their contacts), so each cluster's stack
# sits on the first of its pads that clears them.
proc zonal::layout::gate_plan {columns runs {avoid {}}} {
    variable pad_li_x
    variable m1_space
    variable via_half
    variable m2_space

    set pads {}
    foreach run $runs {
        if {![dict exists $run net] || ![dict exists $run columns]} {
            error "gate run \"$run\" has no net or no columns"
        }
        set indices [dict get $run columns]
        set first [lindex $columns [lindex $indices 0]]
        set last  [lindex $columns [lindex $indices end]]
        if {[llength $indices] == 1} {
            set x [dict get $first x]
        } else {
            set second [lindex $columns [lindex $indices 1]]
            set x [expr {([dict get $first x] + [dict get $second x]) / 2}]
        }
        lappend pads [dict create net [dict get $run net] x $x \
            left [expr {$x - $pad_li_x}] right [expr {$x + $pad_li_x}] \
            bar_left [expr {[dict get $first x] - [channel_half $first]}] \
            bar_right [expr {[dict get $last x] + [channel_half $last]}]]
    }

    # clusters of neighbouring pads of one net
    set clusters {}
    foreach pad $pads {
        if {[llength $clusters] && [dict get [lindex $clusters end] net] eq [dict get $pad net]} {
            set cluster [lindex $clusters end]
            dict lappend cluster xs [dict get $pad x]
            dict set cluster right [dict get $pad right]
            lset clusters end $cluster
        } else {
            lappend clusters [dict create net [dict get $pad net] xs [list [dict get $pad x]] \
                left [dict get $pad left] right [dict get $pad right]]
        }
    }

    # one via stack per cluster of each joined net
    set count [dict create]
    foreach cluster $clusters { dict incr count [dict get $cluster net] }
    set stacks [dict create]
    foreach net [dict keys $count] {
        if {[dict get $count $net] < 2} continue
        foreach cluster $clusters {
            if {[dict get $cluster net] ne $net} continue
            set chosen [lindex [dict get $cluster xs] 0]
            foreach x [dict get $cluster xs] {
                if {![overlaps $avoid [expr {$x - $via_half}] [expr {$x + $via_half}] $m1_space]} {
                    set chosen $x
                    break
                }
            }
            dict lappend stacks $net $chosen
        }
    }

    # levels of the joins, and the spacing of their via stacks
    set levels [join_search $stacks]
    set joins {}
    set channel {}
    dict for {net xs} $stacks {
        lappend joins [dict create net $net xs $xs level [dict get $levels $net]]
        foreach x $xs {
            set interval [list [expr {$x - $via_half}] [expr {$x + $via_half}]]
            if {[overlaps $channel {*}$interval $m2_space]} {
                error "gate joins: two via stacks on the gate row are too close"
            }
            lappend channel $interval
        }
    }
    return [dict create pads $pads clusters $clusters joins $joins channel $channel]
}

# li1 extents at the gate row of each cluster of pads, for the input pins
proc zonal::layout::pad_extents {plan} {
    set out {}
    foreach cluster [dict get $plan clusters] {
        lappend out [dict create net [dict get $cluster net] \
            left [dict get $cluster left] right [dict get $cluster right]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Join levels
# ------------------------------------------------------------------------------

# Levels that a stub from the gate row to LEVEL passes through
proc zonal::layout::levels_between {level} {
    variable join_levels
    set offset [dict get $join_levels $level]
    set out {}
    dict for {other position} $join_levels {
        if {$position * $offset > 0 && abs($position) < abs($offset)} {
            lappend out $other
        }
    }
    return $out
}

# met2 of a join with via stacks at XS on LEVEL, as x intervals: its bar, and
# its stubs with the levels that they pass through.  On the row the bar is as
# tall as the via landings and spans them.
proc zonal::layout::join_shape {xs level} {
    variable via_half
    variable m2_half
    if {$level eq "row"} {
        return [dict create bar [list [expr {[lindex $xs 0] - $via_half}] \
            [expr {[lindex $xs end] + $via_half}]] stubs {} through {}]
    }
    set stubs [lmap x $xs { list [expr {$x - $m2_half}] [expr {$x + $m2_half}] }]
    return [dict create bar [list [expr {[lindex $xs 0] - $m2_half}] \
        [expr {[lindex $xs end] + $m2_half}]] stubs $stubs through [levels_between $level]]
}

# Whether a join of SHAPE on LEVEL keeps met2 spacing from the joins already
# PLACED (net to {level shape}): from their bars on LEVEL, from their stubs
# that pass through LEVEL, and with its own stubs from their bars on the
# levels that it passes.  A bar on the row must also clear every other joined
# net's via landings.
proc zonal::layout::join_fits {level shape placed landings} {
    variable m2_space
    set bar [dict get $shape bar]
    if {$level eq "row" && [overlaps $landings {*}$bar $m2_space]} {
        return 0
    }
    dict for {net entry} $placed {
        lassign $entry their_level their_shape
        if {$their_level eq $level && [overlaps [list [dict get $their_shape bar]] {*}$bar $m2_space]} {
            return 0
        }
        if {$level in [dict get $their_shape through]} {
            if {[overlaps [dict get $their_shape stubs] {*}$bar $m2_space]} { return 0 }
        }
        if {$their_level in [dict get $shape through]} {
            foreach stub [dict get $shape stubs] {
                if {[overlaps [list [dict get $their_shape bar]] {*}$stub $m2_space]} { return 0 }
            }
        }
    }
    return 1
}

# Level of every joined net in STACKS (net to via stack xs), by a depth-first
# search over the nets in their order along the row and the levels in their
# listed order, so one input always gives one layout.  When no assignment
# exists the deepest net that the search could not place is named.
proc zonal::layout::join_search {stacks} {
    variable join_levels
    variable via_half

    set nets [dict keys $stacks]
    set names [dict keys $join_levels]
    set landings [dict create]
    foreach net $nets {
        set list {}
        dict for {other xs} $stacks {
            if {$other eq $net} continue
            foreach x $xs { lappend list [list [expr {$x - $via_half}] [expr {$x + $via_half}]] }
        }
        dict set landings $net $list
    }

    set placed [dict create]
    set deepest 0
    set choice [lrepeat [llength $nets] -1]
    set index 0
    while {$index < [llength $nets]} {
        set net [lindex $nets $index]
        set xs [dict get $stacks $net]
        set found ""
        for {set k [expr {[lindex $choice $index] + 1}]} {$k < [llength $names]} {incr k} {
            set level [lindex $names $k]
            set shape [join_shape $xs $level]
            if {[join_fits $level $shape $placed [dict get $landings $net]]} {
                set found $k
                break
            }
        }
        if {$found ne ""} {
            lset choice $index $found
            dict set placed $net [list $level $shape]
            incr index
            continue
        }

        # back to the previous net's next level
        set deepest [expr {max($deepest, $index)}]
        lset choice $index -1
        incr index -1
        if {$index < 0} {
            error "gate [lindex $nets $deepest]: no met2 level is free for its join"
        }
        dict unset placed [lindex $nets $index]
    }
    return [dict map {net entry} $placed { lindex $entry 0 }]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc zonal::layout::draw_gates {columns plan t} {
    variable cut
    variable pad_li_x
    variable pad_half
    variable pad_half_x
    variable via_half
    variable via_cut
    variable m2_half
    variable rail_keep
    variable join_levels

    set row [dict get $t gate_row]

    # each band's poly runs straight to the gate row at its finger's length
    foreach column $columns {
        set x [dict get $column x]
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set half [expr {[dict get $finger length] / 2}]
            if {$band eq "n"} {
                paint_box poly [expr {$x - $half}] [expr {[dict get $finger y] + [dict get $finger poly_top]}] \
                    [expr {$x + $half}] $row
            } else {
                paint_box poly [expr {$x - $half}] $row \
                    [expr {$x + $half}] [expr {[dict get $finger y] + [dict get $finger poly_bottom]}]
            }
        }
    }

    # bars and pads
    foreach pad [dict get $plan pads] {
        set x [dict get $pad x]
        paint_box poly [dict get $pad bar_left] [expr {$row - $pad_half}] \
            [dict get $pad bar_right] [expr {$row + $pad_half}]
        paint_box poly [expr {$x - $pad_half_x}] [expr {$row - $pad_half}] \
            [expr {$x + $pad_half_x}] [expr {$row + $pad_half}]
        paint_box polycont [expr {$x - $cut / 2}] [expr {$row - $cut / 2}] \
            [expr {$x + $cut / 2}] [expr {$row + $cut / 2}]
        paint_box locali [expr {$x - $pad_li_x}] [expr {$row - $cut / 2}] \
            [expr {$x + $pad_li_x}] [expr {$row + $cut / 2}]
    }

    # li1 joins within a cluster
    foreach cluster [dict get $plan clusters] {
        set xs [dict get $cluster xs]
        if {[llength $xs] < 2} continue
        paint_box locali [expr {[lindex $xs 0] - $cut / 2}] [expr {$row - $cut / 2}] \
            [expr {[lindex $xs end] + $cut / 2}] [expr {$row + $cut / 2}]
    }

    # via stacks from each cluster to its met2 join
    foreach join [dict get $plan joins] {
        set xs [dict get $join xs]
        foreach x $xs {
            mcon_at $x $row
            paint_box metal1 [expr {$x - $via_half}] [expr {$row - $via_cut}] \
                [expr {$x + $via_half}] [expr {$row + $via_cut}]
            paint_box via1 [expr {$x - $via_cut}] [expr {$row - $via_cut}] \
                [expr {$x + $via_cut}] [expr {$row + $via_cut}]
            paint_box metal2 [expr {$x - $via_half}] [expr {$row - $via_cut}] \
                [expr {$x + $via_half}] [expr {$row + $via_cut}]
        }
        set level [dict get $join level]
        if {$level eq "row"} {
            paint_box metal2 [expr {[lindex $xs 0] - $via_half}] [expr {$row - $via_cut}] \
                [expr {[lindex $xs end] + $via_half}] [expr {$row + $via_cut}]
            continue
        }

        # The power grid lands met2 on every rail, so a bar that a changed
        # template would bring within the keep-out is refused here.
        set y [expr {$row + [dict get $join_levels $level]}]
        if {$y - $m2_half < $rail_keep || $y + $m2_half > [dict get $t height] - $rail_keep} {
            error "gate [dict get $join net]: its met2 join on level $level\
                   comes within 0.5 um of a rail"
        }

        # stubs and bar
        foreach x $xs {
            paint_box metal2 [expr {$x - $m2_half}] [expr {min($y - $m2_half, $row)}] \
                [expr {$x + $m2_half}] [expr {max($y + $m2_half, $row)}]
        }
        paint_box metal2 [expr {[lindex $xs 0] - $m2_half}] [expr {$y - $m2_half}] \
            [expr {[lindex $xs end] + $m2_half}] [expr {$y + $m2_half}]
    }
}

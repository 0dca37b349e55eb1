# ==============================================================================
# gates.tcl  Poly columns, gate pads and gate joins
# ==============================================================================

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# One pad per run.  Pads of one net with no other pad between them are joined
# in li1 along the gate row; a net left in several such clusters is joined in
# met2 over the row, through one via stack per cluster.
# AVOID lists the met1 intervals that a via stack must keep clear of (the
# crossing verticals that stand at their contacts), so each cluster's stack
# sits on the first of its pads that clears them.
proc zonal::layout::gate_plan {columns runs {avoid {}}} {
    variable cut
    variable pad_li_x
    variable m1_space
    variable via_half
    variable m2_space

    set pads {}
    foreach run $runs {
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

    # Joined nets take a met2 bar on the gate row where it passes over no
    # other joined net's via stack, else one over the n band or the p band,
    # reached by met2 stubs from the row.  Stubs of the two bands run in
    # opposite directions, so two joins that interleave can still be drawn.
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
    set bars [dict create row {} low {} high {}]
    set joins {}
    set channel {}
    dict for {net xs} $stacks {
        set left  [expr {[lindex $xs 0] - $via_half}]
        set right [expr {[lindex $xs end] + $via_half}]
        set others {}
        dict for {other list} $stacks {
            if {$other eq $net} continue
            foreach x $list {
                lappend others [list [expr {$x - $via_half}] [expr {$x + $via_half}]]
            }
        }
        set level ""
        foreach candidate {row low high} {
            set taken [dict get $bars $candidate]
            if {$candidate eq "row"} { set taken [concat $taken $others] }
            if {![overlaps $taken $left $right $m2_space]} {
                set level $candidate
                break
            }
        }
        if {$level eq ""} {
            error "gate $net: no met2 level is free for its join"
        }
        dict lappend bars $level [list $left $right]
        foreach x $xs {
            lappend channel [list [expr {$x - $via_half}] [expr {$x + $via_half}]]
        }
        lappend joins [dict create net $net xs $xs level $level]
    }

    # via stacks of different nets keep met1 and met2 spacing
    set all {}
    foreach interval $channel {
        if {[overlaps $all {*}$interval $m2_space]} {
            error "gate joins: two via stacks on the gate row are too close"
        }
        lappend all $interval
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
# Drawing
# ------------------------------------------------------------------------------

proc zonal::layout::draw_gates {columns plan t} {
    variable cut
    variable pad_li_x
    variable pad_half
    variable pad_half_x
    variable via_half
    variable via_cut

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
        }
        switch -- [dict get $join level] {
            row  { set y $row }
            low  { set y [dict get $t n_track] }
            high { set y [dict get $t p_outer_track] }
        }
        foreach x $xs {
            paint_box metal2 [expr {$x - $via_half}] [expr {min($y, $row) - $via_cut}] \
                [expr {$x + $via_half}] [expr {max($y, $row) + $via_cut}]
        }
        paint_box metal2 [expr {[lindex $xs 0] - $via_half}] [expr {$y - $via_cut}] \
            [expr {[lindex $xs end] + $via_half}] [expr {$y + $via_cut}]
    }
}

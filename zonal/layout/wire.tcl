# ==============================================================================
# wire.tcl  Rails, contact strips, met1 tracks and channel crossings
# ==============================================================================

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc zonal::layout::paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc zonal::layout::mcon_at {x y} {
    variable cut
    paint_box mcon [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
        [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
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

# ------------------------------------------------------------------------------
# Strips and tracks
# ------------------------------------------------------------------------------

# Contact strips of the placed fingers, one per contacted node
proc zonal::layout::strips {columns outlines} {
    set out {}
    foreach band {n p} {
        set list {}
        foreach column $columns {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            set x0 [dict get $finger x]
            set y [dict get $finger y]
            foreach strip [dict get $shape strips] {
                lassign $strip offset y1 y2
                set net [expr {$offset < 0 ? [dict get $finger left] : [dict get $finger right]}]
                lappend list [dict create band $band x [expr {$x0 + $offset}] net $net \
                    bottom [expr {$y + $y1}] top [expr {$y + $y2}]]
            }
        }
        lappend out {*}[lsort -integer -command {apply {{a b} {
            expr {[dict get $a x] - [dict get $b x]}}}} $list]
    }
    return $out
}

proc zonal::layout::overlaps {intervals left right space} {
    foreach interval $intervals {
        lassign $interval a b
        if {$left < $b + $space && $right + $space > $a} { return 1 }
    }
    return 0
}

# The n band has room for one met1 level under the gate row: the n track.
# A net in both bands joins its n contacts there when the track is free and
# crosses the channel in one met1 vertical to the p inner track, where its p
# contacts join it.  Where the n track is taken, it rises from each n
# contact instead, through an mcon at the top of the contact clear of the
# track.  Returns the wires on tracks and the crossing nets, each with its
# mode (track or strips) and its n contacts.
proc zonal::layout::route {strips outputs} {
    variable m1_space
    variable m1_end

    # contacts by net and band
    set nets [dict create]
    foreach strip $strips {
        set net [dict get $strip net]
        dict lappend nets $net [dict get $strip band] [dict get $strip x]
    }

    # nets of one band first, so that a crossing net takes the n track only
    # where it is left free
    set order {}
    foreach pass {1 2} {
        foreach net [lsort [dict keys $nets]] {
            set bands [lsort -unique [lmap {band x} [dict get $nets $net] {set band}]]
            if {($pass == 1) == ([llength $bands] == 1)} { lappend order $net }
        }
    }

    set tracks [dict create n {} p_outer {} p_inner {}]
    set wires {}
    set crosses [dict create]
    foreach net $order {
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
        set bars {}
        if {$in_n && $in_p} {
            set nxs [lsort -integer [dict get $xs n]]
            set left  [expr {[lindex $nxs 0] - $m1_end}]
            set right [expr {[lindex $nxs end] + $m1_end}]
            if {![overlaps [dict get $tracks n] $left $right $m1_space]} {
                dict set crosses $net [dict create mode track xs $nxs]
                lappend bars [list n [list n] $nxs]
                lappend bars [list p [list p_inner] [lsort -integer [dict get $xs p]]]
            } else {
                dict set crosses $net [dict create mode strips xs $nxs]
                lappend bars [list p [list p_inner] [lsort -integer [concat [dict get $xs p] $nxs]]]
            }
        } elseif {$in_n} {
            lappend bars [list n [list n] [lsort -integer [dict get $xs n]]]
        } else {
            lappend bars [list p [list p_outer p_inner] [lsort -integer [dict get $xs p]]]
        }
        foreach bar $bars {
            lassign $bar band choices list
            set left  [expr {[lindex $list 0] - $m1_end}]
            set right [expr {[lindex $list end] + $m1_end}]
            set placed 0
            foreach track $choices {
                if {![overlaps [dict get $tracks $track] $left $right $m1_space]} {
                    dict lappend tracks $track [list $left $right]
                    lappend wires [dict create net $net track $track xs $list]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                error "net $net: no free met1 track in the $band band"
            }
        }
    }
    return [dict create wires $wires crosses $crosses]
}

# met1 intervals of the landings on the n contacts of crossing nets
proc zonal::layout::fixed_crossings {plan} {
    variable m1_end
    set out {}
    dict for {net cross} [dict get $plan crosses] {
        if {[dict get $cross mode] ne "strips"} continue
        foreach x [dict get $cross xs] {
            lappend out [list [expr {$x - $m1_end}] [expr {$x + $m1_end}]]
        }
    }
    return $out
}

# Candidate places of a vertical, nearest to X first
proc zonal::layout::nearest {x width} {
    variable m1_half
    variable edge_m1
    set list {}
    for {set place [expr {$edge_m1 + $m1_half}]} {$place <= $width - $edge_m1 - $m1_half} {incr place 2} {
        lappend list [list [expr {abs($place - $x)}] $place]
    }
    return [lmap pair [lsort -integer -index 0 [lsort -integer -index 1 $list]] {lindex $pair 1}]
}

# Bars of other nets on the two tracks that a vertical may extend
proc zonal::layout::other_bars {bars net} {
    variable m1_end
    set out [dict create n {} p_inner {}]
    dict for {key span} $bars {
        lassign [split $key ,] owner track
        if {$owner eq $net || ![dict exists $out $track]} continue
        lassign $span a b
        dict lappend out $track [list [expr {$a - $m1_end}] [expr {$b + $m1_end}]]
    }
    return $out
}

# Places the verticals of the crossing nets.  A net on the n track crosses
# in one vertical, at a contact of its own where it can, else at the free
# place nearest to its n contacts.  A net that rises from each n contact
# lands on it below the gate row's via stacks and may step sideways at that
# height to a vertical that clears them.  Every vertical keeps clear of the
# via stacks and of the others, and the bars that a vertical extends keep
# clear of other nets on their tracks.  Returns for each net a list of
# {contact vertical} pairs.
proc zonal::layout::crossings {plan width channel} {
    variable m1_space
    variable m1_half
    variable m1_end

    set bars [dict create]
    set landings {}
    foreach wire [dict get $plan wires] {
        set xs [dict get $wire xs]
        dict set bars [dict get $wire net],[dict get $wire track] [list [lindex $xs 0] [lindex $xs end]]
        if {[dict get $wire track] eq "n"} {
            foreach x $xs { lappend landings [list [expr {$x - $m1_end}] [expr {$x + $m1_end}]] }
        }
    }
    # Verticals keep clear of the via stacks and of each other; a landing and
    # its step lie below the via stacks, so only the other crossings' landings,
    # steps and verticals bound them.
    set verticals $channel
    set risers {}
    set steps {}
    set out [dict create]

    foreach mode {strips track} {
        dict for {net cross} [dict get $plan crosses] {
            if {[dict get $cross mode] ne $mode} continue
            set others [other_bars $bars $net]
            lassign [dict get $bars $net,p_inner] p_left p_right
            if {$mode eq "track"} {
                lassign [dict get $bars $net,n] n_left n_right
                set candidates [concat [lsort -integer -unique [list $n_left $n_right $p_left $p_right]] \
                    [nearest $n_left $width]]
                set chosen ""
                foreach x $candidates {
                    if {[overlaps [concat $verticals $steps] [expr {$x - $m1_half}] [expr {$x + $m1_half}] $m1_space]} continue
                    set fits 1
                    foreach track {n p_inner} left [list $n_left $p_left] right [list $n_right $p_right] {
                        set a [expr {min($left, $x) - $m1_end}]
                        set b [expr {max($right, $x) + $m1_end}]
                        if {[overlaps [dict get $others $track] $a $b $m1_space]} { set fits 0 }
                    }
                    if {$fits} { set chosen $x; break }
                }
                if {$chosen eq ""} {
                    error "net $net: no room for its channel crossing" "" [list ZONAL ROOM $n_left]
                }
                lappend verticals [list [expr {$chosen - $m1_half}] [expr {$chosen + $m1_half}]]
                dict set bars $net,n [list [expr {min($n_left, $chosen)}] [expr {max($n_right, $chosen)}]]
                dict set bars $net,p_inner [list [expr {min($p_left, $chosen)}] [expr {max($p_right, $chosen)}]]
                dict set out $net [list [list $chosen $chosen]]
                continue
            }

            set pairs {}
            foreach x [dict get $cross xs] {
                set chosen ""
                foreach place [nearest $x $width] {
                    if {abs($place - $x) > 200} break
                    if {[overlaps $verticals [expr {$place - $m1_half}] [expr {$place + $m1_half}] $m1_space]} continue
                    set a [expr {min($x, $place) - $m1_end}]
                    set b [expr {max($x, $place) + $m1_end}]
                    if {[overlaps [concat $landings $steps $risers] $a $b $m1_space]} continue
                    set a [expr {min($p_left, $place) - $m1_end}]
                    set b [expr {max($p_right, $place) + $m1_end}]
                    if {[overlaps [dict get $others p_inner] $a $b $m1_space]} continue
                    set chosen $place
                    break
                }
                if {$chosen eq ""} {
                    error "net $net: no room for its channel crossing from\
                           [format %.3f [expr {$x * 0.005}]] um" "" [list ZONAL ROOM $x]
                }
                lappend verticals [list [expr {$chosen - $m1_half}] [expr {$chosen + $m1_half}]]
                lappend risers [list [expr {$chosen - $m1_half}] [expr {$chosen + $m1_half}]]
                lappend steps [list [expr {min($x, $chosen) - $m1_end}] [expr {max($x, $chosen) + $m1_end}]]
                set p_left [expr {min($p_left, $chosen)}]
                set p_right [expr {max($p_right, $chosen)}]
                lappend pairs [list $x $chosen]
            }
            dict set bars $net,p_inner [list $p_left $p_right]
            dict set out $net $pairs
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Extends a contact's li1 strip so that it covers y1 to y2
proc zonal::layout::strip_li {strip y1 y2} {
    variable cut
    set x [dict get $strip x]
    set bottom [expr {min($y1, [dict get $strip bottom])}]
    set top    [expr {max($y2, [dict get $strip top])}]
    paint_box locali [expr {$x - $cut / 2}] $bottom [expr {$x + $cut / 2}] $top
}

proc zonal::layout::draw_wires {plan strips t verticals} {
    variable cut
    variable m1_half
    variable m1_end
    variable m1_thin
    variable m1_space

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

    # Track bars.  The n track is 0.14 um tall between its mcons, level
    # with their bottom, so that a crossing's landing fits above it.
    set crosses [dict get $plan crosses]
    set spans [dict create]
    foreach wire [dict get $plan wires] {
        set track [dict get $wire track]
        set xs [dict get $wire xs]
        set net [dict get $wire net]
        if {[dict exists $verticals $net] && ($track eq "p_inner"
                || [dict get $crosses $net mode] eq "track")} {
            foreach pair [dict get $verticals $net] { lappend xs [lindex $pair 1] }
            set xs [lsort -integer $xs]
        }
        dict set spans $net,$track [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach wire [dict get $plan wires] {
        set track [dict get $wire track]
        set y [dict get $t ${track}_track]
        set band [string index $track 0]
        set net [dict get $wire net]
        foreach x [dict get $wire xs] {
            if {![dict exists $by_x $band,$x] || [dict get $by_x $band,$x net] ne $net} continue
            strip_li [dict get $by_x $band,$x] [expr {$y - $cut / 2}] [expr {$y + $cut / 2}]
            mcon_at $x $y
            paint_box metal1 [expr {$x - $m1_end}] [expr {$y - $m1_half}] \
                [expr {$x + $m1_end}] [expr {$y + $m1_half}]
        }
        lassign [dict get $spans $net,$track] left right
        set top [expr {$track eq "n" ? $y - $m1_half + $m1_thin : $y + $m1_half}]
        paint_box metal1 [expr {$left - $m1_end}] [expr {$y - $m1_half}] \
            [expr {$right + $m1_end}] $top
    }

    # verticals of nets in both bands
    set n_y [dict get $t n_track]
    set p_y [dict get $t p_inner_track]
    set landing [expr {$n_y - $m1_half + $m1_thin + $m1_space + $m1_half}]
    dict for {net pairs} $verticals {
        foreach pair $pairs {
            lassign $pair x place
            if {[dict get $crosses $net mode] eq "track"} {
                paint_box metal1 [expr {$x - $m1_half}] [expr {$n_y - $m1_half}] \
                    [expr {$x + $m1_half}] [expr {$p_y + $m1_half}]

                # A vertical closer than the met1 spacing to one of its own
                # n mcons would leave a notch above the thin track, so the
                # track is drawn full height between the two.
                foreach contact [dict get $crosses $net xs] {
                    set gap [expr {abs($contact - $x) - $m1_half - $m1_end}]
                    if {$gap > 0 && $gap < $m1_space} {
                        paint_box metal1 [expr {min($x, $contact)}] [expr {$n_y - $m1_half}] \
                            [expr {max($x, $contact)}] [expr {$n_y + $m1_half}]
                    }
                }
                continue
            }
            strip_li [dict get $by_x n,$x] [expr {$landing - $cut / 2}] [expr {$landing + $cut / 2}]
            mcon_at $x $landing
            paint_box metal1 [expr {min($x, $place) - $m1_end}] [expr {$landing - $m1_half}] \
                [expr {max($x, $place) + $m1_end}] [expr {$landing + $m1_half}]
            paint_box metal1 [expr {$place - $m1_half}] [expr {$landing - $m1_half}] \
                [expr {$place + $m1_half}] [expr {$p_y + $m1_half}]
        }
    }
}

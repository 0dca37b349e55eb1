# ==============================================================================
# place.tcl  Finger kinds, column positions and diffusion bridges
# ==============================================================================

# ------------------------------------------------------------------------------
# Kinds
# ------------------------------------------------------------------------------

# A node inside a string is bare on both sides.  A node shared by two
# neighbours is contacted once, by the wider finger (the left one on a tie),
# so that no two subcells hold overlapping contacts and the wider finger's
# diffusion still ends 0.25 um past its gate.
proc zonal::layout::kinds {columns} {
    # neighbours in each band
    set before [dict create]
    set previous [dict create n "" p ""]
    set index 0
    foreach column $columns {
        foreach band {n p} {
            if {[dict exists $column $band]} {
                dict set before $index,$band [dict get $previous $band]
                dict set previous $band $index
            }
        }
        incr index
    }

    # owners of shared contacted nodes
    set owner [dict create]
    dict for {key left} $before {
        if {$left eq ""} continue
        lassign [split $key ,] right band
        set a [dict get [lindex $columns $left] $band]
        set b [dict get [lindex $columns $right] $band]
        if {[dict get $b inner_left] || [dict get $a right] ne [dict get $b left]} continue
        dict set owner $key [expr {[dict get $a width] >= [dict get $b width] ? "left" : "right"}]
        dict set owner $left,$band,next [dict get $owner $key]
    }

    set out {}
    set index 0
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shared [dict exists $owner $index,$band]
            set left c
            if {[dict get $finger inner_left] || ($shared && [dict get $owner $index,$band] eq "left")} {
                set left b
            }
            set right c
            if {[dict get $finger inner_right]
                    || ([dict exists $owner $index,$band,next] && [dict get $owner $index,$band,next] eq "right")} {
                set right b
            }
            dict set finger kind $left$right
            dict set finger shares $shared
            dict set column $band $finger
        }
        lappend out $column
        incr index
    }
    return $out
}

# ------------------------------------------------------------------------------
# Finger geometry about its gate centre
# ------------------------------------------------------------------------------

# Offsets of a placed finger from its gate centre: diffusion left and right,
# strips, and the subcell origin.  A cb finger is its bc subcell flipped.
proc zonal::layout::outline {finger shapes} {
    lassign [lindex [dict get $shapes gates] 0] g1 gy1 g2 gy2
    set centre [expr {($g1 + $g2) / 2}]
    lassign [dict get $shapes diff] d1 dy1 d2 dy2
    set strips {}
    if {[dict get $finger kind] eq "cb"} {
        set left  [expr {$d2 - $centre}]
        set right [expr {$centre - $d1}]
        foreach strip [dict get $shapes strips] {
            lassign $strip x y1 y2
            lappend strips [list [expr {$centre - $x}] $y1 $y2]
        }
        set origin [expr {$centre}]
        set flip 1
    } else {
        set left  [expr {$centre - $d1}]
        set right [expr {$d2 - $centre}]
        foreach strip [dict get $shapes strips] {
            lassign $strip x y1 y2
            lappend strips [list [expr {$x - $centre}] $y1 $y2]
        }
        set origin [expr {-$centre}]
        set flip 0
    }
    return [dict create left $left right $right strips $strips origin $origin \
        flip $flip gate_bottom $gy1 gate_top $gy2 \
        poly_bottom [lindex [dict get $shapes poly] 1] poly_top [lindex [dict get $shapes poly] 3] \
        diff_bottom $dy1 diff_top $dy2]
}

# ------------------------------------------------------------------------------
# Runs and pads
# ------------------------------------------------------------------------------

# Neighbouring columns of one gate net form a run, joined in poly at the gate
# row, and every run carries one pad: on its column when it has one, else
# between its first two columns.
proc zonal::layout::runs {columns} {
    set out {}
    set index 0
    foreach column $columns {
        set gate [dict get $column gate]
        if {[llength $out] && [dict get [lindex $out end] net] eq $gate} {
            set run [lindex $out end]
            dict lappend run columns $index
            lset out end $run
        } else {
            lappend out [dict create net $gate columns [list $index]]
        }
        incr index
    }
    return $out
}

# Half width of a column's poly at the gate row.  Each band's poly runs to
# the gate row at its own finger length, so the longer one sets the row.
proc zonal::layout::channel_half {column} {
    set most 0
    foreach band {n p} {
        if {[dict exists $column $band]} {
            set most [expr {max($most, [dict get $column $band length])}]
        }
    }
    return [expr {$most / 2}]
}

# ------------------------------------------------------------------------------
# Positions
# ------------------------------------------------------------------------------

# Each column goes as far left as its own band neighbours, the poly spacing in
# the channel and the pads at the gate row allow, and further right by its
# entry in GAPS, where a widened cell makes room.  Returns the columns with
# x set, and the diffusion bridges that join neighbours pushed apart.
proc zonal::layout::place {columns outlines {gaps {}}} {
    variable diff_space
    variable poly_space
    variable pad_half_x
    variable edge_diff
    variable edge_poly
    variable contact_gap
    variable poly_diff
    variable npc_closed
    variable npc_space
    variable pad_space

    set runs [runs $columns]
    set padded [dict create]
    set runOf [dict create]
    set r 0
    foreach run $runs {
        foreach index [dict get $run columns] { dict set runOf $index $r }
        if {[llength [dict get $run columns]] == 1} {
            dict set padded [lindex [dict get $run columns] 0] 1
        }
        incr r
    }

    set last [dict create n "" p ""]
    set placed {}
    set index 0
    set lastPad ""
    set firstX ""
    foreach column $columns {
        set half [channel_half $column]
        set rowHalf [expr {[dict exists $padded $index] ? max($half, $pad_half_x) : $half}]
        set least [expr {$edge_poly + $rowHalf}]

        # band neighbours
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set shape [dict get $outlines [dict get $finger name]]
            set before [dict get $last $band]
            if {$before eq ""} {
                set least [expr {max($least, $edge_diff + [dict get $shape left])}]
                continue
            }
            set x0 [dict get $before x]
            set L0 [dict get $before length]
            set L1 [dict get $finger length]
            if {[dict get $finger inner_left]} {
                set pitch [expr {$L0 / 2 + $poly_space + $L1 / 2}]
            } elseif {[dict get $finger shares]} {
                set pitch [expr {$L0 / 2 + 2 * $contact_gap + $L1 / 2}]

                # The wider finger's contacted end stands beside the
                # narrower one's poly, which keeps poly.4 from it.
                if {[dict get $before width] != [dict get $finger width]} {
                    if {[dict get $before width] > [dict get $finger width]} {
                        set reach [dict get [dict get $outlines [dict get $before name]] right]
                        set pitch [expr {max($pitch, $reach + $poly_diff + $L1 / 2)}]
                    } else {
                        set reach [dict get $shape left]
                        set pitch [expr {max($pitch, $L0 / 2 + $poly_diff + $reach)}]
                    }
                }
            } else {
                set before_shape [dict get $outlines [dict get $before name]]
                set pitch [expr {[dict get $before_shape right] + $diff_space + [dict get $shape left]}]
            }
            set least [expr {max($least, $x0 + $pitch)}]
        }

        # gate row against the column before, unless both are one run, whose
        # poly merges in the bar
        if {[llength $placed]} {
            set previous [lindex $placed end]
            set x0 [dict get $previous x]
            set half0 [channel_half $previous]
            set least [expr {max($least, $x0 + 1)}]
            if {[dict get $runOf $index] != [dict get $runOf [expr {$index - 1}]]} {
                set rowHalf0 $half0
                if {[dict exists $padded [expr {$index - 1}]]} {
                    set rowHalf0 [expr {max($half0, $pad_half_x)}]
                }
                set least [expr {max($least, $x0 + $rowHalf0 + $poly_space + $rowHalf)}]
            }
        }

        if {[dict exists $gaps $index]} {
            incr least [dict get $gaps $index]
        }

        # Magic closes NPC gaps below 0.26 um between gate contacts and the
        # rule is 0.27 um, so pads 0.63 to 0.64 um apart are pushed to 0.64.
        set x $least
        set run [lindex $runs [dict get $runOf $index]]
        set members [dict get $run columns]
        set position [lsearch $members $index]
        if {$lastPad ne "" && ([llength $members] == 1 || $position == 1)} {
            set pad [expr {[llength $members] == 1 ? $x : ($firstX + $x) / 2}]
            set gap [expr {$pad - $lastPad}]
            set step [expr {[llength $members] == 1 ? 1 : 2}]
            if {$gap < $pad_space} {
                incr x [expr {$step * ($pad_space - $gap)}]
                set gap $pad_space
            }
            if {$gap >= $npc_closed && $gap < $npc_space} {
                incr x [expr {$step * ($npc_space - $gap)}]
            }
        }
        if {[llength $members] == 1 || $position == 1} {
            set lastPad [expr {[llength $members] == 1 ? $x : ($firstX + $x) / 2}]
        }
        if {$position == 0} { set firstX $x }
        dict set column x $x
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            dict set finger x $x
            dict set column $band $finger
            dict set last $band $finger
        }
        lappend placed $column
        incr index
    }

    return [list $placed [bridges $placed $outlines] $runs]
}

# Neighbours that share a node but were pushed apart get diffusion between
# them, as high as the narrower finger.
proc zonal::layout::bridges {columns outlines} {
    set out {}
    set last [dict create n "" p ""]
    foreach column $columns {
        foreach band {n p} {
            if {![dict exists $column $band]} continue
            set finger [dict get $column $band]
            set before [dict get $last $band]
            dict set last $band $finger
            if {$before eq "" || [dict get $before right] ne [dict get $finger left]} continue
            set a [dict get $outlines [dict get $before name]]
            set b [dict get $outlines [dict get $finger name]]
            set right [expr {[dict get $before x] + [dict get $a right]}]
            set left  [expr {[dict get $finger x] - [dict get $b left]}]
            if {$left <= $right} continue
            set width [expr {min([dict get $before width], [dict get $finger width])}]
            lappend out [dict create band $band type [dict get $finger type] \
                left $right right $left width $width]
        }
    }
    return $out
}

proc zonal::layout::shift {columns offset} {
    set out {}
    foreach column $columns {
        dict incr column x $offset
        foreach band {n p} {
            if {[dict exists $column $band]} {
                set finger [dict get $column $band]
                dict incr finger x $offset
                dict set column $band $finger
            }
        }
        lappend out $column
    }
    return $out
}

# ==============================================================================
# pins.tcl  Input pads on tracks, the output pin and the ports
# ==============================================================================

# The widening of one of an input's gate pads over the nearest routing
# track: li1 from a to b and the track.
proc zonal::layout::pin_pad {pads net width t} {
    variable li_space
    variable edge_li
    variable cut
    set site [dict get $t site_width]
    set offset [dict get $t track_offset]
    set row [dict get $t gate_row]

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
        return [list $a $b $track]
    }
    set x 0
    foreach pad $pads {
        if {[dict get $pad net] eq $net} {
            set x [expr {([dict get $pad left] + [dict get $pad right]) / 2}]
            break
        }
    }
    error "input $net: no gate pad reaches a routing track" "" [list ZONAL ROOM $x]
}

proc zonal::layout::label_port {name layer rect index use class} {
    lassign $rect x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0 0 0 0 c $layer
    port $name make $index
    port $name use $use
    port $name class $class
}

# Reach of each of the output's contact strips: how far its li1 may be
# widened, which li1 spacing to the band's other strips and bridges allows.
# Returns one dict per strip, in strip order: x, low, high, bottom, top.
proc zonal::layout::output_reach {strips bridges net} {
    variable cut
    variable li_space

    # The outermost strips lie 0.145 um inside their diffusion, which lies
    # 0.14 um inside the cell, so a pin within 0.115 um past them keeps its
    # li1 0.085 um from the cell's sides.
    set xs {}
    foreach strip $strips { lappend xs [dict get $strip x] }
    foreach bridge $bridges { lappend xs [lindex $bridge 2] }
    set leftmost  [expr {[tcl::mathfunc::min {*}$xs] - 23}]
    set rightmost [expr {[tcl::mathfunc::max {*}$xs] + 23}]

    set out {}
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
        lappend out [dict create x $x low $low high $high \
            bottom [dict get $strip bottom] top [dict get $strip top]]
    }
    return $out
}

# The output pin once the cell is moved right by SHIFT: the first strip that
# reaches a routing track, with its nearest track.  Returns the track, li1
# left and right, bottom and top, all before the shift, or "" where no strip
# reaches one.
proc zonal::layout::output_at {reaches shift t} {
    variable cut
    set site [dict get $t site_width]
    set offset [dict get $t track_offset]
    foreach reach $reaches {
        dict with reach {}
        set found ""
        set first [expr {int(floor(($x - $site - $offset + $shift) / double($site)))}]
        for {set k $first} {$k <= $first + 2} {incr k} {
            set track [expr {$offset - $shift + $site * $k}]
            if {$track < $low || $track > $high} continue
            if {$found eq "" || abs($track - $x) < abs($found - $x)} {
                set found $track
            }
        }
        if {$found ne ""} {
            return [list $found [expr {min($x, $found) - $cut / 2}] \
                [expr {max($x, $found) + $cut / 2}] $bottom $top]
        }
    }
    return ""
}

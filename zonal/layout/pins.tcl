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

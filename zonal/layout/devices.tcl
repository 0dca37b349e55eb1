# ==============================================================================
# devices.tcl  Finger subcells from the kit's device generator
# ==============================================================================

proc zonal::layout::generator {type} {
    switch -- $type {
        nfet    { return sky130_fd_pr__nfet_01v8 }
        pfet    { return sky130_fd_pr__pfet_01v8_hvt }
        default { error "unknown device type $type" }
    }
}

# gencell calls this in place of drawing the drain contact.  The diffusion is
# already painted to gate_to_diffcont past the gate, which is all that an
# uncontacted node inside a string needs.  Magic stores the name in the
# device's properties, so every session that draws or reads a cell defines it.
proc ::zonal::layout::bare_drain {parameters} {
    return [sky130::getbox]
}

# Side kinds: c for a contact, b for bare diffusion.  A finger whose left
# side is bare and right side contacted is drawn with the hook; the mirror
# case uses the same subcell flipped.
proc zonal::layout::kind_parameters {kind} {
    switch -- $kind {
        cc { return {} }
        bc - cb { return {drain_proc ::zonal::layout::bare_drain} }
        bb { return {contact_size 0 diffcov 20} }
        default { error "unknown finger kind $kind" }
    }
}

proc zonal::layout::subcell_kind {kind} {
    return [expr {$kind eq "cb" ? "bc" : $kind}]
}

# Draws one finger subcell with gencell and writes it.  diff_extension is
# held at gate_to_diffcont, because the kit's 0.29 um would carry a bare
# side's diffusion under the next gate of a string at the 0.36 um pitch.
proc zonal::layout::subcell {parent type width_um length_um kind} {
    set before [cellname list children $parent]
    set name [generator $type]
    box 0 0 0 0
    magic::gencell sky130::$name zonal_probe \
        w $width_um l $length_um nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 min_allc 0 \
        gate_to_diffcont 0.14 diff_extension 0.14 diff_surround 0.04 diff_overlap_cont 0.02 \
        {*}[kind_parameters [subcell_kind $kind]]

    set child ""
    foreach cell [cellname list children $parent] {
        if {[lsearch -exact $before $cell] < 0} { set child $cell }
    }
    if {$child eq ""} {
        error "gencell drew no $name w=$width_um l=$length_um kind $kind"
    }
    select cell zonal_probe
    delete

    cellname timestamp $child 1
    writeall force $child
    return $child
}

# Shapes of a written finger subcell, in its own coordinates
proc zonal::layout::shapes {child type} {
    set layers [read_mag $child.mag]
    if {$type eq "nfet"} {
        set gate nmos; set diff ndiff; set contact ndiffc
    } else {
        set gate pmoshvt; set diff pdiff; set contact pdiffc
    }
    foreach layer [list $gate $diff poly] {
        if {![dict exists $layers $layer]} {
            error "$child.mag has no $layer"
        }
    }

    set gates [lsort -integer -index 0 [dict get $layers $gate]]
    set strips {}
    if {[dict exists $layers $contact]} {
        foreach rect [lsort -integer -index 0 [dict get $layers $contact]] {
            lassign $rect x1 y1 x2 y2
            set li [list $y1 $y2]
            if {[dict exists $layers locali]} {
                foreach cap [dict get $layers locali] {
                    lassign $cap a b c d
                    if {$a == $x1 && $c == $x2} {
                        set li [list [expr {min($b, [lindex $li 0])}] [expr {max($d, [lindex $li 1])}]]
                    }
                }
            }
            lappend strips [list [expr {($x1 + $x2) / 2}] {*}$li]
        }
    }
    set well {}
    if {[dict exists $layers nwell]} {
        set well [bbox [dict get $layers nwell]]
    }
    set diffs [dict get $layers $diff]
    if {[dict exists $layers $contact]} {
        lappend diffs {*}[dict get $layers $contact]
    }
    return [dict create gates $gates strips $strips \
        diff [bbox $diffs] poly [bbox [dict get $layers poly]] well $well]
}

# A finger is read back against its asked width, length and contacts,
# because gencell raises a width below its wmin and rounds an odd multiple
# of 0.005 um up without a message.
proc zonal::layout::read_back {finger shapes} {
    variable grid
    set name [dict get $finger name]
    set gates [dict get $shapes gates]
    if {[llength $gates] != 1} {
        error "finger $name: drawn with [llength $gates] gates, asked 1"
    }
    set contacts [regexp -all c [dict get $finger kind]]
    if {[llength [dict get $shapes strips]] != $contacts} {
        error "finger $name: drawn with [llength [dict get $shapes strips]] contacts,\
               asked $contacts"
    }
    lassign [lindex $gates 0] x1 y1 x2 y2
    if {$y2 - $y1 != [dict get $finger width] || $x2 - $x1 != [dict get $finger length]} {
        error [format "finger %s: drawn %.3f/%.3f um, asked %s/%s um" $name \
            [expr {($y2 - $y1) * $grid}] [expr {($x2 - $x1) * $grid}] \
            [dict get $finger width_um] [dict get $finger length_um]]
    }
}

# Counts the finger instances of each subcell in a written parent layout, so
# that a finger lost in placement is caught as well as a wrong size.
proc zonal::layout::instances {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) } $line -> child]} {
            dict incr counts $child
        }
    }
    return $counts
}

# Sizes of a band's fingers from the decision, in internal units
proc zonal::layout::sized {finger type sizes byName} {
    set group [dict get $byName [dict get $finger device] group]
    set size [dict get $sizes $group]
    set width  [u [dict get $size finger_width]]
    set length [u [dict get $size length]]

    # gencell centres a finger on its origin, so half of an odd number of
    # internal units is rounded and the finger comes out 0.005 um larger.
    foreach {what value key} [list "finger width" $width finger_width length $length length] {
        if {$value % 2} {
            error "group $group: $what [dict get $size $key] um\
                   is an odd multiple of 0.005 um, which gencell draws 0.005 um larger"
        }
    }
    dict set finger type $type
    dict set finger group $group
    dict set finger width $width
    dict set finger length $length
    dict set finger width_um [dict get $size finger_width]
    dict set finger length_um [dict get $size length]
    dict set finger name [dict get $finger device]_[dict get $finger copy]
    return $finger
}

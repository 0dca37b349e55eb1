# ==============================================================================
# readback.tcl  Magic side of the drawn-size read-back test
# ==============================================================================

# Prints one line per case: "case NAME pass DETAIL" or "case NAME fail MESSAGE".
if {[catch {
    set root $env(ZONAL_ROOT)
    lappend auto_path [file join $root zonal]
    package require zonal::config
    source [file join $root zonal layout.tcl]
    set template [zonal::config::template [file join $root config template.tcl]]

    foreach line [split [string trim $env(ZONAL_CASES)] \n] {
        set line [lassign $line mode name]
        set folder [file join $env(ZONAL_OUT) $name]
        file mkdir $folder
        cd $folder
        if {[catch {
            if {$mode eq "finger"} {

                # one finger subcell, read back against the asked size
                lassign $line type width length kind asked_width
                if {$asked_width eq ""} { set asked_width $width }
                load readback -force
                snap internal
                set finger [dict create name $name kind $kind \
                    width [zonal::layout::u $asked_width] length [zonal::layout::u $length] \
                    width_um $asked_width length_um $length]
                set child [zonal::layout::subcell readback $type $width $length $kind]
                zonal::layout::read_back $finger [zonal::layout::shapes $child $type]
                set detail $kind
            } else {

                # A cell of one device, or of a two-high string, drawn whole
                # with a one-finger partner of the other type on each gate,
                # so that its output reaches both bands.
                lassign $line type width fingers side
                set other [expr {$type eq "nfet" ? "pfet" : "nfet"}]
                set rail [expr {$type eq "nfet" ? "VGND" : "VPWR"}]
                set far  [expr {$type eq "nfet" ? "VPWR" : "VGND"}]
                if {$side eq "contacted"} {
                    set devices [list [dict create name M1 type $type drain Y gate A source $rail group g] \
                        [dict create name Q1 type $other drain Y gate A source $far group h]]
                    set inputs {A}
                } else {
                    set devices [list \
                        [dict create name M1 type $type drain Y gate A source n1 group g] \
                        [dict create name M2 type $type drain n1 gate B source $rail group g] \
                        [dict create name Q1 type $other drain Y gate A source $far group h] \
                        [dict create name Q2 type $other drain Y gate B source $far group h]]
                    set inputs {A B}
                }
                set topology [dict create name $name height 1 inputs $inputs outputs Y devices $devices]
                set decision [dict create cell $name groups [dict create \
                    g [dict create fingers $fingers finger_width $width length 0.15] \
                    h [dict create fingers 1 finger_width 0.42 length 0.15]]]
                zonal::layout::draw $topology $decision $template
                set count 0
                dict for {child uses} [zonal::layout::instances $name.mag] { incr count $uses }
                set detail "[expr {$count - [llength $inputs]}] fingers"
            }
        } message]} {
            puts "case $name fail [string map {\n { }} $message]"
        } else {
            puts "case $name pass $detail"
        }
    }
} message]} {
    puts stderr "readback: $message"
    exit 1
}
exit 0

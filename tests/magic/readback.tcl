# ==============================================================================
# readback.tcl  Magic side of the drawn-size read-back test
# ==============================================================================

# Prints one line per case: "case NAME pass" or "case NAME fail MESSAGE".
if {[catch {
    source [file join $env(ZONAL_ROOT) zonal layout.tcl]
    cd $env(ZONAL_OUT)
    load readback -force
    snap internal

    foreach line [split [string trim $env(ZONAL_CASES)] \n] {
        lassign $line name type width length fingers asked_width
        if {$asked_width eq ""} { set asked_width $width }
        set device [dict create name $name fingers $fingers \
            width [zonal::layout::u $asked_width] length [zonal::layout::u $length] \
            width_um $asked_width length_um $length]
        if {[catch {
            set child [zonal::layout::subcell readback $type $width $length $fingers]
            zonal::layout::read_back $device [zonal::layout::shapes $child $type]
        } message]} {
            puts "case $name fail $message"
        } else {
            puts "case $name pass"
        }
    }
} message]} {
    puts stderr "readback: $message"
    exit 1
}
exit 0

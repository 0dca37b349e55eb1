# ==============================================================================
# widen.tcl  Magic side of the generator's widening limit test
# ==============================================================================

# Draws one decision of tests/cases/draw with widen_limit set to each of
# ZONAL_LIMITS in turn and prints one line per limit: "limit N drawn W" or
# "limit N refused MESSAGE".
if {[catch {
    set root $env(ZONAL_ROOT)
    lappend auto_path [file join $root zonal]
    package require zonal::config
    package require zonal::topology
    package require zonal::decision
    source [file join $root zonal layout.tcl]
    set template [zonal::config::template [file join $root config template.tcl]]

    set cells [file join $root tests cases draw cells]
    set topology [zonal::topology::read [file join $cells $env(ZONAL_CELL).tcl] $template]
    set decision [zonal::decision::read $env(ZONAL_DECISION)]
    foreach limit $env(ZONAL_LIMITS) {
        set folder [file join $env(ZONAL_OUT) $limit]
        file mkdir $folder
        cd $folder
        set zonal::layout::widen_limit $limit
        if {[catch {zonal::layout::draw $topology $decision $template} result]} {
            puts "limit $limit refused [string map {\n { }} $result]"
        } else {
            puts [format "limit %d drawn %.2f" $limit [expr {[dict get $result width] * 0.005}]]
        }
    }
} message]} {
    puts stderr "widen: $message"
    exit 1
}
exit 0

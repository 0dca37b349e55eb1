# ==============================================================================
# draw.tcl  Magic batch entry: draw one cell from its decision
# ==============================================================================

# Magic ignores an uncaught error and exits 0, so every failure is caught
# here and turned into a non-zero exit.
if {[catch {
    set root $env(ZONAL_ROOT)
    lappend auto_path [file join $root zonal]
    package require zonal::config
    package require zonal::topology
    package require zonal::decision
    source [file join $root zonal layout.tcl]

    set cell     $env(ZONAL_CELL)
    set template [zonal::config::template [file join $root config template.tcl]]
    set cells [file join $root cells]
    if {[info exists env(ZONAL_CELLS)]} {
        set cells $env(ZONAL_CELLS)
    }
    set topology [zonal::topology::read [file join $cells $cell.tcl] $template]
    set decision [zonal::decision::read $env(ZONAL_DECISION)]
    zonal::decision::check $decision $topology $template

    cd $env(ZONAL_OUT)
    set result [zonal::layout::draw $topology $decision $template]
    set line [format "zonal: drew %s, %.2f um wide" $cell [expr {[dict get $result width] * 0.005}]]
    set extra [expr {([dict get $result width] - [dict get $result least]) * 0.005 \
        / [dict get $template site_width]}]
    if {$extra > 0} {
        append line [format ", %d sites past its columns" [expr {round($extra)}]]
    }
    puts $line
} message]} {
    puts stderr "zonal draw: $message"
    exit 1
}
exit 0

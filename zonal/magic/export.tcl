# ==============================================================================
# export.tcl  Magic batch entry: GDS and LEF of a saved cell
# ==============================================================================

if {[catch {
    set cell $env(ZONAL_CELL)
    cd $env(ZONAL_MAG)
    load $cell
    select top cell

    # The GDS header carries the date, so only its shapes can be compared.
    gds write [file join $env(ZONAL_GDS) $cell.gds]
    lef write [file join $env(ZONAL_LEF) $cell.lef]
} message]} {
    puts stderr "zonal export: $message"
    exit 1
}
exit 0

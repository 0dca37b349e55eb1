# ==============================================================================
# pkgIndex.tcl  Package index of the zonal Tcl packages
# ==============================================================================

package ifneeded zonal::config   0.1 [list source [file join $dir config.tcl]]
package ifneeded zonal::fingers  0.1 [list source [file join $dir fingers.tcl]]
package ifneeded zonal::topology 0.1 [list source [file join $dir topology.tcl]]
package ifneeded zonal::decision 0.1 [list source [file join $dir decision.tcl]]
package ifneeded zonal::netlist  0.1 [list source [file join $dir netlist.tcl]]
package ifneeded zonal::models   0.1 [list source [file join $dir models.tcl]]
package ifneeded zonal::spice    0.1 [list source [file join $dir spice.tcl]]
package ifneeded zonal::tables   0.1 [list source [file join $dir tables.tcl]]
package ifneeded zonal::bench    0.1 [list source [file join $dir bench.tcl]]
package ifneeded zonal::liberty  0.1 [list source [file join $dir liberty.tcl]]
package ifneeded zonal::strings  0.1 [list source [file join $dir strings.tcl]]
package ifneeded zonal::evaluate 0.1 [list source [file join $dir evaluate.tcl]]
package ifneeded zonal::cost     0.1 [list source [file join $dir cost.tcl]]
package ifneeded zonal::search   0.1 [list source [file join $dir search.tcl]]
package ifneeded zonal::reference 0.1 [list source [file join $dir reference.tcl]]
package ifneeded zonal::replay   0.1 [list source [file join $dir replay.tcl]]

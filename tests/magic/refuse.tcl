# ==============================================================================
# refuse.tcl  Magic side of the generator's refusal test
# ==============================================================================

# Prints one line per case: "case NAME drawn" or "case NAME refused MESSAGE".
if {[catch {
    set root $env(ZONAL_ROOT)
    lappend auto_path [file join $root zonal]
    package require zonal::config
    package require zonal::topology
    package require zonal::decision
    source [file join $root zonal layout.tcl]
    set template [zonal::config::template [file join $root config template.tcl]]

    foreach path [lsort [glob -directory [file join $root tests cases refuse] *.tcl]] {
        set name [file rootname [file tail $path]]
        set folder [file join $env(ZONAL_OUT) $name]
        file mkdir $folder
        cd $folder
        if {[catch {
            set topology [zonal::topology::read $path $template]
            zonal::layout::draw $topology [zonal::decision::start $topology] $template
        } message]} {
            puts "case $name refused [string map {\n { }} $message]"
        } else {
            puts "case $name drawn"
        }
    }
} message]} {
    puts stderr "refuse: $message"
    exit 1
}
exit 0

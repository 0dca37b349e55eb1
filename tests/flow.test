# ==============================================================================
# flow.test  Bringing in a new cell through the make targets
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# zo_inv_1 plays a new cell in a scratch copy of the project: its committed
# Liberty is removed and the library is cut down to it, so that a run of the
# targets takes seconds.
set copy [file join [scratch] project]
file mkdir $copy
foreach item [glob -tails -directory $root *] {
    if {$item ne "build"} {
        file copy [file join $root $item] $copy
    }
}
file mkdir [file join [scratch] shared]
set signoffConfig [file join $copy signoff zonal.toml]
writeFile $signoffConfig [regsub -line {^cells\s*=.*$} [readFile $signoffConfig] \
    {cells     = ["zo_inv_1"]}]
file delete {*}[glob [file join $copy views lib * zo_inv_1.lib]]

# Runs make in the copy and returns its exit status and its output.
proc make {args} {
    global copy
    set status 0
    if {[catch {exec sh -c {cd "$1" && shift && exec make -s "$@" CELLS=zo_inv_1 2>&1} \
            sh $copy {*}$args} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make could not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test flow-1.1 {make views stops on the new cell, naming it and the targets} -body {
    make size
    make views SIZING=build/sizing
} -match glob -result {2 {*zo_inv_1 has no committed Liberty*make liberty benches,\
    then make update-views*}}

test flow-1.2 {the drawn views are in place all the same} -body {
    lmap path {views/mag/zo_inv_1.mag views/cdl/zo_inv_1.cdl views/lef/zo_inv_1.lef} {
        file exists [file join $copy build $path]
    }
} -result {1 1 1}

test flow-1.3 {update-views refuses to run without Liberty and keeps the views} -body {
    list [make update-views] [file exists [file join $copy views mag zo_inv_1.mag]]
} -match glob -result {{2 *build/views/lib is missing*} 1}

test flow-1.4 {liberty builds its models and netlists first, also under -j2} -body {
    lindex [make -j2 liberty benches] 0
} -result 0

test flow-1.5 {update-views commits the Liberty, then the Verilog from it} -body {
    set status [lindex [make update-views] 0]
    set model [readFile [file join $copy views verilog zo_inv_1.v]]
    list $status [file exists [file join $copy views lib tt zo_inv_1.lib]] \
        [file exists [file join $copy views lib ss zo_inv_1.lib]] \
        [regexp {views/lib/tt/zo_inv_1\.lib} $model] \
        [regexp {\(A => Y\) = \([0-9.]+, [0-9.]+\);} $model]
} -result {0 1 1 1 1}

test flow-1.6 {make views now passes and keeps the built Liberty} -body {
    list [lindex [make views SIZING=build/sizing] 0] \
        [file exists [file join $copy build views lib tt zo_inv_1.lib]]
} -result {0 1}

finish

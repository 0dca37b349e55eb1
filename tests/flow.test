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

# Runs make in FOLDER and returns its exit status and its output.  The
# make that runs the unit tests passes its job server down, which a make in
# another tree must not take.
proc makeIn {folder args} {
    set status 0
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL sh -c \
        {cd "$1" && shift && exec make -s "$@" 2>&1} sh $folder {*}$args]
    if {[catch {exec {*}$command} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make could not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc make {args} {
    global copy
    makeIn $copy {*}$args CELLS=zo_inv_1
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test flow-1.1 {make views stops on the new cell, naming it and the targets} -body {
    make sizing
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

# A subcell that no current cell uses, as a redraw leaves behind
test flow-1.5 {update-views commits the Liberty, then the Verilog from it} -setup {
    set built [file join $copy build views mag]
    file copy [lindex [glob [file join $built sky130_fd_pr__nfet_*.mag]] 0] \
        [file join $built sky130_fd_pr__nfet_01v8_UNUSED.mag]
} -body {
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

test flow-1.7 {update-views commits the cell and the subcells it uses, and no other} -body {
    set cell [file join $copy views mag zo_inv_1.mag]
    set used {}
    foreach {- name} [regexp -all -line -inline {^use (\S+) } [readFile $cell]] {
        lappend used $name.mag
    }
    expr {[lsort [glob -tails -directory [file join $copy views mag] *.mag]]
        eq [lsort -unique [concat zo_inv_1.mag $used]]}
} -result 1

# ------------------------------------------------------------------------------
# Incremental builds
# ------------------------------------------------------------------------------

# The unit tests run after the main job, so the project's own build must be
# up to date.
test flow-2.1 {after the main job, make -q finds nothing to do} -body {
    makeIn $root -q
} -result {0 {}}

# A copy of the project and its build, with their times, in which one
# topology is touched.  Each cell's own steps name it as their first
# argument.  The other test files write under build/tests meanwhile, so that
# is left out.
set incremental [file join [scratch] incremental]
file mkdir $incremental
exec sh -c {tar -C "$1" --exclude=./.git --exclude=./build/tests -cf - . | tar -C "$2" -xf -} \
    sh $root $incremental
exec touch [file join $incremental cells zo_majn_1.tcl]
set planned [lindex [makeIn $incremental -n] 1]

proc planned {pattern} {
    global planned
    llength [regexp -all -line -inline $pattern $planned]
}

test flow-2.2 {a touched topology rebuilds that cell's views, netlist, Liberty and bench} -body {
    lmap pattern {
        {^bin/zonal draw zo_majn_1 }
        {^bin/zonal export zo_majn_1 }
        {^bin/zonal cdl zo_majn_1 }
        {^bin/zonal verilog zo_majn_1 }
        {^signoff extract \S+ zo_majn_1 }
        {^bin/zonal liberty zo_majn_1 tt }
        {^bin/zonal liberty zo_majn_1 ss }
        {^bin/zonal bench fo4 }
    } { planned $pattern }
} -result {1 1 1 1 1 1 1 1}

# zo_inv_1's decision is chosen under zo_majn_1's topology, so both replay.
test flow-2.3 {and no step of the other cell but its replay, nor the model subsets} -body {
    list [planned {^bin/zonal (?!replay )\S+ zo_inv_1 }] [planned {^signoff extract \S+ zo_inv_1 }] \
        [planned {^bin/zonal models }] [planned {^bin/zonal replay zo_inv_1 }] \
        [planned {^bin/zonal replay zo_majn_1 }] [planned {^bin/zonal size }]
} -result {0 0 0 1 1 0}

# Redrawing zo_inv_1 at other widths leaves the same .mag files as a clean
# build at those widths, and not the subcells of the first.
set redraw [file join [scratch] redraw]
file mkdir $redraw
foreach item [glob -tails -directory $root *] {
    if {$item ni {build}} {
        file copy [file join $root $item] $redraw
    }
}
file mkdir [file join $redraw balanced]
file copy [file join $root tests cases draw zo_inv_1_balanced.tcl] \
    [file join $redraw balanced zo_inv_1.tcl]

proc magFiles {} {
    global redraw
    lsort [glob -nocomplain -tails -directory [file join $redraw build views mag] *.mag]
}

test flow-3.1 {a redrawn cell leaves the same .mag files as a clean build} -body {
    set first [makeIn $redraw build/stamps/mag CELLS=zo_inv_1]
    set before [magFiles]
    after 1100
    exec touch [file join $redraw balanced zo_inv_1.tcl]
    set second [makeIn $redraw build/stamps/mag CELLS=zo_inv_1 SIZING=balanced]
    set redrawn [magFiles]
    file delete -force [file join $redraw build]
    set third [makeIn $redraw build/stamps/mag CELLS=zo_inv_1 SIZING=balanced]
    list [lindex $first 0] [lindex $second 0] [lindex $third 0] \
        [expr {$redrawn eq [magFiles]}] [expr {$redrawn ne $before}] \
        [expr {[llength $redrawn] > 1}]
} -result {0 0 0 1 1 1}

finish

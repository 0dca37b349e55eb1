# ==============================================================================
# models.test  Model subset against the kit's combined library
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
package require zonal::models 0.1
package require zonal::spice  0.1

set cases    tests/cases/models
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set corners  [zonal::config::corners config/corners.tcl]

# ------------------------------------------------------------------------------
# Currents, subset against the whole library
# ------------------------------------------------------------------------------

# On and off drain currents of a 0.42/0.15 um device of each kind, at the
# corner's supply and temperature.
proc currentDeck {models vdd temp} {
    set deck [zonal::spice::header "model currents" $models $temp]
    append deck "
vdd  vdd 0 $vdd
vdn1 dn1 0 $vdd
vdn0 dn0 0 $vdd
vdp1 dp1 0 0
vdp0 dp0 0 0
xn1 dn1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn0 dn0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 dp1 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp0 dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.control
op
let n_on = -i(vdn1)
let n_off = -i(vdn0)
let p_on = i(vdp1)
let p_off = i(vdp0)
[zonal::spice::report {n_on n_off p_on p_off}]
.endc
.end
"
}

proc currents {name models vdd temp} {
    set output [zonal::spice::run [file join [scratch] $name] \
        [currentDeck $models $vdd $temp]]
    return [zonal::spice::parse $output {n_on n_off p_on p_off}]
}

foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set subset [file join [scratch] subset_$corner.spice]
    writeFile $subset [zonal::models::subset $combined $process]

    # The whole library is read through its own .lib section.
    set whole [file join [scratch] whole_$corner.spice]
    writeFile $whole ".lib $combined $process\n"

    test models-1.$corner "subset gives the whole library's currents at $corner" -body {
        set ours [currents subset_$corner $subset $vdd $temp]
        set theirs [currents whole_$corner $whole $vdd $temp]
        list [expr {$ours eq $theirs}] [dict keys $ours]
    } -result {1 {n_on n_off p_on p_off}}
}

test models-1.sense {on currents exceed off currents by decades} -body {
    dict with corners tt {}
    set values [currents sense [file join [scratch] subset_tt.spice] $vdd $temp]
    dict with values {}
    list [expr {$n_on > 1e6 * $n_off}] [expr {$p_on > 1e6 * $p_off}] \
        [expr {$n_off > 0}] [expr {$p_off > 0}]
} -result {1 1 1 1}

test models-1.lean {the subset holds the two devices and no other} -body {
    set text [readFile [file join [scratch] subset_tt.spice]]
    lsort [regexp -all -inline -line {^\.subckt\s+\S+} $text]
} -result {{.subckt  sky130_fd_pr__nfet_01v8} {.subckt  sky130_fd_pr__pfet_01v8_hvt}}

# ------------------------------------------------------------------------------
# Netlists with other devices
# ------------------------------------------------------------------------------

test models-2.1 {devices of a netlist, own cells left out} -body {
    zonal::models::used [readFile $cases/clean.spice]
} -result {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}

test models-2.2 {a netlist with another device is refused by name} -body {
    zonal::spice::netlist $cases/lvt.spice
} -returnCodes error -result "$cases/lvt.spice uses sky130_fd_pr__nfet_01v8_lvt,\
    which the model subset does not hold: it holds only sky130_fd_pr__nfet_01v8,\
    sky130_fd_pr__pfet_01v8_hvt"

test models-2.3 {the same netlist fails to load in ngspice too} -body {
    set deck [zonal::spice::header "lvt case" \
        [file normalize [file join [scratch] subset_tt.spice]] 25]
    append deck "\n.include [file normalize $cases/lvt.spice]\n"
    append deck "xcase a y 0 0 vdd vdd zo_lvt_case\nvdd vdd 0 1.8\nva a 0 0\n"
    append deck ".control\nop\nlet y = v(y)\n[zonal::spice::report y]\n.endc\n.end\n"
    zonal::spice::run [file join [scratch] lvt] $deck
} -returnCodes error -match glob -result "ngspice failed in *unknown subckt*"

test models-2.4 {a missing netlist is refused} -body {
    zonal::spice::netlist $cases/absent.spice
} -returnCodes error -result "$cases/absent.spice cannot be read"

# ------------------------------------------------------------------------------
# Broken libraries
# ------------------------------------------------------------------------------

test models-3.1 {a corner the library has no section for} -body {
    zonal::models::subset $combined nokit
} -returnCodes error -result "$combined has no section nokit"

test models-3.2 {a section without models_fet} -body {
    zonal::models::subset $cases/nofet.lib.spice tt
} -returnCodes error -result "$cases/nofet.lib.spice: section tt includes no\
    models_fet file"

test models-3.3 {a section without its parameter file} -body {
    zonal::models::subset $cases/noparams.lib.spice tt
} -returnCodes error -result "$cases/noparams.lib.spice: section tt includes no\
    parameters_fet file"

test models-3.4 {a models_fet without the pfet} -body {
    zonal::models::subset $cases/nodevice.lib.spice tt
} -returnCodes error -result "$cases/continuous/models_fet.spice holds 0\
    subcircuits sky130_fd_pr__pfet_01v8_hvt, not one"

test models-3.5 {a missing library} -body {
    zonal::models::subset $cases/absent.lib.spice tt
} -returnCodes error -result "$cases/absent.lib.spice cannot be read"

finish

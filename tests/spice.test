# ==============================================================================
# spice.test  ngspice session, strict measures and the off-nfet probe
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
package require zonal::models 0.1
package require zonal::spice  0.1

set combined [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set corners  [zonal::config::corners config/corners.tcl]
set subset   [file join [scratch] subset_tt.spice]
writeFile $subset [zonal::models::subset $combined tt]

proc block {args} {
    return [join [list "ngspice banner" zonal:begin {*}$args zonal:end "Note: done"] \n]
}

# ------------------------------------------------------------------------------
# Strict parse
# ------------------------------------------------------------------------------

test spice-1.1 {measures come back by name} -body {
    zonal::spice::parse [block "delay = 1.25e-10" "slew=-3E-11"] {delay slew}
} -result {delay 1.25e-10 slew -3E-11}

test spice-1.2 {measures from several blocks} -body {
    zonal::spice::parse "[block {a = 1}]\n[block {b = 2}]" {a b}
} -result {a 1 b 2}

test spice-1.3 {a missing measure} -body {
    zonal::spice::parse [block "delay = 1e-10"] {delay slew}
} -returnCodes error -result "measure slew is missing"

test spice-1.4 {a measure printed twice} -body {
    zonal::spice::parse "[block {a = 1}]\n[block {a = 1}]" {a}
} -returnCodes error -result "measure a printed twice"

test spice-1.5 {an empty value, as ngspice echoes a failed measure} -body {
    zonal::spice::parse [block "delay = "] {delay}
} -returnCodes error -result "unparsed measure line \"delay =\""

test spice-1.6 {a value that is not a number} -body {
    zonal::spice::parse [block "delay = nan"] {delay}
} -returnCodes error -result "unparsed measure line \"delay = nan\""

test spice-1.7 {a stray line inside a block} -body {
    zonal::spice::parse [block "a = 1" "Warning: vector b is not available"] {a}
} -returnCodes error -result "unparsed measure line \"Warning: vector b is not available\""

test spice-1.8 {a measure that was not asked for} -body {
    zonal::spice::parse [block "a = 1" "b = 2"] {a}
} -returnCodes error -result "measure b was not asked for"

test spice-1.9 {no block at all} -body {
    zonal::spice::parse "ngspice banner\nNote: done" {}
} -returnCodes error -result "no measure block in the output"

test spice-1.10 {a block that never closes} -body {
    zonal::spice::parse "zonal:begin\na = 1" {a}
} -returnCodes error -result "measure block never closed"

test spice-1.11 {a block opened inside another} -body {
    zonal::spice::parse "zonal:begin\nzonal:begin\na = 1\nzonal:end" {a}
} -returnCodes error -result "measure block opened twice"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc inverterDeck {control} {
    global subset
    set deck [zonal::spice::header "session case" [file normalize $subset] 25]
    append deck "
vdd vdd 0 1.8
va a 0 pulse(0 1.8 0.1n 50p 50p 1n 2n)
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cl y 0 5f
.control
$control
.endc
.end
"
}

test spice-2.1 {one run, one thread, measures read back} -body {
    set folder [file join [scratch] run]
    set output [zonal::spice::run $folder [inverterDeck "tran 5p 2n 0 5p
meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
[zonal::spice::report fall]"]]
    set fall [dict get [zonal::spice::parse $output fall] fall]
    list [readFile [file join $folder .spiceinit]] [expr {$fall > 1e-12 && $fall < 1e-10}]
} -result [list "set num_threads=1\n" 1]

test spice-2.2 {a measure that fails stops the run} -body {
    zonal::spice::run [file join [scratch] failed] [inverterDeck "tran 5p 2n 0 5p
meas tran never trig v(a) val=0.9 rise=5 targ v(y) val=0.9 fall=5
[zonal::spice::report never]"]
} -returnCodes error -match glob -result "ngspice failed in *: Error: measure*never*out of interval"

test spice-2.3 {an unknown subcircuit stops the run} -body {
    set deck [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} \
        [inverterDeck "op\n[zonal::spice::report {}]"]]
    zonal::spice::run [file join [scratch] unknown] $deck
} -returnCodes error -match glob -result "ngspice failed in *: Error: unknown subckt: *nfet_01v8_lvt*"

test spice-2.4 {a measure window past the transient's stop is refused} -body {
    zonal::spice::run [file join [scratch] past] [inverterDeck "tran 5p 2n 0 5p
meas tran level avg v(y) from=1n to=3n
[zonal::spice::report level]"]
} -returnCodes error -result "measure level reads to=3n, past the transient's stop at 2n"

test spice-2.6 {SPICE numbers with and without scale} -body {
    lmap text {3n 2.5e-9 10f 1meg 4.7kohm 7} {format %.6g [zonal::spice::value $text]}
} -result {3e-09 2.5e-09 1e-14 1e+06 4700 7}

test spice-2.7 {a word is no SPICE number} -body {
    zonal::spice::value end
} -returnCodes error -result {"end" is not a number}

test spice-2.8 {a failed gmin stepping is trouble, even where a later stepping completes} -body {
    list [zonal::spice::trouble "Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed" ""] \
        [zonal::spice::trouble "Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed" ""]
} -result {{Warning: Dynamic gmin stepping failed} {Warning: Dynamic gmin stepping failed}}

test spice-2.5 {a window that ends at the stop runs} -body {
    set output [zonal::spice::run [file join [scratch] atstop] [inverterDeck "tran 5p 2n 0 5p
meas tran level avg v(y) from=1n to=2n
[zonal::spice::report level]"]]
    dict size [zonal::spice::parse $output level]
} -result 1

# ------------------------------------------------------------------------------
# Off nfet
# ------------------------------------------------------------------------------

# The drain current of an off 0.42/0.15 um nfet, in the model subset through
# the session and in the whole library through a plain deck.
proc offCurrent {models temp} {
    set deck [zonal::spice::header "off nfet" $models $temp]
    append deck "
vd d 0 1.8
xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let ioff = -i(vd)
[zonal::spice::report ioff]
.endc
.end
"
    set output [zonal::spice::run [file join [scratch] off_[file rootname [file tail $models]]_$temp] $deck]
    return [dict get [zonal::spice::parse $output ioff] ioff]
}

test spice-3.1 {the off current is the same in the subset and the whole library} -body {
    set ours [offCurrent [file normalize $subset] 25]
    set whole [file join [scratch] whole_tt.spice]
    writeFile $whole ".lib $combined tt\n"
    list [expr {$ours eq [offCurrent $whole 25]}] [format %.3g [expr {$ours * 1e12}]]
} -result {1 0.0404}

# The 0.045 pA of the architecture, section 4, is the off current at
# ngspice's default 27 C; at the tt corner's own 25 C the same device reads
# 0.0404 pA.
test spice-3.2 {signoff sim reads 0.045 pA at 27 C within 1%} -body {
    set output [exec signoff sim signoff/zonal.toml off_nfet --corner tt --at temp=27 2>@1]
    if {![regexp {ioff_pa=([0-9.eE+-]+)} $output -> ioff]} {
        error "no ioff_pa in: $output"
    }
    expr {abs($ioff / 0.045 - 1) < 0.01}
} -result 1

test spice-3.3 {signoff sim and the session agree at 25 C within 1%} -body {
    set output [exec signoff sim signoff/zonal.toml off_nfet --corner tt 2>@1]
    if {![regexp {ioff_pa=([0-9.eE+-]+)} $output -> ioff]} {
        error "no ioff_pa in: $output"
    }
    set ours [offCurrent [file normalize $subset] 25]
    expr {abs($ioff / ($ours * 1e12) - 1) < 0.01}
} -result 1

finish

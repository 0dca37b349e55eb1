# ==============================================================================
# config.test  Config, weights and template readers
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

set cases tests/cases/config

# ------------------------------------------------------------------------------
# Shipped files
# ------------------------------------------------------------------------------

test config-1.1 {template reads as a dict of params} -body {
    set values [zonal::config::read config/template.tcl]
    list [dict get $values kit] [dict get $values grid] \
        [dict get $values nsdm_bottom] [dict get $values min_finger_width]
} -result {sky130A 0.005 -0.19 0.42}

test config-1.2 {template passes the kit check} -body {
    dict get [zonal::config::template config/template.tcl] kit
} -result sky130A

test config-1.3 {weights hold the four names} -body {
    lsort [dict keys [zonal::config::weights config/weights.tcl]]
} -result {area delay energy sleep}

test config-1.4 {a weights file also reads as plain config} -body {
    dict size [zonal::config::read config/weights.tcl]
} -result 4

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test config-2.1 {unknown command} -body {
    zonal::config::read $cases/unknown_command.tcl
} -returnCodes error -result "$cases/unknown_command.tcl:6: unknown command \"set\""

test config-2.2 {param without a value} -body {
    zonal::config::read $cases/wrong_count.tcl
} -returnCodes error -result "$cases/wrong_count.tcl:6: wrong number of\
    arguments: should be \"param NAME VALUE\""

test config-2.3 {param set twice} -body {
    zonal::config::read $cases/twice.tcl
} -returnCodes error -result "$cases/twice.tcl:7: grid is set twice: first at line 5"

test config-2.4 {garbled file} -body {
    zonal::config::read $cases/garbled.tcl
} -returnCodes error -result "$cases/garbled.tcl:5: unbalanced brace or quote:\
    the command that starts here never closes"

test config-2.5 {missing file} -body {
    zonal::config::read $cases/absent.tcl
} -returnCodes error -result "$cases/absent.tcl:1: cannot be read: no such file\
    or directory"

test config-2.6 {weights with a negative} -body {
    zonal::config::weights $cases/weights_negative.tcl
} -returnCodes error -result "$cases/weights_negative.tcl:7: weight delay -1.0\
    is not a non-negative number"

test config-2.7 {weights all zero} -body {
    zonal::config::weights $cases/weights_zero.tcl
} -returnCodes error -result "$cases/weights_zero.tcl:8: every weight is zero:\
    at least one must be positive"

test config-2.8 {weights missing a name} -body {
    zonal::config::weights $cases/weights_missing.tcl
} -returnCodes error -result "$cases/weights_missing.tcl:7: weight area is missing"

test config-2.9 {weights with an unknown name} -body {
    zonal::config::weights $cases/weights_extra.tcl
} -returnCodes error -result "$cases/weights_extra.tcl:7: unknown weight leakage:\
    weights are sleep, energy, delay, area"

test config-2.10 {weight that is not a number} -body {
    zonal::config::weights $cases/weights_text.tcl
} -returnCodes error -result "$cases/weights_text.tcl:8: weight area half is\
    not a non-negative number"

test config-2.11 {template for another kit} -body {
    zonal::config::template $cases/nokit.tcl
} -returnCodes error -result "$cases/nokit.tcl:5: kit nokit is not supported:\
    the library is drawn for sky130A"

test config-2.12 {template without a grid} -body {
    zonal::config::template $cases/no_grid.tcl
} -returnCodes error -result "$cases/no_grid.tcl:9: param grid is missing"

test config-2.13 {the nokit template still reads as plain config} -body {
    dict get [zonal::config::read $cases/nokit.tcl] kit
} -result nokit

# ------------------------------------------------------------------------------
# Weight values
# ------------------------------------------------------------------------------

test config-3.1 {one positive weight is enough} -body {
    zonal::config::weightFault {sleep 0 energy 0 delay 0.5 area 0}
} -result {}

test config-3.2 {non-finite weights are refused} -body {
    list [zonal::config::weightFault {sleep Inf energy 1 delay 1 area 1}] \
         [zonal::config::weightFault {sleep NaN energy 1 delay 1 area 1}]
} -result {{weight sleep Inf is not a non-negative number}\
           {weight sleep NaN is not a non-negative number}}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

set corners tests/cases/corners

# The locked limits file holds the corners that signoff runs, and every own
# simulation must run the same ones.
proc lockedCorners {path} {
    set corners {}
    set name ""
    foreach line [split [readFile $path] \n] {
        if {[regexp {^\[\[corner\]\]} $line]} {
            set name ""
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]
                && $key in {name process vdd temp}} {
            if {$key eq "name"} {
                set name $value
            } elseif {$name ne ""} {
                dict set corners $name $key $value
            }
        }
    }
    return $corners
}

test config-4.1 {corners equal those of the locked limits} -body {
    set ours [zonal::config::corners config/corners.tcl]
    set locked [lockedCorners signoff/zonal.limits.toml]
    set differ {}
    foreach name [lsort -unique [concat [dict keys $ours] [dict keys $locked]]] {
        foreach key {process vdd temp} {
            if {![dict exists $ours $name $key] || ![dict exists $locked $name $key]
                    || [dict get $ours $name $key] != [dict get $locked $name $key]} {
                lappend differ $name.$key
            }
        }
    }
    list [dict keys $ours] $differ
} -result {{tt ss} {}}

test config-4.2 {a corner holds process, vdd and temp} -body {
    dict get [zonal::config::corners config/corners.tcl] ss
} -result {process ss vdd 1.6 temp 100}

test config-4.3 {process that the kit has no section for} -body {
    zonal::config::corners $corners/process.tcl
} -returnCodes error -result "$corners/process.tcl:6: corner xx: process nokit\
    is not one of tt, ss, sf, fs, ff"

test config-4.4 {corner named twice} -body {
    zonal::config::corners $corners/twice.tcl
} -returnCodes error -result "$corners/twice.tcl:6: corner tt is given twice"

test config-4.5 {supply that is not a number} -body {
    zonal::config::corners $corners/vdd.tcl
} -returnCodes error -result "$corners/vdd.tcl:5: corner tt: vdd nan is not a\
    positive number"

test config-4.6 {temperature one degree below absolute zero} -body {
    zonal::config::corners $corners/temp.tcl
} -returnCodes error -result "$corners/temp.tcl:5: corner cold: temp -274 is not\
    a temperature"

test config-4.7 {corner without its temperature} -body {
    zonal::config::corners $corners/missing.tcl
} -returnCodes error -match glob -result "$corners/missing.tcl:5: *-temp*"

test config-4.8 {file with no corner} -body {
    zonal::config::corners $corners/empty.tcl
} -returnCodes error -result "$corners/empty.tcl:3: no corner is given"

test config-4.9 {missing corner file} -body {
    zonal::config::corners $corners/absent.tcl
} -returnCodes error -match glob -result "$corners/absent.tcl:1: cannot be read*"

finish

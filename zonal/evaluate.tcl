# ==============================================================================
# evaluate.tcl  One sizing candidate: draw, extract, simulate
# ==============================================================================

package require Tcl 8.6
package require zonal::decision 0.1
package require zonal::spice    0.1
package require zonal::bench    0.1
package provide zonal::evaluate 0.1

namespace eval zonal::evaluate {
    variable settle    4           ;# least hold, in longest full ramps
    variable floor     4e-9        ;# least hold in seconds
    variable coarse    20          ;# time steps in the shortest ramp, short hold
    variable sweep     {0.25 0.75 5e-5}
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# Draws CELL from DECISION in FOLDER (from the topology in CELLS, a folder
# other than cells/ if given), writes its CDL and LEF, extracts it with wire
# resistance through `signoff extract` on a configuration written into the
# folder, and merges the resistors below 1 ohm.  Every step runs from ROOT,
# under which FOLDER must lie.  Returns a dict: netlist (merged), rc (as
# extracted), schematic, lef, area, sha (of the merged netlist).  A failed
# step raises an error whose first word is its verdict (draw, lvs, merge).
proc zonal::evaluate::build {root cell decision folder {cells ""}} {
    set folder [file normalize $folder]
    set relative [Relative $root $folder]
    file delete -force $folder
    file mkdir $folder

    set decisionPath [file join $folder decision.tcl]
    zonal::decision::write $decision $decisionPath cells/$cell.tcl
    set zonal [list [file join $root bin zonal]]
    if {$cells ne ""} {
        set zonal [list env ZONAL_CELLS=[file normalize $cells] {*}$zonal]
    }
    set cdl [file join $folder $cell.cdl]

    if {[catch {
        exec {*}$zonal draw $cell $decisionPath $folder 2>@1
        exec {*}$zonal export $cell $folder [file join $folder gds] [file join $folder lef] 2>@1
        exec {*}$zonal cdl $cell $decisionPath $cdl 2>@1
    } message]} {
        Write [file join $folder draw.log] $message\n
        set reason [lsearch -inline -regexp [split $message \n] {^zonal [a-z]+: }]
        error "draw: [expr {$reason ne "" ? $reason : [Last $message]}]"
    }

    set config [file join $folder zonal.toml]
    Write $config [Config $cell $relative]
    if {[catch {
        exec sh -c {cd "$1" && exec signoff extract "$2" "$3" -j 1 --out "$4" --to "$5"} \
            sh $root $relative/zonal.toml $cell $relative/extract $relative/rc 2>@1
    } message]} {
        Write [file join $folder extract.log] $message\n
        error "lvs: [Last $message]"
    }

    set rc [file join $folder rc $cell.spice]
    if {![file exists $rc]} {
        error "lvs: signoff extract wrote no rc/$cell.spice"
    }
    set netlist [file join $folder $cell.spice]
    if {[catch {merge [zonal::bench::Read $rc "extracted netlist"] $cell} merged]} {
        error "merge: $merged"
    }
    Write $netlist $merged

    set lef [file join $folder lef $cell.lef]
    package require zonal::liberty
    return [dict create netlist $netlist rc $rc schematic $cdl lef $lef config $config \
        area [zonal::liberty::area $lef $cell] sha [sha256 $netlist]]
}

# signoff's drc on the candidate of FOLDER; returns "" or the reason.
proc zonal::evaluate::drc {root folder} {
    set relative [Relative $root [file normalize $folder]]
    set status [catch {
        exec sh -c {cd "$1" && exec signoff run "$2" --only drc --out "$3"} \
            sh $root $relative/zonal.toml $relative/drc 2>@1
    } output]
    if {$status || ![regexp -line {^PASS\s+drc\s} $output]} {
        foreach line [split $output \n] {
            if {[regexp {^\s*(error|FAIL|ERROR)} $line]} {
                return [join [concat [list [regsub -all {\s+} [string trim $line] " "]] \
                    [Failing $folder]] "; "]
            }
        }
        return "signoff drc did not pass: [Last $output]"
    }
    return ""
}

# Failing items of the drc report in FOLDER, each "NAME: TEXT" cut short.
proc zonal::evaluate::Failing {folder} {
    set path [file join $folder drc report.json]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set items {}
    foreach {- name message} [regexp -all -inline {"name":\s*"([^"]+)",\s*"status":\s*"fail",\s*"text":\s*"([^"]*)"} $text] {
        lappend items "$name: [string range $message 0 80]"
    }
    return $items
}

proc zonal::evaluate::Config {cell relative} {
    return [join [list \
        "# Run folder of one sizing candidate, written by zonal::evaluate" \
        "include = \"signoff/zonal.limits.toml\"" \
        "name    = \"candidate\"" \
        "" \
        "\[library\]" \
        "cells      = \[\"$cell\"\]" \
        "layout     = \"$relative/{cell}.mag\"" \
        "mag_path   = \[\"$relative\"\]" \
        "schematic  = \"$relative/{cell}.cdl\"" \
        "lef        = \[\"$relative/lef/{cell}.lef\"\]" \
        "parasitics = \"rc\"" \
        "" \
        "\[spice\]" \
        "options = \"[set zonal::spice::options]\""] \n]\n
}

proc zonal::evaluate::sha256 {path} {
    return [lindex [exec sha256sum $path] 0]
}

proc zonal::evaluate::Relative {root path} {
    set root [file normalize $root]
    set prefix $root/
    if {[string first $prefix $path] != 0} {
        error "run folder $path is not under $root"
    }
    return [string range $path [string length $prefix] end]
}

proc zonal::evaluate::Last {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] ""]
    return [string trim [lindex $lines end]]
}

proc zonal::evaluate::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

# DC threshold of the inverter NETLIST as a share of VDD.  The sweep stays
# between a quarter and three quarters of VDD, because near the rails the
# extracted inverter needs gmin stepping at abstol 1e-15, which ngspice
# reports as a failure.
proc zonal::evaluate::threshold {folder netlist models corner} {
    variable sweep
    lassign $sweep low high step
    set deck [join [list \
        [zonal::spice::header "threshold of zo_inv_1" [file normalize $models] [dict get $corner temp]] \
        [zonal::spice::netlist $netlist] \
        "vdd   vdd  0 [dict get $corner vdd]" \
        "vunit unit 0 0" \
        "ein   a    0 unit 0 [dict get $corner vdd]" \
        "xdut  a y 0 0 vdd vdd zo_inv_1" \
        ".control" \
        "dc vunit $low $high $step" \
        "meas dc crossing find v(a) when v(y)=v(a) > /dev/null" \
        "let vm = crossing / [dict get $corner vdd]" \
        [zonal::spice::report vm] \
        ".endc" \
        ".end"] \n]\n
    set output [zonal::spice::run $folder $deck]
    return [dict get [zonal::spice::parse $output vm] vm]
}

# ------------------------------------------------------------------------------
# Transient evaluation
# ------------------------------------------------------------------------------

# Simulates TOPOLOGY (with keys schematic and extracted) against the
# reference inverter REFERENCE (its extracted netlist) at CORNER in FOLDER.
# RAMPS is {} to find the fixed point, or the reference's rise and fall
# times.  With COST the deck adds the driven inputs and the sleep states.
# HOLD is a count of ramps, or empty for the short hold of Hold and coarser
# time steps.  Returns
# the figures by name; sleep states come as sleep_CELL_K in W.
proc zonal::evaluate::simulate {folder topology reference models corner ramps cost {hold ""}} {
    variable coarse
    set cell [dict get $topology name]
    set options [list -detail 1 -cost $cost]
    if {$hold eq ""} {
        lappend options -hold [Hold $ramps] -steps $coarse
    } else {
        lappend options -hold $hold
    }
    if {[llength $ramps] == 2} {
        lappend options -ramps $ramps
    }
    set deck [zonal::bench::deck fo4 [list $topology] {*}$options]
    set netlists [list $reference]
    if {$cell ne "zo_inv_1"} {
        lappend netlists [dict get $topology extracted]
    }
    set text [zonal::bench::standalone $deck $models [dict get $corner temp] \
        [dict get $corner vdd] $netlists]
    set expected [zonal::bench::figures [list $topology] 1 $cost]

    if {$cost} {
        file mkdir $folder
        Write [file join $folder sleep.sp] [Sleep $topology $models $corner \
            [dict get $topology extracted]]
        lassign [SleepControl $topology] control names
        set at [string last ".endc" $text]
        set text [string replace $text $at [expr {$at + 4}] \
            "[join [concat {{source sleep.sp}} $control] \n]\n.endc"]
        lappend expected {*}$names
    }

    set output [zonal::spice::run $folder $text]
    set values [zonal::spice::parse $output $expected]
    if {$cost} {
        set values [Powers $values $topology [dict get $corner vdd]]
    }
    return $values
}

# Each level is held for four of the reference's longest full ramps, and
# at least 4 ns, so that a cell far slower than the reference still settles
# and its edges can be timed.  The fixed-point search keeps the bench's own
# hold.
proc zonal::evaluate::Hold {ramps} {
    variable settle
    variable floor
    if {[llength $ramps] != 2} {
        return $zonal::bench::hold
    }
    set longest [expr {max([lindex $ramps 0], [lindex $ramps 1]) / 0.6}]
    return [expr {max($settle, int(ceil($floor / $longest)))}]
}

# A second circuit for the sleep states, sourced by the main deck after its
# transient: static copies in the transient slowed it several times over.
proc zonal::evaluate::Sleep {topology models corner netlist} {
    set cell [dict get $topology name]
    set lines [list [zonal::spice::header "$cell sleep states" [file normalize $models] \
        [dict get $corner temp]] [zonal::spice::netlist $netlist]]
    set k 0
    foreach state [dict get $topology sleep] {
        incr k
        set prefix [string tolower sleep_${cell}_$k]
        set ports [lmap pin [dict get $topology inputs] {
            expr {[dict get $state $pin] ? "${prefix}_high" : "0"}
        }]
        foreach pin [dict get $topology outputs] {
            lappend ports [string tolower ${prefix}_$pin]
        }
        lappend lines \
            "v${prefix}_high ${prefix}_high 0 [dict get $corner vdd]" \
            "v${prefix}_vpwr ${prefix}_vpwr 0 [dict get $corner vdd]" \
            "v${prefix}_vpb ${prefix}_vpb 0 [dict get $corner vdd]" \
            "x$prefix [join $ports] 0 0 ${prefix}_vpb ${prefix}_vpwr $cell"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Control lines that solve the sleep circuit and print every state's VPWR
# and VPB currents, with their names.
proc zonal::evaluate::SleepControl {topology} {
    set cell [dict get $topology name]
    set lines [list "op"]
    set names {}
    set k 0
    foreach state [dict get $topology sleep] {
        incr k
        foreach supply {vpwr vpb} {
            set name [string tolower sleep_${cell}_${k}_$supply]
            lappend lines "let $name = i(v$name)"
            lappend names $name
        }
    }
    lappend lines [zonal::spice::report $names]
    return [list $lines $names]
}

# Leakage power of every sleep state as sleep_CELL_K in W, from the
# currents that SleepControl prints.
proc zonal::evaluate::Powers {values topology vdd} {
    set cell [dict get $topology name]
    set k 0
    foreach state [dict get $topology sleep] {
        incr k
        set prefix [string tolower sleep_${cell}_$k]
        dict set values $prefix [expr {-$vdd * ([dict get $values ${prefix}_vpwr]
            + [dict get $values ${prefix}_vpb])}]
    }
    return $values
}

# The sleep states of NETLIST alone, in one ngspice process.
proc zonal::evaluate::leakage {folder topology netlist models corner} {
    file mkdir $folder
    set circuit [Sleep $topology $models $corner $netlist]
    lassign [SleepControl $topology] control names
    set deck [string map [list "\n.end\n" "\n.control\n[join $control \n]\n.endc\n.end\n"] $circuit]
    set values [zonal::spice::parse [zonal::spice::run $folder $deck] $names]
    return [Powers $values $topology [dict get $corner vdd]]
}

# TEXT with every resistor of subcircuit CELL below LIMIT ohms merged away:
# the nets that such a resistor joins become one, named by a port where the
# group holds one.  Every other resistor and every capacitor is kept, on the
# merged nets.  Magic's rc extraction leaves resistors of a few milliohms on
# some nets, which stall a transient at abstol 1e-15 (the architecture,
# section 4).
proc zonal::evaluate::merge {text cell {limit 1.0}} {
    if {![string is double -strict $limit] || $limit < 0} {
        error "the merge limit \"$limit\" is not a resistance"
    }
    set lines [split [regsub -all {\n\+} [string map {\r\n \n} $text] " "] \n]
    set inside 0
    set ports {}
    set parent [dict create]
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match r* $first]} {
            if {[Small $line $words $limit]} {
                Join parent [lindex $words 1] [lindex $words 2] $ports
            }
        }
    }
    if {!$found} {
        error "the netlist holds no subcircuit $cell"
    }
    foreach port $ports {
        set root [zonal::bench::Root $parent $port]
        if {$root ne $port} {
            error "ports $port and $root of $cell are joined by resistors below $limit ohm"
        }
    }

    set out {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match r* $first]} {
            if {[Small $line $words $limit]} continue
            set line [join [concat [lindex $words 0] [Roots $parent [lrange $words 1 2]] \
                [lrange $words 3 end]]]
        } elseif {$inside && [string match c* $first]} {
            set line [join [concat [lindex $words 0] [Roots $parent [lrange $words 1 2]] \
                [lrange $words 3 end]]]
        } elseif {$inside && [string match x* $first]} {
            set last [expr {[lsearch -glob [lrange $words 1 end] *=*]}]
            set model [expr {$last < 0 ? [llength $words] - 1 : $last}]
            set nets [Roots $parent [lrange $words 1 [expr {$model - 1}]]]
            set line [join [concat [lindex $words 0] $nets [lrange $words $model end]]]
        }
        lappend out $line
    }
    return [join $out \n]
}

# Whether the resistor of LINE is below LIMIT ohms; a resistor with no value
# or a value that is not a number is refused.
proc zonal::evaluate::Small {line words limit} {
    if {[llength $words] < 4} {
        error "resistor line \"$line\" has no value"
    }
    if {[catch {zonal::spice::value [lindex $words 3]} value]} {
        error "resistor line \"$line\" has no value that is a number"
    }
    return [expr {$value < $limit}]
}

proc zonal::evaluate::Roots {parent nets} {
    return [lmap net $nets {zonal::bench::Root $parent $net}]
}

# Joins the groups of FIRST and SECOND; a port stays the group's name.
proc zonal::evaluate::Join {parentName first second ports} {
    upvar 1 $parentName parent
    set first [zonal::bench::Root $parent $first]
    set second [zonal::bench::Root $parent $second]
    if {$first eq $second} return
    if {$second in $ports && $first ni $ports} {
        lassign [list $second $first] first second
    }
    dict set parent $second $first
}

# ==============================================================================
# bench.tcl  Generated ngspice benches of the library
# ==============================================================================

package require Tcl 8.6
package require zonal::spice 0.1
package provide zonal::bench 0.1

namespace eval zonal::bench {
    variable reference  zo_inv_1
    variable supplies   {VGND VNB VPB VPWR}
    variable fanout     4           ;# load copies per unit of drive
    variable iterations 5
    variable tolerance  0.01
    variable start      500e-12     ;# first guess of both ramps, 20-80 %
    variable settle     6           ;# reference's hold, in longest full ramps
    variable hold       10          ;# cells' hold, in longest full ramps
    variable steps      50          ;# time steps in the shortest full ramp
    variable rule       {rise_ratio {max 1} fall_ratio {max 1} voh {min 0.9} vol {max 0.1}}
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# CELLS is a list of topologies, each with two more keys: schematic (the CDL
# path) and, optionally, extracted (the extracted netlist's path).
proc zonal::bench::deck {name cells args} {
    if {$name ne "fo4"} {
        error "unknown bench $name: the only generated bench is fo4"
    }
    set options [Options $args]
    if {[llength $cells] == 0} {
        error "no cell is given"
    }
    return [Fo4 $cells $options]
}

proc zonal::bench::Options {words} {
    variable iterations
    variable start
    variable hold
    variable steps
    set options [dict create -iterations $iterations -start $start -detail 0 -cost 0 \
        -ramps {} -hold $hold -steps $steps]
    if {[llength $words] % 2 != 0} {
        error "option [lindex $words end] has no value"
    }
    foreach {option value} $words {
        if {![dict exists $options $option]} {
            error "unknown option \"$option\": should be -iterations, -start, -detail,\
                   -cost, -ramps, -hold or -steps"
        }
        dict set options $option $value
    }

    set count [dict get $options -iterations]
    if {![string is integer -strict $count] || $count < 1} {
        error "-iterations $count is not a count of at least 1"
    }
    set first [dict get $options -start]
    if {![string is double -strict $first] || $first <= 0} {
        error "-start $first is not a positive time"
    }
    set ramps [dict get $options -ramps]
    if {[llength $ramps] != 0 && ([llength $ramps] != 2
            || [lsearch -not [lmap time $ramps {expr {[string is double -strict $time] && $time > 0}}] 1] >= 0)} {
        error "-ramps {$ramps} is not a rise and a fall time"
    }
    set settled [dict get $options -hold]
    if {![string is integer -strict $settled] || $settled < 2} {
        error "-hold $settled is not a count of at least 2 ramps"
    }
    set count [dict get $options -steps]
    if {![string is integer -strict $count] || $count < 10} {
        error "-steps $count is not a count of at least 10 time steps"
    }
    foreach option {-detail -cost} {
        if {![string is boolean -strict [dict get $options $option]]} {
            error "$option [dict get $options $option] is not a boolean"
        }
    }
    return $options
}

# Names that the fo4 deck prints for CELLS, in order; with DETAIL, every
# node's own ratio too, and with COST the figures of the sizing cost.
proc zonal::bench::figures {cells {detail 0} {cost 0}} {
    set names {ramp_iterations ramp_rise_ps ramp_fall_ps}
    set details {}
    set costs {}
    foreach topology $cells {
        set cell [dict get $topology name]
        lappend names voh_$cell vol_$cell rise_ratio_$cell fall_ratio_$cell
        set nodes [concat [dict get $topology outputs] [stages $topology]]
        foreach vector [vectors $topology] {
            foreach node [Driven $vector $nodes] {
                foreach edge {rise fall} {
                    lappend details [Detail $edge $cell $vector $node]
                }
            }
        }
        lappend costs {*}[costNames $topology]
    }
    if {$detail} {
        lappend names {*}$details
    }
    if {$cost} {
        lappend names {*}$costs
    }
    return $names
}

# Every stage transition that the fo4 deck times for CELL, each a dict of
# name (as printed with -detail), edge, node and the vector's label.
proc zonal::bench::edges {topology} {
    set cell [dict get $topology name]
    set nodes [concat [dict get $topology outputs] [stages $topology]]
    set result {}
    foreach vector [vectors $topology] {
        foreach node [Driven $vector $nodes] {
            foreach edge {rise fall} {
                lappend result [dict create name [Detail $edge $cell $vector $node] \
                    edge $edge node $node label [Label $vector]]
            }
        }
    }
    return $result
}

# Cost figures of CELL: the energy of each vector and the delay of each
# output edge through an input driver.
proc zonal::bench::costNames {topology} {
    set cell [dict get $topology name]
    set names {}
    foreach vector [vectors $topology] {
        lappend names [string tolower energy_${cell}_[Label $vector]]
        foreach output [Moving $vector [dict get $topology outputs]] {
            foreach edge {rise fall} {
                lappend names [string tolower delay_${edge}_${cell}_[Label $vector]_$output]
            }
        }
    }
    return $names
}

# Failed rows of the drive and level rule for CELL, each {NAME VALUE LIMIT},
# from FIGURES as the fo4 deck prints them.
proc zonal::bench::judge {figures cell} {
    variable rule
    set misses {}
    dict for {figure bound} $rule {
        lassign $bound sense limit
        set name ${figure}_$cell
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
            lappend misses [list $name $value $limit]
        }
    }
    return $misses
}

# DECK made runnable outside signoff: models, options (SETTINGS, or the
# common ones), temperature, the vdd parameter and the cell netlists follow
# its title line.
proc zonal::bench::standalone {deck models temperature vdd netlists {settings ""}} {
    set lines [split $deck \n]
    set title [regsub {^\*\s*} [lindex $lines 0] ""]
    set head [list \
        [zonal::spice::header $title [file normalize $models] $temperature $settings] \
        ".param vdd = $vdd"]
    foreach netlist $netlists {
        lappend head [zonal::spice::netlist $netlist]
    }
    return [join [concat $head [lrange $lines 1 end]] \n]
}

# ------------------------------------------------------------------------------
# Logic of a topology
# ------------------------------------------------------------------------------

# Every net's value for one input vector, by switches: a device conducts when
# its gate is known and on, and a net takes the value of the rails and inputs
# that it reaches.  Nets that reach none are absent, and a fight reads x.
proc zonal::bench::settle {topology values} {
    set sources [dict merge [dict create VPWR 1 VGND 0] $values]
    set devices [dict get $topology devices]
    set known $sources

    for {set pass 0} {$pass <= [llength $devices]} {incr pass} {
        set parent [dict create]
        foreach device $devices {
            set gate [dict get $device gate]
            if {![dict exists $known $gate]} continue
            set on [expr {[dict get $device type] eq "nfet" ? 1 : 0}]
            if {[dict get $known $gate] ne $on} continue
            Join parent [dict get $device drain] [dict get $device source]
        }

        set reached [dict create]
        dict for {net value} $sources {
            set root [Root $parent $net]
            if {![dict exists $reached $root]} {
                dict set reached $root $value
            } elseif {[dict get $reached $root] ne $value} {
                dict set reached $root x
            }
        }

        set next $sources
        foreach device $devices {
            foreach role {drain gate source} {
                set net [dict get $device $role]
                set root [Root $parent $net]
                if {![dict exists $sources $net] && [dict exists $reached $root]} {
                    dict set next $net [dict get $reached $root]
                }
            }
        }
        if {[lsort -stride 2 $next] eq [lsort -stride 2 $known]} {
            return $known
        }
        set known $next
    }
    error "[dict get $topology name]: the devices do not settle for {$values}"
}

proc zonal::bench::Root {parent net} {
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

proc zonal::bench::Join {parentName first second} {
    upvar 1 $parentName parent
    set first [Root $parent $first]
    set second [Root $parent $second]
    if {$first ne $second} {
        dict set parent $second $first
    }
}

# Value of EXPRESSION for VALUES; the function language reads as Tcl's expr.
proc zonal::bench::function {expression values} {
    return [expr [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]]
}

# Inner stage outputs: gate nets that are no pin and no supply.
proc zonal::bench::stages {topology} {
    variable supplies
    set pins [concat [dict get $topology inputs] [dict get $topology outputs]]
    set nodes {}
    foreach device [dict get $topology devices] {
        set gate [dict get $device gate]
        if {$gate ni $pins && $gate ni $supplies && $gate ni $nodes} {
            lappend nodes $gate
        }
    }
    return $nodes
}

# Every input in every side state in which it switches an output or an inner
# stage.  Each vector is a dict: input, side (the other inputs' values), and
# before and after (the outputs' and stages' values with the input at 0 and
# at 1).  The devices must give every output its function.
proc zonal::bench::vectors {topology} {
    set cell [dict get $topology name]
    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]
    set functions [dict get $topology functions]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "$cell: output $output has no function"
        }
    }
    set nodes [concat $outputs [stages $topology]]

    set vectors {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set side [dict create]
            for {set k 0} {$k < $count} {incr k} {
                dict set side [lindex $others $k] [expr {($code >> ($count - 1 - $k)) & 1}]
            }

            set levels {}
            set passed $nodes
            foreach value {0 1} {
                set values [dict merge $side [dict create $input $value]]
                set joined [Joined $topology $values $input]
                set passed [lmap node $passed {
                    if {$node ni $joined} continue
                    set node
                }]
                set nets [settle $topology $values]
                set level [dict create]
                foreach node $nodes {
                    if {![dict exists $nets $node] || [dict get $nets $node] eq "x"} {
                        error "$cell: net $node is not driven for {$values}"
                    }
                    dict set level $node [dict get $nets $node]
                }
                foreach output $outputs {
                    set expected [function [dict get $functions $output] $values]
                    if {[dict get $level $output] != $expected} {
                        error "$cell: the devices give $output = [dict get $level $output]\
                               for {$values}, but its function gives $expected"
                    }
                }
                lappend levels $level
            }

            lassign $levels before after
            if {$before ne $after} {
                lappend vectors [dict create input $input side $side \
                    before $before after $after passed $passed]
            }
        }
    }
    if {[llength $vectors] == 0} {
        error "$cell: no input switches an output"
    }
    return $vectors
}

# Nets joined to NET through the devices that conduct for VALUES
proc zonal::bench::Joined {topology values net} {
    set known [settle $topology $values]
    set parent [dict create]
    foreach device [dict get $topology devices] {
        set gate [dict get $device gate]
        if {![dict exists $known $gate]} continue
        set on [expr {[dict get $device type] eq "nfet" ? 1 : 0}]
        if {[dict get $known $gate] ne $on} continue
        Join parent [dict get $device drain] [dict get $device source]
    }
    set root [Root $parent $net]
    set out {}
    foreach device [dict get $topology devices] {
        foreach role {drain source} {
            set other [dict get $device $role]
            if {[Root $parent $other] eq $root && $other ni $out} { lappend out $other }
        }
    }
    return $out
}

# Stages that a vector switches and the cell itself drives.  A node that
# only follows the switching input through an open transmission gate is that
# input's own edge, which its driver sets and the cost's delay pays for.
proc zonal::bench::Driven {vector nodes} {
    return [lmap node [Moving $vector $nodes] {
        if {[dict exists $vector passed] && $node in [dict get $vector passed]} continue
        set node
    }]
}

proc zonal::bench::Moving {vector nodes} {
    return [lmap node $nodes {
        if {[dict get $vector before $node] == [dict get $vector after $node]} continue
        set node
    }]
}

proc zonal::bench::Detail {edge cell vector node} {
    return [string tolower ${edge}_${cell}_[Label $vector]_$node]
}

proc zonal::bench::Label {vector} {
    set label [dict get $vector input]
    if {[dict size [dict get $vector side]] > 0} {
        append label _
        dict for {pin value} [dict get $vector side] {
            append label $pin$value
        }
    }
    return [string tolower $label]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

proc zonal::bench::Read {path what} {
    if {[catch {open $path r} channel]} {
        error "$what $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return [regsub -all {\n\+} [string map {\r\n \n} $text] " "]
}

# Fingers of every device of CELL in a CDL schematic as zonal::netlist::cdl
# writes it: device -> list of {model width length}.
proc zonal::bench::fingers {text cell path} {
    set inside 0
    set found 0
    set fingers [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[Xx](.+)_[0-9]+$} [lindex $words 0] -> device]} continue

        set width ""
        set length ""
        foreach word [lrange $words 6 end] {
            regexp -nocase {^w=(\S+)$} $word -> width
            regexp -nocase {^l=(\S+)$} $word -> length
        }
        if {$width eq "" || $length eq ""} {
            error "$path: finger [lindex $words 0] has no w= or no l="
        }
        dict lappend fingers $device [list [lindex $words 5] $width $length]
    }
    if {$found == 0} {
        error "$path holds no subcircuit $cell"
    }
    return $fingers
}

# Capacitance in farads on NODE of CELL: every capacitor of the extracted
# netlist with exactly one end on the node or one of its pieces (NODE__*).
proc zonal::bench::wiring {text cell node} {
    set total 0.0
    set inside 0
    set node [string tolower $node]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first] || [llength $words] < 4} continue

        set ends 0
        foreach net [lrange $words 1 2] {
            set net [string tolower $net]
            if {$net eq $node || [string match ${node}__* $net]} {
                incr ends
            }
        }
        if {$ends == 1} {
            set total [expr {$total + [Value [lindex $words 3]]}]
        }
    }
    return $total
}

# SPICE number with an optional scale suffix.
proc zonal::bench::Value {text} {
    if {[catch {zonal::spice::value $text} value]} {
        error "capacitance \"$text\" is not a number"
    }
    return $value
}

proc zonal::bench::Number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

# ------------------------------------------------------------------------------
# fo4 deck
# ------------------------------------------------------------------------------

proc zonal::bench::Fo4 {cells options} {
    variable reference
    variable fanout

    set files [join [lmap topology $cells {dict get $topology file}] ", "]
    set lines [list \
        "* fo4 bench: drive of every stage against the reference inverter" \
        "* [string repeat = 78]"]
    foreach line [Wrap "Generated by zonal bench fo4 from $files, with sizes from the\
            drawn schematics and wiring from the extracted netlists.  Do not edit."] {
        lappend lines "* $line"
    }

    lappend lines {*}[Ruler Supplies] \
        "vdd    vdd    0  {vdd}" \
        "vload  vload  0  {vdd}"

    lappend lines {*}[Ruler "Input ramps"] \
        "* Unit pulses scaled to VDD.  The control section sets their times, the" \
        "* reference's first and every cell's after it, so that the fixed point of" \
        "* the ramps is found on runs that stop before the cells switch." \
        "vunit_ref  unit_ref  0  pulse(0 1 0 1n 1n 1n 1)" \
        "eramp_ref  ramp_ref  0  unit_ref 0 {vdd}" \
        "vunit      unit      0  pulse(0 1 0 1n 1n 1n 1)" \
        "eramp      ramp      0  unit 0 {vdd}"

    set netlist [list "xref ramp_ref ref_y 0 0 vdd vdd $reference"]
    for {set k 1} {$k <= $fanout} {incr k} {
        lappend netlist "xref_l$k ref_y ref_l$k 0 0 vload vload $reference"
    }
    lappend lines {*}[Ruler "Reference into four copies"] {*}[Align $netlist]

    # The output bound is read from a second copy in the cells' own window,
    # because the same circuit measured in another window differed by time
    # step alone, and a stage equal to the reference came out 2e-5 over it.
    set netlist [list "xbound ramp bound_y 0 0 vdd vdd $reference"]
    for {set k 1} {$k <= $fanout} {incr k} {
        lappend netlist "xbound_l$k bound_y bound_l$k 0 0 vload vload $reference"
    }
    lappend lines {*}[Ruler "Reference in the cells' window"] {*}[Align $netlist]

    set bounds [list [list ref bound_y]]
    set measures {}
    set names {}
    set costs {}
    foreach topology $cells {
        set cell [dict get $topology name]
        if {$cell in $names} {
            error "cell $cell is given twice"
        }
        lappend names $cell
        lappend lines {*}[Cell $topology measures bounds]
        if {[dict get $options -cost]} {
            lappend lines {*}[Cost $topology costs]
        }
    }

    lappend lines {*}[Ruler Control] {*}[Control $names $measures $bounds $options $costs] \
        "" ".end"
    return [join $lines \n]\n
}

proc zonal::bench::Ruler {title} {
    return [list "" "* [string repeat - 78]" "* $title" "* [string repeat - 78]"]
}

proc zonal::bench::Wrap {text} {
    set lines {}
    set line ""
    foreach word [split [regsub -all {\s+} [string trim $text] " "] " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    return [concat $lines [list $line]]
}

# Pads the instance names of each run of element lines to one column.
proc zonal::bench::Align {lines} {
    set out {}
    set run {}
    foreach line [concat $lines [list ""]] {
        if {$line ne "" && ![string match {\**} $line]} {
            lappend run $line
            continue
        }
        if {[llength $run] > 0} {
            set width [tcl::mathfunc::max {*}[lmap item $run {string length [lindex $item 0]}]]
            foreach item $run {
                regexp {^(\S+)\s+(.*)$} $item -> name rest
                lappend out [format "%-*s  %s" $width $name $rest]
            }
            set run {}
        }
        lappend out $line
    }
    return [lrange $out 0 end-1]
}

# One instance per vector, each with its own load, and the reference into
# each inner stage's replica.  Measures and bounds are appended to the
# caller's lists, from which the control section is written.
proc zonal::bench::Cell {topology measuresName boundsName} {
    variable fanout
    variable reference
    upvar 1 $measuresName measures $boundsName bounds

    set cell [dict get $topology name]
    if {![dict exists $topology schematic]} {
        error "$cell: no schematic is given"
    }
    set path [dict get $topology schematic]
    set fingers [fingers [Read $path schematic] $cell $path]
    set wiring ""
    if {[dict exists $topology extracted] && [dict get $topology extracted] ne ""} {
        set wiring [Read [dict get $topology extracted] "extracted netlist"]
    }

    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]
    set stages [stages $topology]
    set nodes [concat $outputs $stages]
    set load [expr {$fanout * [dict get $topology drive]}]

    set lines [Ruler $cell]
    set index 0
    foreach vector [vectors $topology] {
        incr index
        set instance x${cell}_$index
        set input [dict get $vector input]
        set side [dict get $vector side]

        set ports {}
        foreach pin $inputs {
            if {$pin eq $input} {
                lappend ports ramp
            } else {
                lappend ports [expr {[dict get $side $pin] ? "vdd" : "0"}]
            }
        }
        foreach pin $outputs {
            lappend ports [string tolower ${cell}_${index}_$pin]
        }

        set moves [lmap node [Moving $vector $nodes] {
            string cat $node [expr {[dict get $vector after $node] ? " rises then falls" : " falls then rises"}]
        }]
        set with [join [lmap {pin value} $side {string cat "$pin $value"}] ", "]
        lappend lines "" "* $input rises then falls[expr {$with eq "" ? "" : " with $with"}]:\
            [join $moves {, }]"

        set netlist [list "$instance [join $ports] 0 0 vdd vdd $cell"]
        foreach pin $outputs {
            set net [string tolower ${cell}_${index}_$pin]
            for {set k 1} {$k <= $load} {incr k} {
                lappend netlist "x${net}_l$k $net ${net}_l$k 0 0 vload vload $reference"
            }
        }
        lappend lines {*}[Align $netlist]

        foreach node $nodes {
            if {$node in $outputs} {
                set probe [string tolower ${cell}_${index}_$node]
                set bound ref
                # settled levels with the input high, then low again
                foreach level [list [dict get $vector after $node] [dict get $vector before $node]] \
                        at {at_high end} {
                    lappend measures [dict create kind level cell $cell probe $probe \
                        level $level at $at]
                }
            } else {
                set probe [string tolower $instance.$node]
                set bound [string tolower ${cell}_$node]
            }
            if {$node ni [Driven $vector $nodes]} continue
            foreach edge {rise fall} {
                lappend measures [dict create kind edge cell $cell edge $edge \
                    probe $probe bound $bound name [Detail $edge $cell $vector $node]]
            }
        }
    }

    foreach node $stages {
        lappend lines {*}[Replica $topology $node $fingers $wiring]
        lappend bounds [list [string tolower ${cell}_$node] [string tolower rep_${cell}_$node]]
    }
    return $lines
}

# The cost's instances of CELL.  Each vector's switching input is driven
# by a zo_inv_1 from the shared ramp, and the driver and the cell draw from
# a supply of their own, so that the energy that the cell's input takes is
# counted; delays run from the driver's input.  Control lines are appended
# to the caller's list, with a line "print NAME" for every figure.
proc zonal::bench::Cost {topology costsName} {
    variable fanout
    variable reference
    upvar 1 $costsName costs

    set cell [dict get $topology name]
    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]
    set load [expr {$fanout * [dict get $topology drive]}]
    set lines [Ruler "$cell cost: inputs through a driver"]
    foreach vector [vectors $topology] {
        set label [Label $vector]
        set prefix [string tolower cost_${cell}_$label]
        set input [dict get $vector input]
        set side [dict get $vector side]
        set ports {}
        foreach pin $inputs {
            if {$pin eq $input} {
                lappend ports ${prefix}_in
            } else {
                lappend ports [expr {[dict get $side $pin] ? "vdd" : "0"}]
            }
        }
        foreach pin $outputs {
            lappend ports [string tolower ${prefix}_$pin]
        }

        set netlist [list \
            "v${prefix} ${prefix}_vdd 0 {vdd}" \
            "x${prefix}_driver ramp ${prefix}_in 0 0 ${prefix}_vdd ${prefix}_vdd $reference" \
            "x$prefix [join $ports] 0 0 ${prefix}_vdd ${prefix}_vdd $cell"]
        foreach pin $outputs {
            set net [string tolower ${prefix}_$pin]
            for {set j 1} {$j <= $load} {incr j} {
                lappend netlist "x${net}_l$j $net ${net}_l$j 0 0 vload vload $reference"
            }
        }
        lappend lines "" "* $input through a driver[expr {[dict size $side] ? " with [join [lmap {pin value} $side {string cat "$pin $value"}] {, }]" : ""}]" \
            {*}[Align $netlist]

        # The ramp rising switches the cell's input low, so the outputs go
        # from their levels with the input high to those with it low.  Each
        # settled state's own leakage is taken off the supply's charge.
        set energy [string tolower energy_${cell}_$label]
        lappend costs \
            "meas tran ${prefix}_charge integ i(v$prefix) from=\$&start to=\$&end > /dev/null" \
            "meas tran ${prefix}_high find i(v$prefix) at=\$&at_high > /dev/null" \
            "meas tran ${prefix}_low find i(v$prefix) at=\$&end > /dev/null" \
            "let $energy = -supply * (${prefix}_charge - ${prefix}_high * (rise_full + hold)\
                - ${prefix}_low * (fall_full + hold)) / 2" \
            "print $energy"
        foreach output [Moving $vector $outputs] {
            set net [string tolower ${prefix}_$output]
            set first [expr {[dict get $vector before $output] ? "rise" : "fall"}]
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            set name [string tolower delay_${cell}_${label}_$output]
            lappend costs \
                "meas tran ${net}_$first trig v(ramp) val=\$&half rise=1\
                    targ v($net) val=\$&half $first=1 > /dev/null" \
                "meas tran ${net}_$second trig v(ramp) val=\$&half fall=1\
                    targ v($net) val=\$&half $second=last > /dev/null" \
                [string tolower "let delay_rise_${cell}_${label}_$output = ${net}_rise"] \
                [string tolower "let delay_fall_${cell}_${label}_$output = ${net}_fall"]
            foreach edge {rise fall} {
                lappend costs [string tolower "print delay_${edge}_${cell}_${label}_$output"]
            }
        }
    }
    return $lines
}

# The reference driving a copy of NODE's fanout gates, one device per drawn
# finger, and the node's wiring, both divided by the stage's drive multiple.
proc zonal::bench::Replica {topology node fingers wiring} {
    variable reference
    set cell [dict get $topology name]
    set drive 1
    if {[dict exists $topology stages $node]} {
        set drive [dict get $topology stages $node]
    }
    set share [expr {1.0 / $drive}]
    set output [string tolower rep_${cell}_$node]

    set devices {}
    set types {}
    foreach device [dict get $topology devices] {
        if {[dict get $device gate] ne $node} continue
        if {![dict exists $fingers [dict get $device name]]} {
            error "$cell: the schematic has no finger of device [dict get $device name]"
        }
        lappend devices $device
        if {[dict get $device type] ni $types} {
            lappend types [dict get $device type]
        }
    }

    # The replica's drains share one free node, as the fanout's own drains
    # swing, so that its gate-drain charge is counted; a fanout of one type
    # keeps its drains on their rail.  The wiring is the extracted netlist's
    # capacitance on the node, read here so that the deck stays fixed.
    set netlist [list "x$output ramp $output 0 0 vdd vdd $reference"]
    set multiplier [expr {$drive == 1 ? "" : " m=[Number $share]"}]
    foreach device $devices {
        set rail [expr {[dict get $device type] eq "nfet" ? "0" : "vload"}]
        set drain [expr {[llength $types] > 1 ? "${output}_d" : $rail}]
        set k 0
        foreach finger [dict get $fingers [dict get $device name]] {
            lassign $finger model width length
            set name [string tolower x${output}_[dict get $device name]_[incr k]]
            lappend netlist "$name $drain $output $rail $rail $model w=$width l=$length$multiplier"
        }
    }
    if {$wiring ne ""} {
        set farads [expr {[wiring $wiring $cell $node] * $share}]
        lappend netlist "c$output $output 0 [Number [expr {$farads * 1e15}]]f"
    }
    return [concat [Ruler "$cell inner stage $node"] [Align $netlist]]
}

# ------------------------------------------------------------------------------
# Control section
# ------------------------------------------------------------------------------

proc zonal::bench::Control {cells measures bounds options {costs {}}} {
    variable tolerance
    set limit [dict get $options -iterations]
    set start [dict get $options -start]

    set ramps [dict get $options -ramps]
    set settled [dict get $options -hold]
    set steps [dict get $options -steps]
    if {[llength $ramps] == 2} {
        # The ramps are given, so the reference's own window is left out.
        lassign $ramps rise fall
        set lines [list \
            ".control" \
            "set rise = $rise" \
            "set fall = $fall" \
            "set count = 0" \
            "set converged = 1" \
            ""]
        set fixed 1
    } else {
        set lines [list \
            ".control" \
            "set rise = $start" \
            "set fall = $start" \
            "set count = 0" \
            "set converged = 0" \
            "" \
            "* fixed point of the ramps" \
            "repeat $limit" \
            "  let next = \$count + 1" \
            "  set count = \"\$&next\"" \
            {*}[Timing "  " $settled 0 $steps] \
            "  tran \$&step \$&end_ref 0 \$&step" \
            {*}[Thresholds "  "] \
            "  [Edge ref_rise ref_y rise]" \
            "  [Edge ref_fall ref_y fall]" \
            "  let rise_error = abs(ref_rise - \$rise) / \$rise" \
            "  let fall_error = abs(ref_fall - \$fall) / \$fall" \
            "  if rise_error <= $tolerance & fall_error <= $tolerance" \
            "    set converged = 1" \
            "    break" \
            "  end" \
            "  set rise = \"\$&ref_rise\"" \
            "  set fall = \"\$&ref_fall\"" \
            "end" \
            ""]
        set fixed 0
    }
    lappend lines \
        "if \$converged = 0" \
        "  echo \"error: the input ramps did not converge in $limit iterations\"" \
        "else" \
        "  * every cell" \
        {*}[Timing "  " $settled $fixed $steps] \
        "  let stop = end + step" \
        "  tran \$&step \$&stop 0 \$&step" \
        {*}[Thresholds "  "] \
        "  let at_high = start + rise_full + hold" \
        "  let ramp_iterations = \$count" \
        "  let ramp_rise_ps = \$rise * 1e12" \
        "  let ramp_fall_ps = \$fall * 1e12" \
        "" \
        "  * bounds"
    foreach bound $bounds {
        lassign $bound name probe
        foreach edge {rise fall} {
            lappend lines "  [Edge bound_${edge}_$name $probe $edge]"
        }
    }

    set details {}
    set index 0
    foreach cell $cells {
        set ratios {rise {} fall {}}
        set levels {1 {} 0 {}}
        lappend lines "" "  * $cell"
        foreach measure $measures {
            if {[dict get $measure cell] ne $cell} continue
            set probe [dict get $measure probe]
            if {[dict get $measure kind] eq "edge"} {
                set edge [dict get $measure edge]
                set name [dict get $measure name]
                lappend lines "  [Edge time_[incr index] $probe $edge]" \
                    "  let $name = time_$index / bound_${edge}_[dict get $measure bound]"
                dict lappend ratios $edge $name
                lappend details $name
            } else {
                lappend lines "  meas tran level_[incr index] find v($probe)\
                    at=\$&[dict get $measure at] > /dev/null"
                dict lappend levels [dict get $measure level] level_$index
            }
        }
        foreach edge {rise fall} {
            lappend lines {*}[worst ${edge}_ratio_$cell [dict get $ratios $edge] max "  "]
        }
        lappend lines \
            {*}[worst high_$cell [dict get $levels 1] min "  "] \
            {*}[worst low_$cell [dict get $levels 0] max "  "] \
            "  let voh_$cell = high_$cell / supply" \
            "  let vol_$cell = low_$cell / supply"
    }

    set printed {}
    if {[llength $costs] > 0} {
        lappend lines "" "  * cost figures" "  let half = 0.5 * supply"
        foreach line $costs {
            if {[string match "print *" $line]} {
                lappend printed [lindex $line 1]
            } else {
                lappend lines "  $line"
            }
        }
    }

    set names [concat {ramp_iterations ramp_rise_ps ramp_fall_ps} [concat {*}[lmap cell $cells {
        list voh_$cell vol_$cell rise_ratio_$cell fall_ratio_$cell
    }]]]
    if {[dict get $options -detail]} {
        lappend names {*}$details
    }
    lappend names {*}$printed
    lappend lines "" "  * figures"
    foreach line [split [zonal::spice::report $names] \n] {
        lappend lines "  $line"
    }
    lappend lines "end" ".endc"
    return $lines
}

# Window times from the ramps: the reference switches first, every cell
# after end_ref, and each level is held for HOLD full ramps.  With FIXED
# ramps the cells switch from the start.  STEPS time steps span the shortest
# full ramp.
proc zonal::bench::Timing {indent hold fixed steps} {
    variable settle
    set lines {
        "let rise_full = $rise / 0.6"
        "let fall_full = $fall / 0.6"
        "let longest = rise_full"
        "let shortest = fall_full"
        "if fall_full > rise_full"
        "  let longest = fall_full"
        "  let shortest = rise_full"
        "end"
        "let hold_ref = SETTLE * longest"
        "let hold = HOLD * longest"
        "let step = shortest / STEPS"
        "let end_ref = longest + 2 * hold_ref + rise_full + fall_full"
        "let start = FIRST"
        "let end = start + 2 * hold + rise_full + fall_full"
        "alter @vunit_ref[pulse] = [ 0 1 $&longest $&rise_full $&fall_full $&hold_ref 1 ]"
        "alter @vunit[pulse] = [ 0 1 $&start $&rise_full $&fall_full $&hold 1 ]"
    }
    set values [list SETTLE $settle HOLD $hold STEPS $steps \
        FIRST [expr {$fixed ? "longest" : "end_ref"}]]
    return [lmap line $lines {string cat $indent [string map $values $line]}]
}

proc zonal::bench::Thresholds {indent} {
    return [list \
        "${indent}let supply = v(vdd)\[0\]" \
        "${indent}let low = 0.2 * supply" \
        "${indent}let high = 0.8 * supply"]
}

# A 20-80 % transition.  The last crossings are taken, so that a glitch
# before the edge is not measured.
proc zonal::bench::Edge {name probe edge} {
    if {$edge eq "rise"} {
        return "meas tran $name trig v($probe) val=\$&low rise=last\
            targ v($probe) val=\$&high rise=last > /dev/null"
    }
    return "meas tran $name trig v($probe) val=\$&high fall=last\
        targ v($probe) val=\$&low fall=last > /dev/null"
}

# Control lines that set NAME to the largest (max) or least (min) of the
# vectors VALUES.
proc zonal::bench::worst {name values sense {indent ""}} {
    if {$sense ni {max min}} {
        error "sense $sense is not max or min"
    }
    if {[llength $values] == 0} {
        error "$name has no value to take the $sense of"
    }
    set lines [list "${indent}let $name = 0 * vector([llength $values])"]
    set k 0
    foreach value $values {
        lappend lines "${indent}let $name\[$k\] = $value"
        incr k
    }
    lappend lines "${indent}let $name = vec$sense\($name\)"
    return $lines
}

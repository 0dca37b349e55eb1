# ==============================================================================
# search.tcl  Candidate memory, trace and the feasibility phase
# ==============================================================================

package require Tcl 8.6
package require zonal::fingers  0.1
package require zonal::topology 0.1
package require zonal::decision 0.1
package require zonal::evaluate 0.1
package require zonal::cost     0.1
package provide zonal::search 0.1

namespace eval zonal::search {
    variable growth   5/4          ;# multiplicative step of the feasibility phase
    variable step     100          ;# finger width step, in 0.0001 um
    variable count    20           ;# growth steps before a cell is given up
    variable screen   1.01         ;# quick ratios up to this go on to the bench's settings
    variable margin   0.001        ;# least share by which a move lowers the cost
    variable percents {8 4 2 1}    ;# relative steps of the descent
    variable columns {
        evaluation phase step move sizes corner verdict reason
        rise_ratio fall_ratio worst_rise worst_fall voh vol
        sleep_w energy_j delay_s area_um2 cost netlist sha256
    }
}

# ------------------------------------------------------------------------------
# Search context
# ------------------------------------------------------------------------------

# A search of CELL in FOLDER under the reference REFERENCE, a dict with
# netlist (its extracted zo_inv_1) and ramps (corner -> {rise fall} in s).
# The context is a dict held by the caller and passed to every step.
proc zonal::search::context {root cell topology template corners reference folder {cells ""} {count ""}} {
    file mkdir $folder
    set models [dict create]
    foreach corner [dict keys $corners] {
        set path [file join $root build models $corner.spice]
        if {![file exists $path]} {
            error "the model subset $path is missing: run make models"
        }
        dict set models $corner $path
    }
    return [dict create root $root cell $cell topology $topology template $template \
        corners $corners models $models reference $reference folder $folder \
        cells $cells memory [dict create] rows {} evaluations 0 count $count]
}

# Canonical text of a decision's sizes, the key of the candidate memory.
proc zonal::search::sizes {decision} {
    set parts {}
    dict for {group size} [dict get $decision groups] {
        set text "$group [dict get $size fingers]x[zonal::fingers::format [dict get $size finger_width]]"
        append text "/[zonal::fingers::format [dict get $size length]]"
        if {[dict exists $size stack] && [dict get $size stack] != 1} {
            append text " stack [dict get $size stack]"
        }
        lappend parts $text
    }
    return [join $parts ", "]
}

# ------------------------------------------------------------------------------
# Evaluation with memory
# ------------------------------------------------------------------------------

# Evaluates DECISION at one of these settings and returns the result dict
# (verdict, reason, figures, build).  quick: tt with the short hold, coarse
# steps and no input drivers, a screen that passes ratios up to 1.01; full:
# tt with the bench's hold, drivers and sleep states; ss: ss with the bench's
# hold.  Each candidate is drawn and extracted once,
# and each setting simulated once.
proc zonal::search::evaluate {contextName decision setting phase step move} {
    upvar 1 $contextName context
    set key [sizes $decision]
    set cell [dict get $context cell]
    set topology [dict get $context topology]

    if {![dict exists $context memory $key]} {
        set index [dict size [dict get $context memory]]
        set count [dict get $context count]
        if {$count ne "" && $index >= $count} {
            return -code error -errorcode {ZONAL COUNT} \
                "the count of $count evaluations is reached"
        }
        set folder [file join [dict get $context folder] [format %04d [incr index]]]
        set entry [dict create folder $folder settings [dict create] index $index]
        if {[catch {zonal::evaluate::build [dict get $context root] $cell $decision $folder \
                [dict get $context cells]} built]} {
            dict set entry failure $built
        } else {
            dict set entry build $built
            set reason [width [dict get $built area] [dict get $topology height] \
                [dict get $context template]]
            if {$reason ne ""} {
                dict set entry failure $reason
            }
        }
        dict set context memory $key $entry
        dict set context evaluations $index
    }
    set entry [dict get $context memory $key]
    if {[dict exists $entry settings $setting]} {
        return [dict get $entry settings $setting]
    }

    set result [dict create verdict rejected reason "" figures {} corner \
        [expr {$setting eq "ss" ? "ss" : "tt"}] sizes $key folder [dict get $entry folder]]
    if {[dict exists $entry failure]} {
        dict set result reason [dict get $entry failure]
    } else {
        set built [dict get $entry build]
        dict set result build $built
        dict set topology schematic [dict get $built schematic]
        dict set topology extracted [dict get $built netlist]
        if {[catch {
            Simulate $context $topology $setting [dict get $entry folder]
        } figures]} {
            dict set result reason "simulation: $figures"
        } else {
            dict set result figures $figures
            Judge result $topology $cell $setting $built
        }
    }

    dict set result index [dict get $entry index]
    dict set context memory $key settings $setting $result
    Row context $result $phase $step $move $setting
    return $result
}

proc zonal::search::Simulate {context topology setting folder} {
    set corner [expr {$setting eq "ss" ? "ss" : "tt"}]
    set models [dict get $context models $corner]
    set reference [dict get $context reference]
    set ramps [dict get $reference ramps $corner]
    set hold [expr {$setting eq "quick" ? "" : $zonal::bench::hold}]
    return [zonal::evaluate::simulate [file join $folder $setting] $topology \
        [dict get $reference netlist] $models [dict get $context corners $corner] \
        $ramps [expr {$setting eq "full"}] $hold]
}

# Sets verdict and reason of RESULT from its figures: drive, then levels.
proc zonal::search::Judge {resultName topology cell setting built} {
    upvar 1 $resultName result
    variable screen
    set figures [dict get $result figures]

    # The quick setting differs from the bench's by up to 0.5% either way,
    # so it rejects only what is clearly over the bound.
    set limit [expr {$setting eq "quick" ? $screen : 1.0}]
    set misses [zonal::cost::drive $figures $topology $limit]
    set levels [zonal::cost::levels $figures $cell]
    dict set result misses $misses
    dict set result worst [zonal::cost::worstStage $figures $topology]
    if {$setting eq "full"} {
        dict set result terms [zonal::cost::terms $figures $cell [dict get $built area]]
    }
    if {[llength $misses] > 0} {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap miss $misses {
            list [dict get $miss name] [dict get $miss ratio]
        }]] 0]
        dict set result reason [format "drive: %s %.4g" {*}$worst]
    } elseif {[llength $levels] > 0} {
        dict set result reason "levels: [join [lmap miss $levels {format {%s %.4g} {*}[lrange $miss 0 1]}] {, }]"
    } else {
        dict set result verdict passed
    }
}

# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------

proc zonal::search::Row {contextName result phase step move setting} {
    upvar 1 $contextName context
    set figures [dict get $result figures]
    set cell [dict get $context cell]
    set row [dict create evaluation [dict get $result index] phase $phase step $step \
        move $move sizes [dict get $result sizes] corner $setting \
        verdict [dict get $result verdict] reason [dict get $result reason]]
    foreach {column name} [list rise_ratio rise_ratio_$cell fall_ratio fall_ratio_$cell \
            voh voh_$cell vol vol_$cell] {
        dict set row $column [expr {[dict exists $figures $name] ? [Figure [dict get $figures $name]] : ""}]
    }
    foreach {column edge} {worst_rise rise worst_fall fall} {
        dict set row $column [expr {[dict exists $result worst] ? [lindex [dict get $result worst $edge] 0] : ""}]
    }
    foreach {column term} {sleep_w sleep energy_j energy delay_s delay area_um2 area} {
        dict set row $column [expr {[dict exists $result terms] ? [Figure [dict get $result terms $term]] : ""}]
    }
    if {[dict exists $result build]} {
        dict set row netlist [dict get $result build netlist]
        dict set row sha256 [dict get $result build sha]
        if {[dict get $row area_um2] eq ""} {
            dict set row area_um2 [Figure [dict get $result build area]]
        }
    } else {
        dict set row netlist ""
        dict set row sha256 ""
    }
    dict lappend context rows $row
}

proc zonal::search::Figure {value} {
    return [format %.4g $value]
}

# CSV text of ROWS, with paths relative to ROOT.
proc zonal::search::csv {rows root {order ""}} {
    variable columns
    if {$order eq ""} {
        set order $columns
    }
    set lines [list [join $order ,]]
    foreach row $rows {
        lappend lines [join [lmap column $order {
            set value [expr {[dict exists $row $column] ? [dict get $row $column] : ""}]
            if {$column eq "netlist" && [string first $root/ $value] == 0} {
                set value [string range $value [string length $root/] end]
            }
            Quote $value
        }] ,]
    }
    return [join $lines \n]\n
}

proc zonal::search::Quote {value} {
    if {[regexp {[",\n]} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# ------------------------------------------------------------------------------
# Feasibility phase
# ------------------------------------------------------------------------------

# DECISION with every group of GROUPS grown by one step: the finger width
# times 1.25, rounded up to 0.01 um and held to its band, or one more finger
# when the width is at the band's limit already.
proc zonal::search::grow {decision groups topology template} {
    variable growth
    variable step
    set limits [zonal::topology::limits $template]
    foreach group $groups {
        if {![dict exists $decision groups $group]} {
            error "group $group is not in the decision"
        }
        set size [dict get $decision groups $group]
        set type [dict get $topology groups $group type]
        set band [dict get $limits $type]
        set width [zonal::fingers::units [dict get $size finger_width]]
        if {$width >= $band} {
            dict set size fingers [expr {[dict get $size fingers] + 1}]
        } else {
            lassign [split $growth /] numerator denominator
            set grown [expr {($width * $numerator + $denominator * $step - 1) / ($denominator * $step) * $step}]
            dict set size finger_width [zonal::fingers::text [expr {min($grown, $band)}]]
        }
        dict set decision groups $group $size
    }
    return $decision
}

# Runs the phase from START and returns a dict: outcome (feasible or
# infeasible), reason, decision (the first feasible one, or the last one
# tried), steps, best (the tt result with the least worst ratio), and the
# results of the feasible point at full and ss settings.
proc zonal::search::feasibility {contextName start} {
    upvar 1 $contextName context
    variable count
    set topology [dict get $context topology]
    set template [dict get $context template]
    set decision $start
    set move start
    set best ""

    for {set step 0} {$step <= $count} {incr step} {
        set result [evaluate context $decision quick feasibility $step $move]
        if {[dict exists $result worst]} {
            set best [Better $best $result]
        }

        if {[dict get $result verdict] ne "passed" && [llength [Misses $result]] == 0} {
            return [Outcome infeasible [dict get $result reason] $decision $step $best]
        }

        # Every step is checked, so that a cell grown past the taps' reach
        # ends the phase there.
        if {[dict exists $result build]} {
            set failure [zonal::evaluate::drc [dict get $context root] [dict get $result folder]]
            dict lappend context rows [dict create evaluation [dict get $result index] \
                phase feasibility step $step move drc sizes [dict get $result sizes] corner drc \
                verdict [expr {$failure eq "" ? "passed" : "rejected"}] reason $failure]
            if {$failure ne ""} {
                return [Outcome infeasible "drc: $failure" $decision $step $best]
            }
        }

        # ss decides most rise bounds near the limit and full is the
        # costliest deck, so ss goes first.
        if {[dict get $result verdict] eq "passed"} {
            foreach setting {ss full} {
                set result [evaluate context $decision $setting feasibility $step check]
                if {[dict get $result verdict] ne "passed"} break
            }
        }
        if {[dict get $result verdict] eq "passed"} {
            set outcome [Outcome feasible "" $decision $step $best]
            dict set outcome full $result
            dict set outcome ss [evaluate context $decision ss feasibility $step check]
            return $outcome
        }

        set misses [Misses $result]
        if {[llength $misses] == 0} {
            return [Outcome infeasible [dict get $result reason] $decision $step $best]
        }
        if {$step == $count} break
        set groups [zonal::cost::failing $topology $misses]
        set decision [grow $decision $groups $topology $template]
        set move "grow [join $groups { }] ([dict get $result corner])"
    }
    return [Outcome infeasible "still infeasible after $count steps" $decision $count $best]
}

proc zonal::search::Misses {result} {
    return [expr {[dict exists $result misses] ? [dict get $result misses] : {}}]
}

proc zonal::search::Outcome {outcome reason decision step best} {
    return [dict create outcome $outcome reason $reason decision $decision steps $step best $best]
}

# The result with the smaller worst stage ratio, the earlier on a tie.
proc zonal::search::Better {best result} {
    if {$best eq ""} {
        return $result
    }
    set old [Worst $best]
    set new [Worst $result]
    return [expr {$new < $old ? $result : $best}]
}

proc zonal::search::Worst {result} {
    return [expr {max([lindex [dict get $result worst rise] 1], [lindex [dict get $result worst fall] 1])}]
}

# ------------------------------------------------------------------------------
# Width between the block's taps
# ------------------------------------------------------------------------------

# "" when a cell of AREA um^2 and HEIGHT rows fits the run between the block
# flow's taps, or the reason it does not.  A wider cell passes its own checks
# and has no legal place in the block.
proc zonal::search::width {area height template} {
    set key [expr {$height == 1 ? "tap_run_sites" : "tap_run_sites_double"}]
    foreach name [list site_width height $key] {
        if {![dict exists $template $name]} {
            error "template has no param $name"
        }
    }
    if {![string is double -strict $area] || $area <= 0} {
        error "area \"$area\" is not a positive number"
    }
    set row [expr {[dict get $template site_width] * [dict get $template height] * $height}]
    set sites [expr {round($area / $row)}]
    if {abs($sites * $row - $area) > 1e-6} {
        error "area $area um^2 is not a whole number of sites"
    }
    set most [dict get $template $key]
    if {$sites > $most} {
        return "width: $sites sites, past the $most sites between the block's taps"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Descent
# ------------------------------------------------------------------------------

# The free coordinates, {group coordinate} in the topology's order.
proc zonal::search::coordinates {topology} {
    set list {}
    dict for {group size} [dict get $topology groups] {
        foreach coordinate [dict get $size free] {
            lappend list [list $group $coordinate]
        }
    }
    return $list
}

# DECISION moved one step along GROUP's COORDINATE at PERCENT, the smaller
# value first.  A finger count moves by one.  A width or length moves by
# PERCENT of itself snapped to 0.01 um, and at least 0.01 um; a value past a
# floor or the band is held to it, and a move that stays put is left out.
proc zonal::search::neighbours {decision group coordinate percent topology template} {
    variable step
    set limits [zonal::topology::limits $template]
    set size [dict get $decision groups $group]
    set type [dict get $topology groups $group type]
    switch -- $coordinate {
        fingers {
            set value [dict get $size fingers]
            set values [list [expr {$value - 1}] [expr {$value + 1}]]
            set values [lsearch -all -inline -not -exact $values 0]
            return [lmap count $values {dict set decision groups $group fingers $count}]
        }
        width {
            set key finger_width
            set floor [dict get $limits minimumWidth]
            set ceiling [dict get $limits $type]
        }
        length {
            set key length
            set floor [dict get $limits minimumLength]
            set ceiling ""
        }
        default {
            error "group $group: unknown coordinate $coordinate"
        }
    }
    set value [zonal::fingers::units [dict get $size $key]]
    set move [expr {max($step, round($value * $percent / 100.0 / $step) * $step)}]
    set moved {}
    set lower [expr {$value - $move}]
    if {$lower < $floor} {
        set lower $floor
    }
    if {$lower < $value} {
        lappend moved $lower
    }
    set upper [expr {$value + $move}]
    if {$ceiling ne "" && $upper > $ceiling} {
        set upper $ceiling
    }
    if {$upper > $value} {
        lappend moved $upper
    }
    return [lmap units $moved {
        dict set decision groups $group $key [zonal::fingers::text $units]
    }]
}

# DECISION with GROUP as two devices in series, each at twice the finger
# width, or at twice the fingers where that width passes the band.
proc zonal::search::stacked {decision group topology template} {
    set limits [zonal::topology::limits $template]
    set size [dict get $decision groups $group]
    set band [dict get $limits [dict get $topology groups $group type]]
    set width [zonal::fingers::units [dict get $size finger_width]]
    if {2 * $width <= $band} {
        dict set size finger_width [zonal::fingers::text [expr {2 * $width}]]
    } else {
        dict set size fingers [expr {2 * [dict get $size fingers]}]
    }
    dict set size stack 2
    dict set decision groups $group $size
    return $decision
}

# Whether a move from the figures CURRENT to CANDIDATE wins: the cost lower by
# the margin, and for a stack the sleep figure lower by the margin too.
# Returns "" or the reason it does not.
proc zonal::search::wins {current candidate {stack 0}} {
    variable margin
    foreach which {current candidate} {
        foreach key {cost sleep} {
            if {![dict exists [set $which] $key]
                    || ![string is double -strict [dict get [set $which] $key]]} {
                error "the $which point has no $key"
            }
        }
    }
    set bar [expr {[dict get $current cost] * (1 - $margin)}]
    if {[dict get $candidate cost] > $bar} {
        return [format "cost: %.6g, not under %.6g" [dict get $candidate cost] $bar]
    }
    if {$stack} {
        set bar [expr {[dict get $current sleep] * (1 - $margin)}]
        if {[dict get $candidate sleep] > $bar} {
            return [format "sleep: %.4g W, not under %.4g W" [dict get $candidate sleep] $bar]
        }
    }
    return ""
}

# Judges DECISION as a move from CURRENT (a dict of decision, cost and
# sleep): the quick screen, the cost at tt, ss, then signoff's drc, each run
# only when everything before it passed.  Returns CURRENT's successor dict
# with verdict and reason.  A new candidate past the count raises ZONAL
# COUNT.
proc zonal::search::judge {contextName decision current phase step move {stack 0}} {
    upvar 1 $contextName context
    set verdict [dict create verdict rejected reason "" decision $decision]
    try {
        foreach setting {quick full} {
            set result [evaluate context $decision $setting $phase $step $move]
            if {[dict get $result verdict] ne "passed"} {
                dict set verdict reason [dict get $result reason]
                return $verdict
            }
        }
        set terms [dict get $result terms]
        set first [dict get $context first]
        set cost [zonal::cost::cost $terms $first [dict get $context weights]]
        dict set verdict cost $cost
        dict set verdict sleep [dict get $terms sleep]
        dict set verdict terms $terms
        dict set verdict full $result
        set reason [wins $current $verdict $stack]
        if {$reason ne ""} {
            dict set verdict reason $reason
            return $verdict
        }

        set result [evaluate context $decision ss $phase $step $move]
        if {[dict get $result verdict] ne "passed"} {
            dict set verdict reason [dict get $result reason]
            return $verdict
        }
        dict set verdict ss $result
        set failure [zonal::evaluate::drc [dict get $context root] [dict get $result folder]]
        if {$failure ne ""} {
            dict set verdict reason "drc: $failure"
            return $verdict
        }
        dict set verdict verdict accepted
        return $verdict
    } finally {
        if {[info exists result] && [dict exists $result index]} {
            dict lappend context rows [dict create evaluation [dict get $result index] \
                phase $phase step $step move $move sizes [sizes $decision] corner judge \
                verdict [dict get $verdict verdict] reason [dict get $verdict reason] \
                cost [expr {[dict exists $verdict cost] ? [Figure [dict get $verdict cost]] : ""}]]
        }
    }
}

# The descent from the first feasible point FEASIBLE (the phase's outcome),
# with the stacking move after each sweep.  Returns a dict: decision, cost,
# terms, full and ss results of the last accepted point, sweeps, and
# outcome (finished, or unfinished at the count).
proc zonal::search::descent {contextName feasible} {
    upvar 1 $contextName context
    variable percents
    set topology [dict get $context topology]
    set template [dict get $context template]

    set terms [dict get $feasible full terms]
    dict set context first $terms
    set current [dict create decision [dict get $feasible decision] \
        cost [zonal::cost::cost $terms $terms [dict get $context weights]] \
        sleep [dict get $terms sleep] terms $terms full [dict get $feasible full] \
        ss [dict get $feasible ss] outcome finished]
    set tried {}
    set sweep 0

    try {
        foreach percent $percents {
            while 1 {
                incr sweep
                set accepted 0
                foreach coordinate [coordinates $topology] {
                    lassign $coordinate group name
                    foreach decision [neighbours [dict get $current decision] $group $name \
                            $percent $topology $template] {
                        set move "$group $name [Moved [dict get $current decision] $decision $group] ($percent%)"
                        set verdict [judge context $decision $current descent $sweep $move]
                        if {[dict get $verdict verdict] eq "accepted"} {
                            set current [dict merge $current $verdict]
                            set accepted 1
                            break
                        }
                    }
                }

                # each stackable group once
                dict for {group size} [dict get $topology groups] {
                    if {![dict get $size stackable] || $group in $tried} continue
                    lappend tried $group
                    if {[dict get $current decision groups $group stack] != 1} continue
                    set decision [stacked [dict get $current decision] $group $topology $template]
                    set verdict [judge context $decision $current stacking $sweep \
                        "$group stack 2" 1]
                    if {[dict get $verdict verdict] eq "accepted"} {
                        set current [dict merge $current $verdict]
                        set accepted 1
                    }
                }
                if {!$accepted} break
            }
        }
    } trap {ZONAL COUNT} message {
        dict set current outcome unfinished
        dict lappend context rows [dict create evaluation [dict get $context evaluations] \
            phase descent step $sweep move stop sizes [sizes [dict get $current decision]] \
            corner judge verdict unfinished reason $message]
    }
    dict set current sweeps $sweep
    return $current
}

proc zonal::search::Moved {from to group} {
    set old [dict get $from groups $group]
    set new [dict get $to groups $group]
    foreach key {fingers finger_width length} {
        if {[dict get $old $key] ne [dict get $new $key]} {
            return "[dict get $old $key] to [dict get $new $key]"
        }
    }
    return "unchanged"
}

# ------------------------------------------------------------------------------
# Reference and whole search
# ------------------------------------------------------------------------------

# The reference inverter of the decision at REFERENCE, built in FOLDER: its
# netlist and its fixed-point ramps at tt and ss, with the figures of each.
proc zonal::search::reference {root reference corners folder} {
    set template [zonal::config::template [file join $root config template.tcl]]
    set topology [zonal::topology::read [file join $root cells zo_inv_1.tcl] $template]
    set decision [zonal::decision::read [file join $root $reference]]
    zonal::decision::check $decision $topology $template
    set built [zonal::evaluate::build $root zo_inv_1 $decision [file join $folder build]]
    dict set topology schematic [dict get $built schematic]
    dict set topology extracted [dict get $built netlist]
    set result [dict create netlist [dict get $built netlist] build $built ramps [dict create]]
    foreach corner {tt ss} {
        set figures [zonal::evaluate::simulate [file join $folder $corner] $topology \
            [dict get $built netlist] [file join $root build models $corner.spice] \
            [dict get $corners $corner] {} [expr {$corner eq "tt"}]]
        dict set result figures $corner $figures
        dict set result ramps $corner [list \
            [expr {[dict get $figures ramp_rise_ps] * 1e-12}] \
            [expr {[dict get $figures ramp_fall_ps] * 1e-12}]]
    }
    return $result
}

# Sizes CELL (topology at TOPOLOGY, relative to ROOT) under the reference
# decision at REFERENCE: the feasibility phase from its start, then the
# descent with stacking, at most COUNT evaluations.  Writes DECISION (with
# the input hashes) and the trace FOLDER/trace.csv, and returns a dict of
# outcome, evaluations and seconds.  An infeasible cell writes its trace
# and fails.
proc zonal::search::run {root cell topologyPath reference decisionPath folder count} {
    set begun [clock milliseconds]
    set inputs [zonal::decision::inputs $root $topologyPath $reference]
    set template [zonal::config::template [file join $root config template.tcl]]
    set corners [zonal::config::corners [file join $root config corners.tcl]]
    set topology [zonal::topology::read [file join $root $topologyPath] $template]
    dict set topology file $topologyPath

    file delete -force $folder
    file mkdir $folder
    set inverter [reference $root $reference $corners [file join $folder reference]]
    set cells [expr {[file dirname $topologyPath] eq "cells" ? "" :
        [file join $root [file dirname $topologyPath]]}]
    set context [context $root $cell $topology $template $corners $inverter $folder $cells $count]
    dict set context weights [zonal::config::weights [file join $root config weights.tcl]]

    set phase [feasibility context [zonal::decision::start $topology]]
    if {[dict get $phase outcome] ne "feasible"} {
        Trace $context $folder $root
        error "$cell is infeasible after [dict get $phase steps] steps:\
            [dict get $phase reason] (trace in $folder/trace.csv)"
    }
    set result [descent context $phase]
    Trace $context $folder $root

    set decision [dict get $result decision]
    dict set decision source search
    dict set decision inputs $inputs
    file mkdir [file dirname $decisionPath]
    zonal::decision::write $decision $decisionPath $topologyPath
    return [dict create outcome [dict get $result outcome] \
        evaluations [dict get $context evaluations] sweeps [dict get $result sweeps] \
        seconds [expr {([clock milliseconds] - $begun) / 1000.0}] \
        sizes [sizes $decision] cost [dict get $result cost] terms [dict get $result terms]]
}

proc zonal::search::Trace {context folder root} {
    set channel [open [file join $folder trace.csv] w]
    puts -nonewline $channel [csv [dict get $context rows] $root]
    close $channel
}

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
    variable columns {
        evaluation phase step move sizes corner verdict reason
        rise_ratio fall_ratio worst_rise worst_fall voh vol
        sleep_w energy_j delay_s area_um2 netlist sha256
    }
}

# ------------------------------------------------------------------------------
# Search context
# ------------------------------------------------------------------------------

# A search of CELL in FOLDER under the reference REFERENCE, a dict with
# netlist (its extracted zo_inv_1) and ramps (corner -> {rise fall} in s).
# The context is a dict held by the caller and passed to every step.
proc zonal::search::context {root cell topology template corners reference folder {cells ""}} {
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
        cells $cells memory [dict create] rows {} evaluations 0]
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
        set folder [file join [dict get $context folder] [format %04d [incr index]]]
        set entry [dict create folder $folder settings [dict create]]
        if {[catch {zonal::evaluate::build [dict get $context root] $cell $decision $folder \
                [dict get $context cells]} built]} {
            dict set entry failure $built
        } else {
            dict set entry build $built
        }
        dict set context memory $key $entry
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

    dict incr context evaluations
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
    set row [dict create evaluation [dict get $context evaluations] phase $phase step $step \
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
            dict lappend context rows [dict create evaluation [dict get $context evaluations] \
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

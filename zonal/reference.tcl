# ==============================================================================
# reference.tcl  Reference inverter search over the nfet lengths
# ==============================================================================

package require Tcl 8.6
package require zonal::fingers  0.1
package require zonal::topology 0.1
package require zonal::decision 0.1
package require zonal::evaluate 0.1
package require zonal::cost     0.1
package require zonal::search   0.1
package provide zonal::reference 0.1

namespace eval zonal::reference {
    variable lengths  {0.15 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
    variable target   0.5
    variable window   0.01
    variable fingers  20           ;# most pfet fingers tried
    variable memory   {}           ;# balance candidates of the length in hand
    variable rows     {}
    variable columns {
        length pfet reference_um2 threshold leakage_w
        rise_tt_ps fall_tt_ps rise_ss_ps fall_ss_ps
        majn_outcome majn_sizes majn_um2 majn_leakage_w
        majn_rise_tt majn_fall_tt majn_rise_ss majn_fall_ss majn_setting majn_steps
        evaluations seconds reason
    }
}

# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

# zo_inv_1's decision with the nfet at LENGTH and the pfet at FINGERS x WIDTH
# (width in 0.0001 um), the other sizes from START.
proc zonal::reference::candidate {start length fingers width} {
    set decision $start
    dict set decision source reference
    dict set decision groups n length [zonal::fingers::format $length]
    dict set decision groups p fingers $fingers
    dict set decision groups p finger_width [zonal::fingers::text $width]
    return $decision
}

# Finds the pfet that balances the threshold at LENGTH: the fewest fingers
# whose widest finger reaches the window, then the finger width by
# bisection in 0.01 um steps, because the generator refuses an odd multiple
# of 0.005 um.  MEASURE is a command prefix that takes a decision
# and returns its threshold as a share of VDD.  Returns {decision vm}.
proc zonal::reference::balance {start length limits measure} {
    variable target
    variable window
    variable fingers
    set least [dict get $limits minimumWidth]
    set most [dict get $limits pfet]
    set grid $zonal::search::step
    set measure [list ::zonal::reference::Measure $measure]

    # fewest fingers
    set below ""
    for {set count 1} {$count <= $fingers} {incr count} {
        set widest [candidate $start $length $count $most]
        set high [{*}$measure $widest]
        if {$high >= $target - $window} break
        set below [list $count $most $high]
    }
    if {$count > $fingers} {
        error "no pfet of up to $fingers fingers reaches the window at Ln $length:\
               $fingers x [zonal::fingers::text $most] gives [format %.4f $high]"
    }
    if {$high < $target} {
        return [list $widest $high]
    }

    # finger width, with the threshold rising with the width
    set narrow [candidate $start $length $count $least]
    set low [{*}$measure $narrow]
    set ends [list [list $count $least $low] [list $count $most $high]]
    if {$low >= $target} {
        if {$low <= $target + $window} {
            return [list $narrow $low]
        }
        if {$below ne ""} {
            set ends [list $below [list $count $least $low]]
        }
        Refuse $length $ends
    }
    set lower [list $least $low]
    set upper [list $most $high]
    while {[lindex $upper 0] - [lindex $lower 0] > $grid} {
        set middle [expr {([lindex $lower 0] + [lindex $upper 0]) / 2 / $grid * $grid}]
        set value [{*}$measure [candidate $start $length $count $middle]]
        if {$value < $target} {
            set lower [list $middle $value]
        } else {
            set upper [list $middle $value]
        }
    }

    # nearer end of the last bracket; the narrower on a tie
    set best $lower
    if {abs([lindex $upper 1] - $target) < abs([lindex $lower 1] - $target)} {
        set best $upper
    }
    if {abs([lindex $best 1] - $target) > $window} {
        Refuse $length [list [list $count {*}$lower] [list $count {*}$upper]]
    }
    return [list [candidate $start $length $count [lindex $best 0]] [lindex $best 1]]
}

proc zonal::reference::Measure {measure decision} {
    set value [{*}$measure $decision]
    if {![string is double -strict $value]} {
        error "the threshold of [Pfet $decision] um is \"$value\", not a number"
    }
    return $value
}

proc zonal::reference::Refuse {length ends} {
    set names [lmap end $ends {
        lassign $end count width value
        format "%d x %s um at %.4f" $count [zonal::fingers::text $width] $value
    }]
    error "no balanced pfet at Ln $length: the bracket from [lindex $names 0]\
           to [lindex $names 1] VDD holds no threshold within the window"
}

# ------------------------------------------------------------------------------
# One length
# ------------------------------------------------------------------------------

# Balances the reference at LENGTH, measures its bounds at tt and ss, and
# runs zo_majn_1's feasibility phase under it.  Writes FOLDER/result.tcl
# (a dict) and FOLDER/trace.csv, and returns the dict.
proc zonal::reference::length {root length folder} {
    set begun [clock milliseconds]
    file delete -force $folder
    file mkdir $folder
    set template [zonal::config::template [file join $root config template.tcl]]
    set corners [zonal::config::corners [file join $root config corners.tcl]]
    set inverter [Topology $root zo_inv_1 $template]
    set start [zonal::decision::start $inverter]
    set limits [zonal::topology::limits $template]

    variable memory
    variable rows
    set result [dict create length $length reason ""]
    set memory [dict create]
    set rows {}
    set evaluations 0
    try {
        # balance
        set measure [list ::zonal::reference::Threshold $root [file join $folder zo_inv_1] \
            [file join $root build models tt.spice] [dict get $corners tt]]
        lassign [balance $start $length $limits $measure] decision vm
        set evaluations [dict size $memory]
        set entry [dict get $memory [zonal::search::sizes $decision]]
        set built [dict get $entry build]
        dict set result decision $decision
        dict set result threshold $vm
        dict set result area [dict get $built area]
        dict set result pfet [Pfet $decision]

        # bounds and leakage
        set reference [dict create netlist [dict get $built netlist] ramps [dict create]]
        dict set inverter schematic [dict get $built schematic]
        dict set inverter extracted [dict get $built netlist]
        foreach corner {tt ss} {
            set figures [zonal::evaluate::simulate [file join [dict get $entry folder] $corner] \
                $inverter [dict get $built netlist] [file join $root build models $corner.spice] \
                [dict get $corners $corner] {} [expr {$corner eq "tt"}]]
            incr evaluations
            dict set reference ramps $corner [list \
                [expr {[dict get $figures ramp_rise_ps] * 1e-12}] \
                [expr {[dict get $figures ramp_fall_ps] * 1e-12}]]
            dict set result bounds $corner [list [dict get $figures ramp_rise_ps] \
                [dict get $figures ramp_fall_ps]]
            if {$corner eq "tt"} {
                dict set result leakage [lindex [zonal::cost::sleep $figures zo_inv_1] 1]
            }
        }
        set failure [zonal::evaluate::drc $root [dict get $entry folder]]
        if {$failure ne ""} {
            error "the balanced reference fails drc: $failure"
        }

        # zo_majn_1 under it
        set majority [Topology $root zo_majn_1 $template]
        set context [zonal::search::context $root zo_majn_1 $majority $template $corners \
            $reference [file join $folder zo_majn_1]]
        set phase [zonal::search::feasibility context [zonal::decision::start $majority]]
        incr evaluations [dict get $context evaluations]
        foreach row [dict get $context rows] {
            lappend rows [dict merge $row [dict create cell zo_majn_1]]
        }
        dict set result majn [Majority $phase]
    } on error message {
        dict set result reason $message
        if {$evaluations == 0} {
            set evaluations [dict size $memory]
        }
    }
    dict set result evaluations $evaluations
    dict set result seconds [expr {([clock milliseconds] - $begun) / 1000.0}]

    Write [file join $folder result.tcl] "$result\n"
    Write [file join $folder trace.csv] [zonal::search::csv $rows $root \
        [concat cell $zonal::search::columns]]
    return $result
}

# Threshold of DECISION, drawn and extracted in a run folder of its own;
# every candidate is built once.
proc zonal::reference::Threshold {root folder models corner decision} {
    variable memory
    variable rows
    set key [zonal::search::sizes $decision]
    if {[dict exists $memory $key]} {
        return [dict get $memory $key vm]
    }
    set run [file join $folder [format %04d [expr {[dict size $memory] + 1}]]]
    set built [zonal::evaluate::build $root zo_inv_1 $decision $run]
    set vm [zonal::evaluate::threshold [file join $run threshold] [dict get $built netlist] \
        $models $corner]
    dict set memory $key [dict create folder $run build $built vm $vm]
    lappend rows [dict create cell zo_inv_1 evaluation [dict size $memory] phase balance \
        step [dict size $memory] move threshold sizes $key corner tt verdict measured \
        reason [format "threshold %.4f VDD" $vm] area_um2 [format %.4g [dict get $built area]] \
        netlist [dict get $built netlist] sha256 [dict get $built sha]]
    return $vm
}

proc zonal::reference::Topology {root cell template} {
    set topology [zonal::topology::read [file join $root cells $cell.tcl] $template]
    dict set topology file cells/$cell.tcl
    return $topology
}

proc zonal::reference::Pfet {decision} {
    set size [dict get $decision groups p]
    return "[dict get $size fingers] x [zonal::fingers::format [dict get $size finger_width]]"
}

# zo_majn_1's outcome: the first feasible point's sizes, area, leakage and
# ratios, or the best ratios of the phase.
proc zonal::reference::Majority {phase} {
    set outcome [dict create outcome [dict get $phase outcome] reason [dict get $phase reason] \
        steps [dict get $phase steps] sizes [zonal::search::sizes [dict get $phase decision]] \
        decision [dict get $phase decision]]
    if {[dict get $phase outcome] eq "feasible"} {
        set full [dict get $phase full]
        set ss [dict get $phase ss]
        dict set outcome area [dict get $full build area]
        dict set outcome leakage [dict get $full terms sleep]
        dict set outcome ratios [dict create \
            tt [list [lindex [dict get $full worst rise] 1] [lindex [dict get $full worst fall] 1]] \
            ss [list [lindex [dict get $ss worst rise] 1] [lindex [dict get $ss worst fall] 1]]]
        dict set outcome setting bench
    } elseif {[dict get $phase best] ne ""} {
        set best [dict get $phase best]
        dict set outcome sizes [dict get $best sizes]
        dict set outcome ratios [dict create tt [list [lindex [dict get $best worst rise] 1] \
            [lindex [dict get $best worst fall] 1]]]
        dict set outcome setting quick
        if {[dict exists $best build]} {
            dict set outcome area [dict get $best build area]
        }
    }
    return $outcome
}

proc zonal::reference::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

# The length whose reference and zo_majn_1 together take the least area,
# among those under which zo_majn_1 became feasible, then the least summed
# leakage.  RESULTS are the per-length dicts.  Returns the chosen dict.
proc zonal::reference::choose {results} {
    set best ""
    foreach result $results {
        if {![dict exists $result majn outcome]
                || [dict get $result majn outcome] ne "feasible"} continue
        set area [expr {[dict get $result area] + [dict get $result majn area]}]
        set leakage [expr {[dict get $result leakage] + [dict get $result majn leakage]}]
        if {$best eq "" || $area < [lindex $best 0]
                || ($area == [lindex $best 0] && $leakage < [lindex $best 1])} {
            set best [list $area $leakage $result]
        }
    }
    if {$best eq ""} {
        error "zo_majn_1 became feasible under no listed length"
    }
    return [lindex $best 2]
}

# One trace row per length.
proc zonal::reference::summary {results} {
    variable columns
    set lines [list [join $columns ,]]
    foreach result $results {
        set row [dict create length [dict get $result length] reason [dict get $result reason] \
            evaluations [dict get $result evaluations] seconds [format %.0f [dict get $result seconds]]]
        if {[dict exists $result decision]} {
            dict set row pfet [dict get $result pfet]
            dict set row reference_um2 [format %.4g [dict get $result area]]
            dict set row threshold [format %.4f [dict get $result threshold]]
        }
        if {[dict exists $result leakage]} {
            dict set row leakage_w [format %.4g [dict get $result leakage]]
        }
        if {[dict exists $result bounds]} {
            lassign [dict get $result bounds tt] rise fall
            dict set row rise_tt_ps [format %.4g $rise]
            dict set row fall_tt_ps [format %.4g $fall]
            lassign [dict get $result bounds ss] rise fall
            dict set row rise_ss_ps [format %.4g $rise]
            dict set row fall_ss_ps [format %.4g $fall]
        }
        if {[dict exists $result majn]} {
            set majn [dict get $result majn]
            dict set row majn_outcome [dict get $majn outcome]
            dict set row majn_sizes [dict get $majn sizes]
            dict set row majn_steps [dict get $majn steps]
            if {[dict exists $majn setting]} {
                dict set row majn_setting [dict get $majn setting]
            }
            if {[dict exists $majn area]} {
                dict set row majn_um2 [format %.4g [dict get $majn area]]
            }
            if {[dict exists $majn leakage]} {
                dict set row majn_leakage_w [format %.4g [dict get $majn leakage]]
            }
            foreach corner {tt ss} {
                if {[dict exists $majn ratios $corner]} {
                    lassign [dict get $majn ratios $corner] rise fall
                    dict set row majn_rise_$corner [format %.4f $rise]
                    dict set row majn_fall_$corner [format %.4f $fall]
                }
            }
            if {[dict get $result reason] eq ""} {
                dict set row reason [dict get $majn reason]
            }
        }
        lappend lines [join [lmap column $columns {
            zonal::search::Quote [expr {[dict exists $row $column] ? [dict get $row $column] : ""}]
        }] ,]
    }
    return [join $lines \n]\n
}

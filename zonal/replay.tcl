# ==============================================================================
# replay.tcl  One evaluation of a committed sizing decision
# ==============================================================================

package require Tcl 8.6
package require zonal::config   0.1
package require zonal::fingers  0.1
package require zonal::topology 0.1
package require zonal::decision 0.1
package require zonal::evaluate 0.1
package require zonal::cost     0.1
package require zonal::search   0.1
package provide zonal::replay 0.1

namespace eval zonal::replay {
    variable limit 0.02            ;# relative distance of a replayed figure
    variable levels {voh vol}      ;# shares of VDD, compared by difference
    variable reference {
        threshold rise_tt_ps fall_tt_ps rise_ss_ps fall_ss_ps leakage_w reference_um2
    }
    variable settings {
        full {rise_ratio fall_ratio voh vol sleep_w energy_j delay_s area_um2}
        ss   {rise_ratio fall_ratio voh vol}
    }
}

# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------

# Evaluates the decision of CELL at DECISIONPATH in FOLDER and checks, in
# this order: the evaluation, its figures against the committed trace at
# TRACEPATH, the netlists that its decks included, and the decision's input
# hashes.  Every check runs whatever the others gave.  Paths are relative to
# ROOT or absolute.  Returns a dict of messages (empty when the replay
# passed) and figures, each a dict of name, committed, replayed and ratio.
proc zonal::replay::run {root cell decisionPath tracePath folder} {
    set root [file normalize $root]
    set folder [file normalize $folder]
    set decisionPath [file join $root $decisionPath]
    set tracePath [file join $root $tracePath]
    set trace [show $root $tracePath]
    file delete -force $folder
    file mkdir $folder
    set messages {}
    set figures {}

    set decision ""
    if {[catch {zonal::decision::read $decisionPath} read]} {
        set unread "the decision [show $root $decisionPath] cannot be read: $read"
    } elseif {[dict get $read cell] ne $cell} {
        set unread "the decision [show $root $decisionPath] is for [dict get $read cell], not $cell"
    } else {
        set decision $read
    }

    # evaluation
    set replayed ""
    if {$decision eq ""} {
        lappend messages "evaluation failed: $unread"
    } elseif {[catch {Evaluate $root $cell $decision $decisionPath $folder} evaluation]} {
        lappend messages "evaluation failed: $evaluation"
    } else {
        set replayed [dict get $evaluation figures]
        lappend messages {*}[dict get $evaluation messages]
    }

    # figures
    if {$decision eq ""} {
        lappend messages "figures: none compared, because $unread"
    } elseif {[catch {committed $cell $decision $tracePath $trace} expected]} {
        lappend messages "figures: $expected"
    } elseif {$replayed eq ""} {
        lappend messages "figures: none compared, because the evaluation failed"
    } else {
        foreach {name value} $expected {
            set again ""
            if {[dict exists $replayed $name]} {
                set again [dict get $replayed $name]
            }
            set absolute [expr {[lindex $name end] in $zonal::replay::levels}]
            set message [compare $name $value $again $trace "" $absolute]
            if {$message ne ""} {
                lappend messages $message
            }
            lappend figures [dict create name $name committed $value replayed $again \
                ratio [Ratio $value $again]]
        }
    }

    # netlists
    lappend messages {*}[netlists $root $folder]

    # inputs
    if {$decision eq ""} {
        lappend messages "stale decision: not checked, because $unread; run make reference size"
    } elseif {[catch {zonal::decision::stale $root $decision} changed]} {
        lappend messages "stale decision: $changed; run make reference size"
    } elseif {[llength $changed] > 0} {
        lappend messages "stale decision: [Series $changed] changed since its search;\
            run make reference size"
    }

    return [dict create messages $messages figures $figures folder $folder]
}

# ------------------------------------------------------------------------------
# Figure comparison
# ------------------------------------------------------------------------------

# "" when REPLAYED lies within LIMIT (a share) of COMMITTED, the value in
# TRACE, or the message that says why not.
# Output levels sit at the rails, where a relative distance measures only
# the solver's noise (a low level of 1e-9 VDD), so with ABSOLUTE the limit
# is a share of VDD instead.
proc zonal::replay::compare {name committed replayed trace {limit ""} {absolute 0}} {
    if {$limit eq ""} {
        set limit $zonal::replay::limit
    }
    if {$committed eq ""} {
        return "$name: $trace gives no committed value"
    }
    if {![string is double -strict $committed]} {
        return "$name: the committed value \"$committed\" in $trace is not a number"
    }
    if {$replayed eq ""} {
        return "$name: the replay gave no value, against $committed committed in $trace"
    }
    if {![string is double -strict $replayed]} {
        return "$name: the replayed value \"$replayed\" is not a number"
    }
    if {$absolute} {
        set distance [expr {abs($replayed - $committed)}]
        set unit "% of VDD"
    } else {
        set distance [Distance $committed $replayed]
        set unit "%"
    }
    if {$distance > $limit} {
        return [format "%s: replayed %.6g against %s committed in %s, %.2f%s apart,\
            past the %g%s limit" $name $replayed $committed $trace [expr {100 * $distance}] \
            $unit [expr {100 * $limit}] $unit]
    }
    return ""
}

# A committed zero is met only by a replayed zero.
proc zonal::replay::Distance {committed replayed} {
    if {$committed == 0} {
        return [expr {$replayed == 0 ? 0.0 : Inf}]
    }
    return [expr {abs($replayed - $committed) / abs($committed)}]
}

proc zonal::replay::Ratio {committed replayed} {
    if {![string is double -strict $committed] || ![string is double -strict $replayed]
            || $committed == 0} {
        return ""
    }
    return [expr {double($replayed) / $committed}]
}

# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

# The replayed figures by name, and messages for candidates that the
# evaluation rejected.
proc zonal::replay::Evaluate {root cell decision decisionPath folder} {
    set corners [zonal::config::corners [file join $root config corners.tcl]]
    if {$cell eq "zo_inv_1"} {
        return [Reference $root $decisionPath $corners $folder]
    }
    return [Cell $root $cell $decision $corners $folder]
}

# zo_inv_1: the threshold at tt, the fixed-point ramps at tt and ss, the
# worst sleep state at tt and the area.
proc zonal::replay::Reference {root decisionPath corners folder} {
    set inverter [zonal::search::reference $root $decisionPath $corners \
        [file join $folder reference]]
    set built [dict get $inverter build]
    set threshold [zonal::evaluate::threshold [file join $folder threshold] \
        [dict get $built netlist] [file join $root build models tt.spice] \
        [dict get $corners tt]]
    set figures [dict create threshold $threshold]
    foreach corner {tt ss} {
        dict set figures rise_${corner}_ps [dict get $inverter figures $corner ramp_rise_ps]
        dict set figures fall_${corner}_ps [dict get $inverter figures $corner ramp_fall_ps]
    }
    dict set figures leakage_w [lindex [zonal::cost::sleep [dict get $inverter figures tt] \
        zo_inv_1] 1]
    dict set figures reference_um2 [dict get $built area]
    return [dict create figures $figures messages {}]
}

# A library cell at the full and ss settings of the search, under the
# reference that its decision names.  The figures are read from the trace
# rows that the evaluation adds, so they are the search's own columns.
proc zonal::replay::Cell {root cell decision corners folder} {
    variable settings
    set inputs [dict create]
    if {[dict exists $decision inputs]} {
        foreach input [dict get $decision inputs] {
            dict set inputs [lindex $input 0] [lindex $input 1]
        }
    }
    if {![dict exists $inputs reference]} {
        error "the decision holds no reference input, so its reference inverter is unknown"
    }
    set topologyPath cells/$cell.tcl
    if {[dict exists $inputs topology]} {
        set topologyPath [dict get $inputs topology]
    }

    set template [zonal::config::template [file join $root config template.tcl]]
    set topology [zonal::topology::read [file join $root $topologyPath] $template]
    dict set topology file $topologyPath
    zonal::decision::check $decision $topology $template
    set inverter [zonal::search::reference $root [dict get $inputs reference] $corners \
        [file join $folder reference]]
    set cells [expr {[file dirname $topologyPath] eq "cells" ? "" :
        [file join $root [file dirname $topologyPath]]}]
    set context [zonal::search::context $root $cell $topology $template $corners $inverter \
        $folder $cells]

    set figures [dict create]
    set messages {}
    foreach {setting columns} $settings {
        set result [zonal::search::evaluate context $decision $setting replay 0 replay]
        if {[dict size [dict get $result figures]] == 0} {
            error "$setting: [dict get $result reason]"
        }
        if {[dict get $result verdict] ne "passed"} {
            lappend messages "evaluation failed: $setting rejected the decision:\
                [dict get $result reason]"
        }
        set row [lindex [dict get $context rows] end]
        foreach column $columns {
            dict set figures "$setting $column" [dict get $row $column]
        }
    }
    return [dict create figures $figures messages $messages]
}

# ------------------------------------------------------------------------------
# Committed figures
# ------------------------------------------------------------------------------

# The committed figures of DECISION by name, in the order of comparison.
proc zonal::replay::committed {cell decision path trace} {
    if {[catch {open $path r} channel]} {
        error "the trace $trace cannot be read"
    }
    set text [read $channel]
    close $channel
    set rows [csv $text $trace]
    if {$cell eq "zo_inv_1"} {
        return [ReferenceRow $rows $decision $trace]
    }
    return [CellRows $rows $decision $trace]
}

# zo_inv_1's trace has one row per nfet length; the row of the decision's
# length must hold the decision's pfet.
proc zonal::replay::ReferenceRow {rows decision trace} {
    variable reference
    Columns $rows [concat length pfet $reference] $trace
    set length [dict get $decision groups n length]
    set units [zonal::fingers::units $length]
    set matching {}
    foreach row $rows {
        if {[catch {zonal::fingers::units [dict get $row length]} value]} {
            error "$trace holds the length \"[dict get $row length]\", which is not a number"
        }
        if {$value == $units} {
            lappend matching $row
        }
    }
    if {[llength $matching] == 0} {
        error "$trace holds no row of nfet length $length"
    }
    if {[llength $matching] > 1} {
        error "$trace holds [llength $matching] rows of nfet length $length"
    }
    set row [lindex $matching 0]

    set size [dict get $decision groups p]
    set pfet "[dict get $size fingers] x [zonal::fingers::format [dict get $size finger_width]]"
    if {![regexp {^\s*([0-9]+)\s*x\s*(\S+)\s*$} [dict get $row pfet] -> fingers width]
            || [catch {zonal::fingers::units $width} widthUnits]
            || $fingers != [dict get $size fingers]
            || $widthUnits != [zonal::fingers::units [dict get $size finger_width]]} {
        error "the row of nfet length $length in $trace has pfet \"[dict get $row pfet]\",\
            not the decision's $pfet"
    }
    return [concat {*}[lmap name $reference {list $name [dict get $row $name]}]]
}

# A searched cell's last accepted point has one row at each of the full and
# ss settings, both passed.
proc zonal::replay::CellRows {rows decision trace} {
    variable settings
    set columns [concat sizes corner verdict [lsort -unique [concat {*}[dict values $settings]]]]
    Columns $rows $columns $trace
    set sizes [zonal::search::sizes $decision]
    set committed {}
    foreach {setting names} $settings {
        set matching [lmap row $rows {
            if {[dict get $row sizes] ne $sizes || [dict get $row corner] ne $setting} continue
            set row
        }]
        if {[llength $matching] == 0} {
            error "$trace holds no $setting row of the sizes \"$sizes\""
        }
        if {[llength $matching] > 1} {
            error "$trace holds [llength $matching] $setting rows of the sizes \"$sizes\""
        }
        set row [lindex $matching 0]
        if {[dict get $row verdict] ne "passed"} {
            error "the $setting row of the sizes \"$sizes\" in $trace has the verdict\
                \"[dict get $row verdict]\", not passed"
        }
        foreach name $names {
            lappend committed "$setting $name" [dict get $row $name]
        }
    }
    return $committed
}

proc zonal::replay::Columns {rows names trace} {
    if {[llength $rows] == 0} {
        error "$trace holds no row"
    }
    set missing [lmap name $names {
        if {[dict exists [lindex $rows 0] $name]} continue
        set name
    }]
    if {[llength $missing] > 0} {
        error "$trace has no column [join $missing {, }]"
    }
}

# Rows of the CSV TEXT as dicts by the header's names.  A quote left open,
# text after a closing quote or a row whose field count differs from the
# header's is an error that names PATH and the line.
proc zonal::replay::csv {text path} {
    set records [Records $text $path]
    if {[llength $records] == 0} {
        error "$path is empty"
    }
    lassign [lindex $records 0] line header
    if {[lsearch -exact $header ""] >= 0 || [llength [lsort -unique $header]] != [llength $header]} {
        error "$path:$line: the header \"[join $header ,]\" has an empty or repeated name"
    }
    set rows {}
    foreach record [lrange $records 1 end] {
        lassign $record line fields
        if {[llength $fields] != [llength $header]} {
            error "$path:$line: [llength $fields] fields, and the header has [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# Each record as {line fields}; blank lines are left out.
proc zonal::replay::Records {text path} {
    set text [string map {\r\n \n} $text]
    set records {}
    set fields {}
    set field ""
    set quoted 0
    set closed 0
    set line 1
    set start 1
    set length [string length $text]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $text $at]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
                if {$char eq "\n"} {
                    incr line
                }
            } elseif {[string index $text $at+1] eq "\""} {
                append field "\""
                incr at
            } else {
                set quoted 0
                set closed 1
            }
            continue
        }
        switch -- $char {
            "\"" {
                if {$field ne "" || $closed} {
                    error "$path:$line: a quote inside an unquoted field"
                }
                set quoted 1
            }
            , {
                lappend fields $field
                set field ""
                set closed 0
            }
            "\n" {
                lappend fields $field
                if {$fields ne [list ""]} {
                    lappend records [list $start $fields]
                }
                set fields {}
                set field ""
                set closed 0
                incr line
                set start $line
            }
            default {
                if {$closed} {
                    error "$path:$line: text after a closing quote"
                }
                append field $char
            }
        }
    }
    if {$quoted} {
        error "$path:$start: a quote is never closed"
    }
    if {$field ne "" || [llength $fields] > 0 || $closed} {
        lappend fields $field
        lappend records [list $start $fields]
    }
    return $records
}

# ------------------------------------------------------------------------------
# Simulated netlists
# ------------------------------------------------------------------------------

# One message for each netlist that a deck in FOLDER included and that
# holds no extracted parasitics.  The model subsets under build/models are
# left out.  A folder where no deck ran fails, so that a replay which
# simulated nothing never passes this check.
proc zonal::replay::netlists {root folder} {
    set models [lmap path [glob -nocomplain -directory [file join $root build models] *.spice] {
        file normalize $path
    }]
    set decks [lsort [Decks $folder]]
    if {[llength $decks] == 0} {
        return [list "netlists: no deck ran in [show $root $folder], so no simulated netlist\
            was checked"]
    }

    set messages {}
    set seen {}
    foreach deck $decks {
        if {[catch {Included $deck} included]} {
            lappend messages "netlists: [show $root $deck]: $included"
            continue
        }
        foreach netlist $included {
            if {$netlist in $models || $netlist in $seen} continue
            lappend seen $netlist
            set reason [extracted $netlist]
            if {$reason ne ""} {
                lappend messages "netlist [show $root $netlist] (included by\
                    [show $root $deck]) $reason"
            }
        }
    }
    if {[llength $seen] == 0} {
        lappend messages "netlists: the decks in [show $root $folder] included no netlist\
            besides the model subsets"
    }
    return $messages
}

# "" when every top subcircuit of the netlist at PATH holds at least one
# capacitor and one resistor, as an rc extraction writes, or the reason.
proc zonal::replay::extracted {path} {
    if {[catch {open $path r} channel]} {
        return "cannot be read"
    }
    set text [read $channel]
    close $channel

    set order {}
    set open {}
    set used {}
    foreach line [split [regsub -all {\n\+} [string map {\r\n \n} $text] " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            lappend order $name
            set count($name,c) 0
            set count($name,r) 0
            lappend open $name
        } elseif {$first eq ".ends"} {
            set open [lrange $open 0 end-1]
        } elseif {[llength $open] > 0} {
            set name [lindex $open end]
            switch -- [string index $first 0] {
                c { incr count($name,c) }
                r { incr count($name,r) }
                x {
                    set parameter [lsearch -glob $words *=*]
                    set last [expr {$parameter < 0 ? [llength $words] - 1 : $parameter - 1}]
                    lappend used [lindex $words $last]
                }
            }
        }
    }
    if {[llength $order] == 0} {
        return "holds no subcircuit"
    }

    set reasons {}
    foreach name $order {
        if {$name in $used} continue
        set lacking {}
        if {$count($name,c) == 0} {
            lappend lacking capacitor
        }
        if {$count($name,r) == 0} {
            lappend lacking resistor
        }
        if {[llength $lacking] > 0} {
            lappend reasons "no [join $lacking { and no }] in subcircuit $name"
        }
    }
    if {[llength $reasons] > 0} {
        return "holds [join $reasons {, }], so it is not an extracted netlist"
    }
    return ""
}

proc zonal::replay::Decks {folder} {
    set decks {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend decks {*}[Decks $path]
        } elseif {[file tail $path] eq "deck.sp"} {
            lappend decks $path
        }
    }
    return $decks
}

# Normalized paths of the files that DECK reads by .include or .lib, and
# those of the decks that its control section sources.
proc zonal::replay::Included {deck {depth 0}} {
    if {$depth > 4} {
        error "sources nest more than four deep"
    }
    if {[catch {open $deck r} channel]} {
        error "cannot be read"
    }
    set text [read $channel]
    close $channel
    set here [file dirname $deck]

    set paths {}
    foreach line [split [regsub -all {\n\+} [string map {\r\n \n} $text] " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc .lib source} && [llength $words] >= 2} {
            set path [file normalize [file join $here [string trim [lindex $words 1] {"'}]]]
            if {$first eq "source"} {
                lappend paths {*}[Included $path [expr {$depth + 1}]]
            } else {
                lappend paths $path
            }
        }
    }
    return $paths
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# The text of the replay report of CELL from RESULT, a dict from run.
proc zonal::replay::report {cell decision trace result} {
    set lines [list "zonal replay of $cell: $decision against $trace" ""]
    lappend lines [format "%-20s %-12s %-12s %s" figure committed replayed ratio]
    foreach figure [dict get $result figures] {
        lappend lines [line $figure]
    }
    lappend lines ""
    set messages [dict get $result messages]
    if {[llength $messages] == 0} {
        lappend lines PASS
    } else {
        lappend lines FAIL {*}$messages
    }
    return [join $lines \n]\n
}

# One figure as a line of the report.
proc zonal::replay::line {figure} {
    lassign [Texts $figure] replayed ratio
    return [format "%-20s %-12s %-12s %s" [dict get $figure name] [dict get $figure committed] \
        $replayed $ratio]
}

# One figure as a sentence for the terminal.
proc zonal::replay::describe {figure} {
    lassign [Texts $figure] replayed ratio
    return "[dict get $figure name]: committed [dict get $figure committed],\
        replayed $replayed, ratio $ratio"
}

proc zonal::replay::Texts {figure} {
    set replayed [dict get $figure replayed]
    if {[string is double -strict $replayed]} {
        set replayed [format %.4g $replayed]
    } elseif {$replayed eq ""} {
        set replayed none
    }
    set ratio none
    if {[dict get $figure ratio] ne ""} {
        set ratio [format %.4f [dict get $figure ratio]]
    }
    return [list $replayed $ratio]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc zonal::replay::show {root path} {
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc zonal::replay::Series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

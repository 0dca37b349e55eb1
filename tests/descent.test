# ==============================================================================
# descent.test  Descent and stacking rules on a modelled cell
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::search 0.1

set cell     zo_descent_case
set topology [zonal::topology::read tests/cases/descent/$cell.tcl $template]
set corners  [zonal::config::corners config/corners.tcl]
set runs     [file join $root build tests descent]
set weights  {sleep 1.0 energy 1.0 delay 1.0 area 0.5}
set ramps    {tt {1e-10 1e-10} ss {1.4e-10 1.4e-10}}

# The context insists on the model subsets, which the stand-ins below never
# read, so empty files keep this test independent of `make models`.
file delete -force $runs
set searchRoot [file join $runs root]
file mkdir [file join $searchRoot build models]
foreach corner [dict keys $corners] {
    writeFile [file join $searchRoot build models $corner.spice] ""
}

# ------------------------------------------------------------------------------
# Cost model
# ------------------------------------------------------------------------------

# Drive bounds are the least effective width of each network, in um.
# Points override the model's figures of one candidate, by the memory's
# key; drop and garble name figures to leave out or spoil.
proc landscape {args} {
    global model drawn simulated checked
    set model [dict merge {rise 0.62 fall 0.2 points {} drop {} garble {}} $args]
    set drawn [dict create]
    set simulated {}
    set checked {}
}

# The model's figures of DECISION: rise, fall, sleep, energy, delay, sites.
# A stack of two halves the drive, and the leakage falls with its square.
proc modelled {decision} {
    global model topology
    set drive {nfet 0.0 pfet 0.0}
    set leakage 0.0
    set gate 0.0
    set sites 2
    dict for {group size} [dict get $decision groups] {
        set type [dict get $topology groups $group type]
        set total [expr {[dict get $size fingers] * [dict get $size finger_width]}]
        set stack [dict get $size stack]
        set short [expr {0.15 / [dict get $size length]}]
        dict set drive $type [expr {[dict get $drive $type] + $total * $short / $stack}]
        set leakage [expr {$leakage + $total * $short / $stack ** 2}]
        set gate [expr {$gate + $total / $short}]
        incr sites [expr {[dict get $size fingers] * $stack}]
    }
    set rise [expr {[dict get $model rise] / [dict get $drive pfet]}]
    set fall [expr {[dict get $model fall] / [dict get $drive nfet]}]
    set figures [dict create rise $rise fall $fall \
        sleep  [expr {1e-12 * $leakage}] \
        energy [expr {1e-15 * $gate}] \
        delay  [expr {1e-11 * max($rise, $fall)}] \
        sites  $sites]
    set key [zonal::search::sizes $decision]
    if {[dict exists $model points $key]} {
        set figures [dict merge $figures [dict get $model points $key]]
    }
    return $figures
}

# Terms that cost SHARE less than the first point FIRST, with its area.
# Only the energy moves, so the share is exact under any weights.
proc cheaper {first share} {
    global weights
    set terms [modelled $first]
    set total [tcl::mathop::+ {*}[dict values $weights]]
    set factor [expr {1 - $total * $share / [dict get $weights energy]}]
    return [dict create sleep [dict get $terms sleep] delay [dict get $terms delay] \
        energy [expr {[dict get $terms energy] * $factor}]]
}

# ------------------------------------------------------------------------------
# Stand-ins for drawing, simulation and drc
# ------------------------------------------------------------------------------

# The real evaluate, Judge, Row, judge and descent run on top of these.
proc zonal::evaluate::build {root cell decision folder {cells ""}} {
    global drawn template
    dict set drawn $folder $decision
    set row [expr {[dict get $template site_width] * [dict get $template height]}]
    return [dict create netlist $folder/$cell.spice rc $folder/rc/$cell.spice \
        schematic $folder/$cell.cdl lef $folder/lef/$cell.lef config $folder/zonal.toml \
        area [expr {[dict get [modelled $decision] sites] * $row}] sha [string repeat f 64]]
}

proc zonal::search::Simulate {context topology setting folder} {
    global model drawn simulated
    set decision [dict get $drawn $folder]
    lappend simulated [list $setting [zonal::search::sizes $decision]]
    set values [modelled $decision]
    set cell [dict get $topology name]

    set figures [dict create voh_$cell 0.99 vol_$cell 0.01 \
        rise_ratio_$cell [dict get $values rise] fall_ratio_$cell [dict get $values fall]]
    foreach edge [zonal::bench::edges $topology] {
        dict set figures [dict get $edge name] [dict get $values [dict get $edge edge]]
    }
    if {$setting eq "full"} {
        dict set figures sleep_${cell}_1 [expr {[dict get $values sleep] / 2}]
        dict set figures sleep_${cell}_2 [dict get $values sleep]
        foreach name [zonal::bench::costNames $topology] {
            switch -glob -- $name {
                energy_*     {dict set figures $name [dict get $values energy]}
                delay_rise_* {dict set figures $name [dict get $values delay]}
                delay_fall_* {dict set figures $name [expr {0.8 * [dict get $values delay]}]}
            }
        }
    }

    foreach pattern [dict get $model drop] {
        set figures [dict filter $figures script {name value} {
            expr {![string match $pattern $name]}
        }]
    }
    foreach pattern [dict get $model garble] {
        foreach name [dict keys $figures $pattern] {
            dict set figures $name n/a
        }
    }
    return $figures
}

proc zonal::evaluate::drc {root folder} {
    global drawn checked
    lappend checked [zonal::search::sizes [dict get $drawn $folder]]
    return ""
}

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

proc searchContext {name {count ""}} {
    global searchRoot cell topology template corners runs weights ramps
    set context [zonal::search::context $searchRoot $cell $topology $template $corners \
        [dict create netlist none ramps $ramps] [file join $runs $name] "" $count]
    dict set context weights $weights
    return $context
}

# The case's decision with SIZES, a dict of group -> FINGERSxWIDTH.
proc decisionOf {sizes} {
    set decision [zonal::decision::start $::topology]
    dict for {group size} $sizes {
        lassign [split $size x] fingers width
        dict set decision groups $group fingers $fingers
        dict set decision groups $group finger_width $width
    }
    return $decision
}

# The phase and the descent from SIZES, in the caller's variable CONTEXT.
proc searchFrom {contextName sizes} {
    upvar 1 $contextName context
    set phase [zonal::search::feasibility context [decisionOf $sizes]]
    if {[dict get $phase outcome] ne "feasible"} {
        error "start {$sizes} is [dict get $phase outcome]: [dict get $phase reason]"
    }
    return [zonal::search::descent context $phase]
}

# Judge rows of the descent and stacking, optionally of one sweep.
proc judged {context {sweep ""}} {
    set rows {}
    foreach row [dict get $context rows] {
        if {[dict get $row corner] ne "judge" || [dict get $row phase] eq "feasibility"} continue
        if {$sweep ne "" && [dict get $row step] != $sweep} continue
        lappend rows $row
    }
    return $rows
}

proc moves {rows} {
    return [lmap row $rows {list [dict get $row move] [dict get $row verdict]}]
}

proc sizesOf {result} {
    return [zonal::search::sizes [dict get $result decision]]
}

# The percent of each sweep, from the move texts.
proc percents {context} {
    set seen [dict create]
    foreach row [judged $context] {
        if {[regexp {\((\d+)%\)$} [dict get $row move] -> percent]} {
            dict lappend seen [dict get $row step] $percent
        }
    }
    return [lmap {sweep list} $seen {list $sweep {*}[lsort -unique $list]}]
}

# "VERDICT: REASON" of SCRIPT's judge, or "error: MESSAGE".
proc outcome {script} {
    if {[catch {uplevel 1 $script} verdict]} {
        return "error: $verdict"
    }
    return "[dict get $verdict verdict]: [dict get $verdict reason]"
}

# n at the floor and p one 8% step above the rise bound: no move or stack
# of the model wins from here.
set local {n 1x0.42 p 1x0.64}

# ------------------------------------------------------------------------------
# Descent
# ------------------------------------------------------------------------------

test descent-start-1 {a start one step above a cheaper feasible point moves there in the first sweep} -body {
    landscape
    set context [searchContext start]
    set result [searchFrom context {n 1x0.42 p 1x0.7}]
    list [lmap row [judged $context] {
        if {[dict get $row verdict] ne "accepted"} continue
        list [dict get $row step] [dict get $row move]
    }] [sizesOf $result] [dict get $result outcome]
} -result {{{1 {p width 0.7 to 0.64 (8%)}}} {n 1x0.42/0.15, p 1x0.64/0.15} finished}

test descent-judge-1 {ss and drc run only for the start and a move that wins on cost} -body {
    landscape
    set context [searchContext judge]
    searchFrom context {n 1x0.42 p 1x0.7}
    list [lmap run $::simulated {
        if {[lindex $run 0] ne "ss"} continue
        lindex $run 1
    }] $::checked
} -result {{{n 1x0.42/0.15, p 1x0.7/0.15} {n 1x0.42/0.15, p 1x0.64/0.15}} {{n 1x0.42/0.15, p 1x0.7/0.15} {n 1x0.42/0.15, p 1x0.64/0.15}}}

test descent-order-1 {the smaller value goes first, and the larger is skipped once the smaller wins} -body {
    landscape
    set context [searchContext order]
    searchFrom context {n 1x0.5 p 2x0.5}
    moves [judged $context 1]
} -result {{{n width 0.5 to 0.46 (8%)} accepted} {{p fingers 2 to 1 (8%)} rejected} {{p fingers 2 to 3 (8%)} rejected} {{p width 0.5 to 0.46 (8%)} accepted} {{n stack 2} rejected}}

test descent-order-2 {a rejected smaller width is followed by the larger} -body {
    landscape
    set context [searchContext larger]
    searchFrom context $local
    moves [judged $context 1]
} -result {{{n width 0.42 to 0.45 (8%)} rejected} {{p fingers 1 to 2 (8%)} rejected} {{p width 0.64 to 0.59 (8%)} rejected} {{p width 0.64 to 0.69 (8%)} rejected} {{n stack 2} rejected}}

test descent-sweeps-1 {a sweep that accepts nothing goes to the next step, and one at 1% ends the search} -body {
    landscape
    set context [searchContext still]
    set result [searchFrom context $local]
    list [percents $context] [dict get $result sweeps] [dict get $result outcome] \
        [lsearch -all -inline -exact [lmap row [judged $context] {dict get $row verdict}] accepted]
} -result {{{1 8} {2 4} {3 2} {4 1}} 4 finished {}}

test descent-sweeps-2 {a sweep that accepts a move is followed by one at the same step} -body {
    landscape
    set context [searchContext again]
    set result [searchFrom context {n 1x0.42 p 1x0.7}]
    list [percents $context] [dict get $result sweeps]
} -result {{{1 8} {2 8} {3 4} {4 2} {5 1}} 5}

# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

test descent-margin-1 {wins asks a cost lower by 0.1%, and a stack a sleep figure lower by 0.1% too} -body {
    set current {cost 2.0 sleep 1e-12}
    set under [expr {2.0 * (1 - 0.000999)}]
    set over  [expr {2.0 * (1 - 0.001001)}]
    list \
        [string match "cost: *" [zonal::search::wins $current [list cost $under sleep 5e-13]]] \
        [zonal::search::wins $current [list cost $over sleep 5e-13]] \
        [zonal::search::wins $current [list cost $over sleep 2e-12]] \
        [string match "sleep: *" [zonal::search::wins $current \
            [list cost 1.0 sleep [expr {1e-12 * (1 - 0.000999)}]] 1]] \
        [zonal::search::wins $current [list cost 1.0 sleep [expr {1e-12 * (1 - 0.001001)}]] 1] \
        [string match "cost: *" [zonal::search::wins $current [list cost $under sleep 5e-13] 1]]
} -result {1 {} {} 1 {} 1}

test descent-margin-2 {a missing or garbled cost or sleep figure is refused by wins} -body {
    list [refusal {zonal::search::wins {cost 2.0 sleep 1e-12} {sleep 1e-12}}] \
        [refusal {zonal::search::wins {cost 2.0 sleep n/a} {cost 1.0 sleep 1e-12}}] \
        [refusal {zonal::search::wins {cost 2.0 sleep 1e-12} {cost 1.0 sleep ""} 1}]
} -result {{the candidate point has no cost} {the current point has no sleep} {the candidate point has no sleep}}

test descent-margin-3 {the descent rejects a move 0.0999% cheaper and accepts one 0.1001% cheaper} -body {
    set start [decisionOf $local]
    landscape points [dict create \
        [zonal::search::sizes [decisionOf {n 1x0.45 p 1x0.64}]] [cheaper $start 0.000999] \
        [zonal::search::sizes [decisionOf {n 1x0.42 p 1x0.69}]] [cheaper $start 0.001001]]
    set context [searchContext margin]
    searchFrom context $local
    set rows [judged $context 1]
    list [moves [lrange $rows 0 3]] [string match "cost: *" [dict get [lindex $rows 0] reason]]
} -result {{{{n width 0.42 to 0.45 (8%)} rejected} {{p fingers 1 to 2 (8%)} rejected} {{p width 0.64 to 0.59 (8%)} rejected} {{p width 0.64 to 0.69 (8%)} accepted}} 1}

# ------------------------------------------------------------------------------
# Stacking
# ------------------------------------------------------------------------------

proc stackRow {context} {
    set row [lsearch -inline -index 1 -exact [lmap row [judged $context] {
        list [dict get $row step] [dict get $row move] [dict get $row verdict] [dict get $row reason]
    }] "n stack 2"]
    return [lreplace $row 3 3 [lindex [split [lindex $row 3] :] 0]]
}

# The stack of the local point with its model terms replaced: the sleep
# figure times SLEEP, the energy times 0.9, and the start's area.
proc stackPoint {sleep} {
    set start [decisionOf $::local]
    set terms [modelled $start]
    set key [zonal::search::sizes [zonal::search::stacked $start n $::topology $::template]]
    return [dict create $key [dict create sites [dict get $terms sites] \
        sleep [expr {[dict get $terms sleep] * $sleep}] \
        energy [expr {[dict get $terms energy] * 0.9}] delay [dict get $terms delay]]]
}

test descent-stack-1 {a stack that lowers the cost but not the sleep figure is refused} -body {
    landscape points [stackPoint 1.0]
    set context [searchContext stackSleep]
    set result [searchFrom context $local]
    list [stackRow $context] [sizesOf $result]
} -result {{1 {n stack 2} rejected sleep} {n 1x0.42/0.15, p 1x0.64/0.15}}

test descent-stack-2 {a stack that lowers the sleep figure but not the cost is refused} -body {
    landscape
    set context [searchContext stackCost]
    set result [searchFrom context $local]
    set figures [modelled [zonal::search::stacked [decisionOf $local] n $topology $template]]
    list [stackRow $context] [sizesOf $result] \
        [expr {[dict get $figures sleep] < [dict get [modelled [decisionOf $local]] sleep]}]
} -result {{1 {n stack 2} rejected cost} {n 1x0.42/0.15, p 1x0.64/0.15} 1}

test descent-stack-3 {a stack that lowers both is kept, and the descent goes on from it} -body {
    landscape points [stackPoint 0.5]
    set context [searchContext stackBoth]
    set result [searchFrom context $local]
    set next [judged $context 2]
    list [stackRow $context] [sizesOf $result] \
        [dict get [lindex $next 0] move] [dict get [lindex $next 0] sizes] \
        [llength [lsearch -all -exact [lmap row [judged $context] {dict get $row move}] "n stack 2"]]
} -result {{1 {n stack 2} accepted {}} {n 2x0.42/0.15 stack 2, p 1x0.64/0.15} {n width 0.42 to 0.45 (8%)} {n 2x0.45/0.15 stack 2, p 1x0.64/0.15} 1}

# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

test descent-count-1 {a new candidate past the count raises ZONAL COUNT, a known one does not} -body {
    landscape
    set context [searchContext countEvaluate 1]
    set start [decisionOf $local]
    zonal::search::evaluate context $start quick descent 0 start
    zonal::search::evaluate context $start full descent 0 start
    set status [catch {
        zonal::search::evaluate context [decisionOf {n 1x0.45 p 1x0.64}] quick descent 1 next
    } message options]
    list $status [dict get $options -errorcode] $message [dict get $context evaluations] \
        [llength $::simulated]
} -result {1 {ZONAL COUNT} {the count of 1 evaluations is reached} 1 2}

test descent-count-2 {a search stopped by the count keeps its last accepted point and says so} -body {
    landscape
    set context [searchContext countSmall 3]
    set result [searchFrom context {n 1x0.5 p 2x0.5}]
    set last [lindex [dict get $context rows] end]
    list [dict get $result outcome] [sizesOf $result] \
        [dict get $last move] [dict get $last verdict] [dict get $last reason] [dict get $last sizes]
} -result {unfinished {n 1x0.46/0.15, p 2x0.5/0.15} stop unfinished {the count of 3 evaluations is reached} {n 1x0.46/0.15, p 2x0.5/0.15}}

test descent-count-3 {a search that needs exactly the count finishes, and one short of it does not} -body {
    landscape
    set context [searchContext countFree]
    set free [searchFrom context {n 1x0.5 p 2x0.5}]
    set needed [dict get $context evaluations]

    landscape
    set context [searchContext countExact $needed]
    set exact [searchFrom context {n 1x0.5 p 2x0.5}]

    landscape
    set context [searchContext countShort [expr {$needed - 1}]]
    set short [searchFrom context {n 1x0.5 p 2x0.5}]
    set accepted [lsearch -inline -all -index 1 -exact [lmap row [judged $context] {
        list [dict get $row sizes] [dict get $row verdict]
    }] accepted]
    list [dict get $free outcome] [dict get $exact outcome] [expr {[sizesOf $exact] eq [sizesOf $free]}] \
        [dict get $short outcome] [expr {[sizesOf $short] eq [lindex $accepted end 0]}] \
        [dict get [lindex [dict get $context rows] end] verdict]
} -result {finished finished 1 unfinished 1 unfinished}

# ------------------------------------------------------------------------------
# Neighbours
# ------------------------------------------------------------------------------

# Values offered along GROUP's COORDINATE from VALUE at PERCENT.
proc offered {group coordinate value percent} {
    global topology template
    set key [dict get {fingers fingers width finger_width length length} $coordinate]
    set decision [zonal::decision::start $topology]
    dict set decision groups $group $key $value
    return [lmap moved [zonal::search::neighbours $decision $group $coordinate $percent \
        $topology $template] {dict get $moved groups $group $key}]
}

test descent-neighbours-1 {a width steps by its percent snapped to 0.01 um} -body {
    list [offered p width 0.7 8] [offered p width 0.7 4] [offered p width 0.7 2] \
        [offered p width 0.56 8] [offered p width 0.57 8]
} -result {{0.64 0.76} {0.67 0.73} {0.69 0.71} {0.52 0.6} {0.52 0.62}}

test descent-neighbours-2 {a width steps by at least 0.01 um} -body {
    list [offered p width 0.45 1] [offered p width 0.7 1] [offered p width 0.48 2]
} -result {{0.44 0.46} {0.69 0.71} {0.47 0.49}}

test descent-neighbours-3 {a width is held to the 0.42 um floor, and at the floor only grows} -body {
    list [offered n width 0.46 8] [offered n width 0.45 8] [offered n width 0.42 8] \
        [offered p width 0.42 8]
} -result {{0.42 0.5} {0.42 0.49} 0.45 0.45}

test descent-neighbours-4 {a width is held to its band, and at the band only shrinks} -body {
    list [offered n width 0.56 8] [offered n width 0.57 8] [offered n width 0.61 8] \
        [offered p width 0.61 8] [offered p width 0.77 8] [offered p width 0.78 8] \
        [offered p width 0.83 8]
} -result {{0.52 0.6} {0.52 0.61} 0.56 {0.56 0.66} {0.71 0.83} {0.72 0.83} 0.76}

test descent-neighbours-5 {a finger count moves by one and never to 0} -body {
    list [offered p fingers 1 8] [offered p fingers 2 8] [offered p fingers 3 1]
} -result {2 {1 3} {2 4}}

test descent-neighbours-6 {a length moves like a width with the 0.15 um floor and no band} -body {
    list [offered n length 0.15 8] [offered n length 0.155 8] [offered n length 0.16 8] \
        [offered n length 2 8] [offered p length 1 8]
} -result {0.16 {0.15 0.165} {0.15 0.17} {1.84 2.16} {0.92 1.08}}

test descent-neighbours-7 {a move leaves every other size as it was} -body {
    set decision [decisionOf {n 1x0.5 p 2x0.7}]
    lmap moved [zonal::search::neighbours $decision p width 8 $topology $template] {
        zonal::search::sizes $moved
    }
} -result {{n 1x0.5/0.15, p 2x0.64/0.15} {n 1x0.5/0.15, p 2x0.76/0.15}}

test descent-neighbours-8 {an unknown coordinate or a garbled size is refused} -body {
    set garbled [decisionOf {n 1xwide p 1x0.42}]
    set decision [decisionOf {n 1x0.42 p 1x0.42}]
    list [refusal {zonal::search::neighbours $decision n depth 8 $topology $template}] \
        [refusal {zonal::search::neighbours $garbled n width 8 $topology $template}]
} -result {{group n: unknown coordinate depth} {"wide" is not a decimal number}}

# ------------------------------------------------------------------------------
# Stack sizes
# ------------------------------------------------------------------------------

proc stackedSize {group size} {
    global topology template
    set decision [decisionOf [dict create $group $size]]
    return [zonal::search::sizes [zonal::search::stacked $decision $group $topology $template]]
}

test descent-stacked-1 {twice the finger width where it fits the band} -body {
    list [stackedSize n 1x0.305] [stackedSize p 1x0.415] [stackedSize p 3x0.3]
} -result {{n 1x0.61/0.15 stack 2, p 1x0.42/0.15} {n 1x0.42/0.15, p 1x0.83/0.15 stack 2} {n 1x0.42/0.15, p 3x0.6/0.15 stack 2}}

test descent-stacked-2 {twice the fingers where twice the width passes the band} -body {
    list [stackedSize n 1x0.31] [stackedSize p 1x0.42] [stackedSize n 3x0.61]
} -result {{n 2x0.31/0.15 stack 2, p 1x0.42/0.15} {n 1x0.42/0.15, p 2x0.42/0.15 stack 2} {n 6x0.61/0.15 stack 2, p 1x0.42/0.15}}

# ------------------------------------------------------------------------------
# Width between the taps
# ------------------------------------------------------------------------------

test descent-width-1 {a single-height cell of 59 sites fits and one of 60 does not} -body {
    list [zonal::search::width 73.8208 1 $template] [zonal::search::width 75.072 1 $template]
} -result {{} {width: 60 sites, past the 59 sites between the block's taps}}

test descent-width-2 {a double-height cell of 29 sites fits and one of 30 does not} -body {
    list [zonal::search::width 72.5696 2 $template] [zonal::search::width 75.072 2 $template]
} -result {{} {width: 30 sites, past the 29 sites between the block's taps}}

test descent-width-3 {a non-positive or garbled area is refused} -body {
    lmap area {0 -1.2512 abc {}} {refusal {zonal::search::width $area 1 $template}}
} -result {{area "0" is not a positive number} {area "-1.2512" is not a positive number} {area "abc" is not a positive number} {area "" is not a positive number}}

test descent-width-4 {an area that is no whole number of sites is refused} -body {
    list [refusal {zonal::search::width 74.4464 1 $template}] \
        [refusal {zonal::search::width 73.8218 1 $template}] \
        [refusal {zonal::search::width 73.8208 2 $template}]
} -result {{area 74.4464 um^2 is not a whole number of sites} {area 73.8218 um^2 is not a whole number of sites} {area 73.8208 um^2 is not a whole number of sites}}

test descent-width-5 {a drawn candidate past the taps is rejected without simulation} -body {
    set wide [decisionOf {n 1x0.45 p 1x0.64}]
    set fits [decisionOf {n 1x0.46 p 1x0.64}]
    landscape points [dict create [zonal::search::sizes $wide] {sites 60} \
        [zonal::search::sizes $fits] {sites 59}]
    set context [searchContext taps]
    set rejected [zonal::search::evaluate context $wide quick descent 1 wide]
    set passed [zonal::search::evaluate context $fits quick descent 1 fits]
    list [dict get $rejected verdict] [dict get $rejected reason] [dict get $passed verdict] \
        [lmap run $::simulated {lindex $run 1}]
} -result {rejected {width: 60 sites, past the 59 sites between the block's taps} passed {{n 1x0.46/0.15, p 1x0.64/0.15}}}

# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

# The judge of one move from the local point, with ARGS spoiling the
# candidate's figures once the point itself has been measured.
proc spoiled {name args} {
    landscape
    set context [searchContext $name]
    set phase [zonal::search::feasibility context [decisionOf $::local]]
    set terms [dict get $phase full terms]
    dict set context first $terms
    set current [dict create decision [dict get $phase decision] \
        cost [zonal::cost::cost $terms $terms $::weights] sleep [dict get $terms sleep]]
    dict set ::model points [zonal::search::sizes [decisionOf {n 1x0.45 p 1x0.64}]] \
        [cheaper [decisionOf $::local] 0.01]
    set ::model [dict merge $::model $args]
    return [outcome {zonal::search::judge context [decisionOf {n 1x0.45 p 1x0.64}] \
        $current descent 1 spoiled}]
}

test descent-figure-1 {the judge of an unspoiled move accepts it} -body {
    spoiled clean
} -result {accepted: }

test descent-figure-2 {a full result without the sleep figure is never accepted} -body {
    spoiled sleepMissing drop {sleep_*}
} -match regexp -result {^(error|rejected): .+$}

test descent-figure-3 {a garbled sleep figure is never accepted} -body {
    spoiled sleepGarbled garble {sleep_*_2}
} -match regexp -result {^(error|rejected): .+$}

test descent-figure-4 {a missing energy figure is never accepted} -body {
    spoiled energyMissing drop {energy_*}
} -match regexp -result {^(error|rejected): .+$}

test descent-figure-5 {a missing drive ratio is never accepted} -body {
    spoiled riseMissing drop {rise_*}
} -match regexp -result {^(error|rejected): .+$}

file delete -force $runs
finish

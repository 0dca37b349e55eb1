# ==============================================================================
# replay.test  Replay of committed decisions against their traces
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

package require zonal::replay 0.1

set runs   [file join $root build tests replay]
set copy   [file join $runs tree]
set trace  doc/traces/zo_inv_1.csv
set sizes  "n 1x0.42/0.15, p 2x0.83/0.15"

file delete -force $runs
file mkdir $runs

# Writes TEXT to NAME under the test's run folder and returns the path.
proc runFile {name text} {
    set path [file join $::runs $name]
    file mkdir [file dirname $path]
    return [writeFile $path $text]
}

proc appendLine {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

# ------------------------------------------------------------------------------
# Figure comparison
# ------------------------------------------------------------------------------

test replay-compare-1 {2.01% apart fails, with the committed value below and above the replayed one} -body {
    list [zonal::replay::compare delay_s 100 102.01 t.csv] \
        [zonal::replay::compare delay_s 100 97.99 t.csv]
} -result [list \
    "delay_s: replayed 102.01 against 100 committed in t.csv, 2.01% apart, past the 2% limit" \
    "delay_s: replayed 97.99 against 100 committed in t.csv, 2.01% apart, past the 2% limit"]

test replay-compare-2 {1.99% apart passes in both orders} -body {
    list [zonal::replay::compare delay_s 100 101.99 t.csv] \
        [zonal::replay::compare delay_s 100 98.01 t.csv]
} -result {{} {}}

test replay-compare-3 {a limit given to the comparison holds on both sides} -body {
    list [zonal::replay::compare voh 1 1.049 t.csv 0.05] [zonal::replay::compare voh 1 0.951 t.csv 0.05] \
        [expr {[zonal::replay::compare voh 1 1.051 t.csv 0.05] ne ""}] \
        [expr {[zonal::replay::compare voh 1 0.949 t.csv 0.05] ne ""}]
} -result {{} {} 1 1}

test replay-compare-4 {a committed zero is met only by a replayed zero} -body {
    list [zonal::replay::compare vol 0 0 t.csv] \
        [string match "vol: replayed 1e-09 against 0 committed in t.csv, *" \
            [zonal::replay::compare vol 0 1e-9 t.csv]]
} -result {{} 1}

test replay-compare-6 {a level is compared by its difference in VDD, just past 2% failing in both orders} -body {
    list [zonal::replay::compare "ss vol" 1e-9 2e-8 t.csv "" 1] \
        [zonal::replay::compare "full voh" 1 0.9801 t.csv "" 1] \
        [zonal::replay::compare "full vol" 0.001 0.0211 t.csv "" 1] \
        [zonal::replay::compare "full vol" 0.0211 0.001 t.csv "" 1]
} -result [list {} {} \
    "full vol: replayed 0.0211 against 0.001 committed in t.csv, 2.01% of VDD apart, past the 2% of VDD limit" \
    "full vol: replayed 0.001 against 0.0211 committed in t.csv, 2.01% of VDD apart, past the 2% of VDD limit"]

test replay-compare-5 {a missing or garbled figure on either side fails} -body {
    list [zonal::replay::compare sleep_w "" 1e-12 t.csv] [zonal::replay::compare sleep_w 1e-1x 1e-12 t.csv] \
        [zonal::replay::compare sleep_w 1e-12 "" t.csv] [zonal::replay::compare sleep_w 1e-12 nan? t.csv]
} -result [list "sleep_w: t.csv gives no committed value" \
    "sleep_w: the committed value \"1e-1x\" in t.csv is not a number" \
    "sleep_w: the replay gave no value, against 1e-12 committed in t.csv" \
    "sleep_w: the replayed value \"nan?\" is not a number"]

# ------------------------------------------------------------------------------
# Committed figures
# ------------------------------------------------------------------------------

test replay-trace-1 {zo_inv_1's figures come from the row of its nfet length} -body {
    set decision [zonal::decision::read views/sizing/zo_inv_1.tcl]
    zonal::replay::committed zo_inv_1 $decision $trace $trace
} -result {threshold 0.4914 rise_tt_ps 658.4 fall_tt_ps 1642 rise_ss_ps 1001 fall_ss_ps 2938 leakage_w 2.646e-12 reference_um2 8.758}

test replay-trace-2 {a length with no row, and a row with another pfet, fail} -body {
    set decision [zonal::decision::read views/sizing/zo_inv_1.tcl]
    set short $decision
    dict set short groups n length 0.3
    set wide $decision
    dict set wide groups p fingers 2
    list [refusal {zonal::replay::committed zo_inv_1 $short $trace $trace}] \
        [refusal {zonal::replay::committed zo_inv_1 $wide $trace $trace}]
} -result [list "doc/traces/zo_inv_1.csv holds no row of nfet length 0.3" \
    "the row of nfet length 2 in doc/traces/zo_inv_1.csv has pfet \"1 x 0.83\", not the decision's 2 x 0.83"]

test replay-trace-3 {a missing trace, a quote never closed, a short row and a repeated row fail} -body {
    set decision [zonal::decision::read views/sizing/zo_inv_1.tcl]
    set lines [split [string trim [readFile $trace]] \n]
    set open [runFile open.csv [join [list [lindex $lines 0] "2.0,\"1 x 0.83,8.758"] \n]\n]
    set short [runFile short.csv [join [list [lindex $lines 0] "2.0,1 x 0.83,8.758"] \n]\n]
    set twice [runFile twice.csv [join [linsert $lines end [lindex $lines end]] \n]\n]
    set results {}
    foreach path [list [file join $runs missing.csv] $open $short $twice] {
        lappend results [refusal {zonal::replay::committed zo_inv_1 $decision $path [file tail $path]}]
    }
    set results
} -result [list "the trace missing.csv cannot be read" "open.csv:2: a quote is never closed" \
    "short.csv:2: 3 fields, and the header has 22" "twice.csv holds 2 rows of nfet length 2"]

test replay-trace-4 {a searched cell's figures come from its full and ss rows} -body {
    set decision [zonal::decision::read views/sizing/zo_inv_1.tcl]
    dict set decision cell zo_invs_case
    set path [runFile cell.csv [zonal::search::csv [list \
        [dict create sizes [zonal::search::sizes $decision] corner full verdict passed \
            rise_ratio 0.8 fall_ratio 0.2 voh 1 vol 4e-9 sleep_w 5e-12 energy_j 6e-14 \
            delay_s 7e-10 area_um2 3.754] \
        [dict create sizes [zonal::search::sizes $decision] corner ss verdict passed \
            rise_ratio 0.85 fall_ratio 0.18 voh 1 vol 1e-8] \
        [dict create sizes other corner ss verdict passed rise_ratio 0.5]] /x]]
    zonal::replay::committed zo_invs_case $decision $path cell.csv
} -result {{full rise_ratio} 0.8 {full fall_ratio} 0.2 {full voh} 1 {full vol} 4e-9 {full sleep_w} 5e-12 {full energy_j} 6e-14 {full delay_s} 7e-10 {full area_um2} 3.754 {ss rise_ratio} 0.85 {ss fall_ratio} 0.18 {ss voh} 1 {ss vol} 1e-8}

test replay-trace-5 {a searched cell with no ss row, or a rejected row, fails} -body {
    set decision [zonal::decision::read views/sizing/zo_inv_1.tcl]
    dict set decision cell zo_invs_case
    set key [zonal::search::sizes $decision]
    set full [dict create sizes $key corner full verdict passed rise_ratio 0.8]
    set ss [dict create sizes $key corner ss verdict rejected rise_ratio 1.1]
    set alone [runFile alone.csv [zonal::search::csv [list $full] /x]]
    set rejected [runFile rejected.csv [zonal::search::csv [list $full $ss] /x]]
    list [refusal {zonal::replay::committed zo_invs_case $decision $alone alone.csv}] \
        [refusal {zonal::replay::committed zo_invs_case $decision $rejected rejected.csv}]
} -result [list "alone.csv holds no ss row of the sizes \"n 1x0.42/2, p 1x0.83/0.15\"" \
    "the ss row of the sizes \"n 1x0.42/2, p 1x0.83/0.15\" in rejected.csv has the verdict \"rejected\", not passed"]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set parasitics {* two resistors and two capacitors
.subckt zo_chain_case A Y VGND VNB VPB VPWR
X0 Y__1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y__1 12.5
R1 Y__1 Y__2 20
C0 Y__1 Y__2 1f
C1 Y__2 VGND 2f
.ends}

test replay-netlist-1 {a netlist needs a capacitor and a resistor, either missing fails} -body {
    set onlyCapacitors [runFile c.spice [regsub -all -line {^R.*$} $parasitics ""]]
    set onlyResistors [runFile r.spice [regsub -all -line {^C.*$} $parasitics ""]]
    list [zonal::replay::extracted [runFile rc.spice $parasitics]] \
        [zonal::replay::extracted $onlyCapacitors] [zonal::replay::extracted $onlyResistors]
} -result [list "" \
    "holds no resistor in subcircuit zo_chain_case, so it is not an extracted netlist" \
    "holds no capacitor in subcircuit zo_chain_case, so it is not an extracted netlist"]

test replay-netlist-2 {a missing file, or one with no subcircuit, fails} -body {
    list [zonal::replay::extracted [file join $runs none.spice]] \
        [zonal::replay::extracted [runFile flat.spice "R0 a b 1\nC0 a b 1f\n"]]
} -result {{cannot be read} {holds no subcircuit}}

set nested {* a top subcircuit around an inner one
.subckt zo_inner_case a b g
X1 a g b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt zo_top_case A Y VGND
X9 A Y VGND zo_inner_case
R0 A A__1 10
C0 A__1 Y 1f
.ends}

test replay-netlist-3 {only the top subcircuit is held to parasitics, in both arrangements} -body {
    set bare [regsub -all -line {^[RC].*$} $nested ""]
    set inner [string map {"X1 a g b b" "R1 a b 10\nC1 a b 1f\nX1 a g b b"} $bare]
    list [zonal::replay::extracted [runFile nested.spice $nested]] \
        [zonal::replay::extracted [runFile inner.spice $inner]]
} -result {{} {holds no capacitor and no resistor in subcircuit zo_top_case, so it is not an extracted netlist}}

test replay-netlist-4 {a folder where no deck ran fails} -body {
    file mkdir [file join $runs empty]
    zonal::replay::netlists $root [file join $runs empty]
} -result {{netlists: no deck ran in build/tests/replay/empty, so no simulated netlist was checked}}

test replay-netlist-5 {a deck's netlists and those of the decks it sources are checked, the model subsets are not} -body {
    set cdl [runFile decks/cell.cdl [regsub -all -line {^[RC].*$} $parasitics ""]]
    set rc [runFile decks/cell.spice $parasitics]
    runFile decks/tt/deck.sp "* deck\n.include [file join $root build models tt.spice]\n.include $rc\n.control\nsource sleep.sp\n.endc\n.end\n"
    runFile decks/tt/sleep.sp "* sleep\n.include ../cell.cdl\n.end\n"
    zonal::replay::netlists $root [file join $runs decks]
} -result {{netlist build/tests/replay/decks/cell.cdl (included by build/tests/replay/decks/tt/deck.sp) holds no capacitor and no resistor in subcircuit zo_chain_case, so it is not an extracted netlist}}

# ------------------------------------------------------------------------------
# Replay of a decision that cannot be read
# ------------------------------------------------------------------------------

test replay-run-1 {a decision that cannot be read fails every check} -body {
    set path [runFile broken.tcl "decision zo_inv_1 -source search\nsize n -fingers one\n"]
    set result [zonal::replay::run $root zo_inv_1 $path $trace [file join $runs broken]]
    lmap message [dict get $result messages] {lindex [split $message :] 0}
} -result {{evaluation failed} figures netlists {stale decision}}

# ------------------------------------------------------------------------------
# Replays in a copy of the tree
# ------------------------------------------------------------------------------

# The copy holds the decision of the small inverter with its inputs hashed
# in the copy, and a trace from one evaluation of it there.
proc makeCopy {} {
    global root copy sizes
    file mkdir $copy [file join $copy tests cases] [file join $copy views] [file join $copy build]
    foreach folder {cells config zonal bin signoff} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file copy [file join $root tests cases search] [file join $copy tests cases search]
    file copy [file join $root views sizing] [file join $copy views sizing]
    file copy [file join $root build models] [file join $copy build models]

    set topologyPath tests/cases/search/zo_invs_case.tcl
    set template [zonal::config::template [file join $copy config template.tcl]]
    set corners [zonal::config::corners [file join $copy config corners.tcl]]
    set topology [zonal::topology::read [file join $copy $topologyPath] $template]
    dict set topology file $topologyPath
    set decision [zonal::decision::start $topology]
    dict set decision source search
    dict set decision groups p fingers 2
    dict set decision groups p finger_width 0.83
    dict set decision inputs [zonal::decision::inputs $copy $topologyPath views/sizing/zo_inv_1.tcl]
    zonal::decision::write $decision [file join $copy views sizing zo_invs_case.tcl] $topologyPath

    set folder [file join $copy build size zo_invs_case]
    set inverter [zonal::search::reference $copy views/sizing/zo_inv_1.tcl $corners \
        [file join $folder reference]]
    set context [zonal::search::context $copy zo_invs_case $topology $template $corners \
        $inverter $folder [file join $copy tests cases search]]
    foreach setting {full ss} {
        zonal::search::evaluate context $decision $setting feasibility 0 check
    }
    file mkdir [file join $copy doc traces]
    writeFile [file join $copy doc traces zo_invs_case.csv] \
        [zonal::search::csv [dict get $context rows] $copy]
    return [zonal::search::sizes $decision]
}

proc replayCopy {name {trace doc/traces/zo_invs_case.csv}} {
    global copy
    return [zonal::replay::run $copy zo_invs_case views/sizing/zo_invs_case.tcl $trace \
        [file join $copy build replay $name]]
}

# Appends LINE to PATH in the copy and returns the file's old text.
proc touchCopy {path line} {
    set path [file join $::copy $path]
    set old [readFile $path]
    appendLine $path $line
    return $old
}

test replay-copy-1 {the trace of the small inverter holds its full and ss rows, both passed} -body {
    set ::copySizes [makeCopy]
    set rows [zonal::replay::csv [readFile [file join $copy doc traces zo_invs_case.csv]] trace]
    list $::copySizes [lmap row $rows {list [dict get $row corner] [dict get $row verdict]}]
} -result [list $sizes {{full passed} {ss passed}}]

test replay-copy-2 {the extracted netlist of the copy passes and its CDL fails} -body {
    set built [file join $copy build size zo_invs_case 0001]
    list [zonal::replay::extracted [file join $built zo_invs_case.spice]] \
        [zonal::replay::extracted [file join $built zo_invs_case.cdl]]
} -result {{} {holds no capacitor and no resistor in subcircuit zo_invs_case, so it is not an extracted netlist}}

test replay-copy-3 {a comment added to a file under zonal/ gives the hash message alone} -body {
    set old [touchCopy zonal/cost.tcl "# replay test"]
    set result [replayCopy comment]
    list [dict get $result messages] [llength [dict get $result figures]] \
        [lsort -unique [lmap figure [dict get $result figures] {
            expr {[dict get $figure committed] eq "" ? "empty" : "figure"}
        }]]
} -cleanup {
    writeFile [file join $copy zonal cost.tcl] $old
} -result {{{stale decision: loop zonal changed since its search; run make reference size}} 12 figure}

test replay-copy-4 {a changed topology is refused, and a trace without the decision's rows fails} -body {
    set path [file join $copy doc traces zo_invs_case.csv]
    set lines [split [string trim [readFile $path]] \n]
    writeFile [file join $copy doc traces other.csv] [lindex $lines 0]\n[string map \
        [list $sizes "n 1x0.42/0.15, p 3x0.83/0.15"] [join [lrange $lines 1 end] \n]]\n
    set old [touchCopy tests/cases/search/zo_invs_case.tcl "# replay test"]
    set result [replayCopy topology doc/traces/other.csv]
    dict get $result messages
} -cleanup {
    writeFile [file join $copy tests cases search zo_invs_case.tcl] $old
} -result [list "figures: doc/traces/other.csv holds no full row of the sizes \"$sizes\"" \
    "stale decision: topology tests/cases/search/zo_invs_case.tcl changed since its search; run make reference size"]

test replay-copy-5 {a changed config/ file is refused, and a garbled trace fails} -body {
    set path [file join $copy doc traces zo_invs_case.csv]
    writeFile [file join $copy doc traces garbled.csv] [string map {full,passed full,pass\"ed} [readFile $path]]
    set old [touchCopy config/weights.tcl "# replay test"]
    set result [replayCopy config doc/traces/garbled.csv]
    dict get $result messages
} -cleanup {
    writeFile [file join $copy config weights.tcl] $old
} -result {{figures: doc/traces/garbled.csv:2: a quote inside an unquoted field} {stale decision: config config changed since its search; run make reference size}}

# Runs the copy's own bin/zonal replay, so that a patch to the copy's zonal/
# takes effect, and returns {status lines}.
proc replayCommand {out} {
    global copy
    set status [catch {
        exec [info nameofexecutable] [file join $copy bin zonal] replay zo_invs_case \
            [file join $copy views sizing zo_invs_case.tcl] \
            [file join $copy doc traces zo_invs_case.csv] $out 2>@1
    } output]
    return [list $status [split [string trim $output] \n]]
}

test replay-copy-6 {the unchanged copy passes and writes its report} -body {
    set out [file join $copy build replay zo_invs_case.txt]
    lassign [replayCommand $out] status lines
    set report [split [string trim [readFile $out]] \n]
    list $status [llength $lines] \
        [regexp {^zonal replay zo_invs_case: PASS in [0-9]+ s$} [lindex $lines end]] \
        [llength $report] [lindex $report end]
} -result {0 13 1 17 PASS}

test replay-copy-7 {the pre-extraction fault trips the figure and netlist checks, not only the hash} -body {
    set out [file join $copy build replay fault.txt]
    set path [file join $copy zonal evaluate.tcl]
    set old [readFile $path]
    exec patch -s -p1 -d $copy -i [file join $root tests faults pre_extraction_netlist.patch]
    lassign [replayCommand $out] status lines
    set prefix "zonal replay zo_invs_case: "
    list $status [file exists $out] \
        [lmap name {{full delay_s} {full energy_j}} {
            expr {[lsearch -glob $lines "$prefix$name: replayed *, past the 2% limit"] >= 0}
        }] \
        [lsearch -all -inline -glob $lines "${prefix}netlist *"] \
        [lsearch -all -inline -glob $lines "${prefix}stale decision: *"]
} -cleanup {
    writeFile $path $old
} -result [list 1 0 {1 1} [list \
    "zonal replay zo_invs_case: netlist build/replay/zo_invs_case/reference/build/zo_inv_1.cdl (included by build/replay/zo_invs_case/0001/full/deck.sp) holds no capacitor and no resistor in subcircuit zo_inv_1, so it is not an extracted netlist" \
    "zonal replay zo_invs_case: netlist build/replay/zo_invs_case/0001/zo_invs_case.cdl (included by build/replay/zo_invs_case/0001/full/deck.sp) holds no capacitor and no resistor in subcircuit zo_invs_case, so it is not an extracted netlist"] \
    {{zonal replay zo_invs_case: stale decision: loop zonal changed since its search; run make reference size}}]

finish

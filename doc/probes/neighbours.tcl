# ==============================================================================
# neighbours.tcl  Library cells beside kit neighbours on the cost bench
# ==============================================================================

# Run from the project root after make:
#     tclsh doc/probes/neighbours.tcl > doc/probes/neighbours.txt
#
# The project's parts are the topology and decision readers, the CDL writer,
# the reference's fixed point (zonal::evaluate::simulate with no ramps, as
# zonal::search::reference runs it at tt), the cost instances and measures
# (zonal::bench::Cost), the window (zonal::bench::Timing and Thresholds), the
# sleep circuit (zonal::evaluate::Sleep, SleepControl and Powers), the merge,
# the ngspice runner and parser, and the cost terms (zonal::cost).  The
# probe's own parts are the kit cells' topologies and pin-order wrappers,
# their extraction configuration, the control section of a deck that holds
# only the cost part, the checks on the netlists, and the report.
#
# signoff extract gives a kit cell the parasitics of its [[cell]] entry, and
# "c" without one, so the configuration copy adds an entry with "rc" for
# each kit cell to match the library cells' wire resistance.

if {![file exists zonal/pkgIndex.tcl] || ![file isdirectory views/sizing]} {
    error "run the probe from the project root"
}

lappend auto_path zonal
package require zonal::config
package require zonal::topology
package require zonal::decision
package require zonal::netlist
package require zonal::spice
package require zonal::bench
package require zonal::evaluate
package require zonal::cost
package require zonal::search
package require zonal::replay
package require zonal::liberty

set begun     [clock milliseconds]
set folder    [file normalize build/probes/neighbours]
set models    [file normalize build/models/tt.spice]
set kitLef    [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set tolerance 0.005
set pairs {
    zo_inv_1  sky130_fd_sc_hd__inv_1
    zo_majn_1 sky130_fd_sc_hd__maj3_1
}

# The kit cells in the topology language, with the inner node named as the
# kit's extraction names it.  Each is simulated through a wrapper that puts
# its pins in the library's order.
set kits {
    sky130_fd_sc_hd__inv_1 {
        wrapper  kit_inv_1
        inputs   {A}
        outputs  {Y}
        function {!A}
        devices {
            MN nfet Y A VGND
            MP pfet Y A VPWR
        }
    }
    sky130_fd_sc_hd__maj3_1 {
        wrapper  kit_maj3_1
        inputs   {A B C}
        outputs  {X}
        function {(A&B)|(C&(A|B))}
        devices {
            MN1 nfet a_109_47  A       VGND
            MN2 nfet a_27_47   C       a_109_47
            MN3 nfet a_265_47  A       VGND
            MN4 nfet a_27_47   B       a_265_47
            MN5 nfet a_421_47  C       VGND
            MN6 nfet a_27_47   B       a_421_47
            MP1 pfet a_109_341 A       VPWR
            MP2 pfet a_27_47   C       a_109_341
            MP3 pfet a_265_341 A       VPWR
            MP4 pfet a_27_47   B       a_265_341
            MP5 pfet a_421_341 C       VPWR
            MP6 pfet a_27_47   B       a_421_341
            MN7 nfet X         a_27_47 VGND
            MP7 pfet X         a_27_47 VPWR
        }
    }
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc readText {path} {
    if {[catch {open $path r} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Transistors of subcircuit CELL in TEXT, each {model w l}, sorted.
proc transistors {text cell} {
    set found {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends" || !$inside || ![string match x* $first]} continue
        set parameter [lsearch -glob $words *=*]
        if {$parameter < 2} continue
        set width ""
        set length ""
        foreach word [lrange $words $parameter end] {
            regexp -nocase {^w=(\S+)$} $word -> width
            regexp -nocase {^l=(\S+)$} $word -> length
        }
        if {$width eq "" || $length eq ""} {
            error "$cell: transistor [lindex $words 0] has no w= or no l="
        }
        lappend found [list [lindex $words $parameter-1] \
            [format %.4f [zonal::spice::value $width]] [format %.4f [zonal::spice::value $length]]]
    }
    return [lsort $found]
}

proc ports {text cell} {
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "the netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# A simulated netlist must hold capacitors and resistors, as an rc extraction
# does, and no resistor below 1 ohm.
proc checkMerged {path} {
    set reason [zonal::replay::extracted $path]
    if {$reason ne ""} {
        error "$path $reason"
    }
    foreach line [split [readText $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $words 0]] && [llength $words] >= 4
                && [zonal::spice::value [lindex $words 3]] < 1.0} {
            error "$path holds [lindex $words 0] of [lindex $words 3] ohm, so it is not\
                merged: run make"
        }
    }
}

proc fresh {path source} {
    foreach file [list $path $source] {
        if {![file exists $file]} {
            error "$file is missing: run make"
        }
    }
    if {[file mtime $path] < [file mtime $source]} {
        error "$path is older than $source: run make"
    }
}

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

# The library cell as the committed decision draws it.  The merged netlist
# must hold exactly the transistors of the decision's CDL, and the LEF must
# come from the current drawing.
proc library {cell template} {
    global folder
    set topology [zonal::topology::read cells/$cell.tcl $template]
    set decisionPath views/sizing/$cell.tcl
    set decision [zonal::decision::read $decisionPath]
    zonal::decision::check $decision $topology $template

    set schematic [file join $folder $cell.cdl]
    writeText $schematic [zonal::netlist::cdl $topology $decision]
    set netlist [file normalize build/extracted/$cell.spice]
    checkMerged $netlist
    set drawn [transistors [readText $schematic] $cell]
    set extracted [transistors [readText $netlist] $cell]
    if {$drawn ne $extracted} {
        error "build/extracted/$cell.spice does not hold the transistors of $decisionPath: run make"
    }

    set mag build/draw/$cell/$cell.mag
    set lef build/views/lef/$cell.lef
    fresh $mag $decisionPath
    fresh $lef $mag

    dict set topology schematic $schematic
    dict set topology extracted $netlist
    return [dict create topology $topology decision $decision netlist $netlist \
        area [zonal::liberty::area $lef $cell] sha [zonal::evaluate::sha256 $decisionPath]]
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# Extracts every kit cell with wire resistance, merges the resistors below
# 1 ohm and writes each merged netlist with its wrapper.  SLEEP holds the
# library cell's sleep states by kit cell.
proc kit {sleep} {
    global folder kits kitLef
    set place [file join $folder kit]
    file delete -force $place
    file mkdir $place

    # configuration copy
    set lines {}
    foreach line [split [readText signoff/zonal.toml] \n] {
        if {[regexp {^extracted\s*=} $line]} continue
        lappend lines $line
    }
    foreach cell [dict keys $kits] {
        lappend lines "" {[[cell]]} \
            "name       = \"$cell\"" \
            "layout     = \"\"" \
            "schematic  = \"\"" \
            "lef        = \[\]" \
            "verilog    = \"\"" \
            "parasitics = \"rc\""
    }
    set relative [string range $place [string length [pwd]/] end]
    writeText $relative/zonal.toml [join $lines \n]\n

    if {[catch {
        exec signoff extract $relative/zonal.toml {*}[dict keys $kits] -j 1 \
            --out $relative/extract --to $relative/rc 2>@1
    } message]} {
        error "signoff extract of the kit cells failed: [zonal::evaluate::Last $message]"
    }

    set result [dict create]
    dict for {cell kitCell} $kits {
        set rc [file join $place rc $cell.spice]
        set text [readText $rc]
        if {[lindex [split $text \n] 0] ne "* $cell, extracted by Magic"} {
            error "$rc was not extracted by Magic"
        }
        set merged [zonal::evaluate::merge $text $cell]
        writeText [file join $place merged $cell.spice] $merged\n
        checkMerged [file join $place merged $cell.spice]

        # wrapper in the library's pin order
        set wrapper [dict get $kitCell wrapper]
        set inputs [dict get $kitCell inputs]
        set outputs [dict get $kitCell outputs]
        set order [concat $inputs $outputs VGND VNB VPB VPWR]
        set own [ports $merged $cell]
        if {[lsort $own] ne [lsort $order]} {
            error "$cell has ports {$own}, not those of its topology {$order}"
        }
        set netlist [file join $place $cell.spice]
        writeText $netlist [join [list \
            "* $cell, merged below 1 ohm, with a wrapper in the library's pin order" \
            $merged \
            "" \
            ".subckt $wrapper [join $order]" \
            "xkit [join $own] $cell" \
            ".ends $wrapper"] \n]\n

        set devices {}
        foreach {name type drain gate source} [dict get $kitCell devices] {
            lappend devices [dict create name $name type $type drain $drain gate $gate \
                source $source group $name]
        }
        set count [llength [transistors $merged $cell]]
        if {$count != [llength $devices]} {
            error "$cell holds $count transistors, and its topology [llength $devices]"
        }
        set topology [dict create name $wrapper drive 1 inputs $inputs outputs $outputs \
            functions [dict create [lindex $outputs 0] [dict get $kitCell function]] \
            devices $devices sleep [dict get $sleep $cell] extracted $netlist]
        dict set result $cell [dict create topology $topology \
            area [zonal::liberty::area $kitLef $cell]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Cost bench
# ------------------------------------------------------------------------------

# The cost part of the fo4 deck alone: every vector's driver, cell and load
# on the shared ramp, in the bench's window at the given RAMPS, then the
# sleep states.  Returns the figures by name, as zonal::evaluate::simulate
# gives them.
proc cost {topology reference ramps corner place} {
    global models
    set cell [dict get $topology name]
    set netlist [dict get $topology extracted]
    set lines [list "* neighbours probe: cost bench of $cell"]
    lappend lines {*}[zonal::bench::Ruler Supplies] \
        "vdd    vdd    0  {vdd}" \
        "vload  vload  0  {vdd}"
    lappend lines {*}[zonal::bench::Ruler "Input ramp"] \
        "vunit  unit  0  pulse(0 1 0 1n 1n 1n 1)" \
        "eramp  ramp  0  unit 0 {vdd}"
    set measures {}
    lappend lines {*}[zonal::bench::Cost $topology measures]

    # The reference's window is left out, so its pulse is not altered.
    lassign $ramps rise fall
    set timing [lsearch -all -inline -not -glob \
        [zonal::bench::Timing "" $zonal::bench::hold 1 $zonal::bench::steps] *vunit_ref*]
    set printed {}
    set control {}
    foreach line $measures {
        if {[string match "print *" $line]} {
            lappend printed [lindex $line 1]
        } else {
            lappend control $line
        }
    }
    lassign [zonal::evaluate::SleepControl $topology] sleep names
    lappend lines {*}[zonal::bench::Ruler Control] \
        ".control" \
        "set rise = $rise" \
        "set fall = $fall" \
        {*}$timing \
        "let stop = end + step" \
        "tran \$&step \$&stop 0 \$&step" \
        {*}[zonal::bench::Thresholds ""] \
        "let at_high = start + rise_full + hold" \
        "let half = 0.5 * supply" \
        {*}$control \
        {*}[split [zonal::spice::report $printed] \n] \
        "source sleep.sp" \
        {*}$sleep \
        ".endc" \
        ".end"

    set netlists [list $reference]
    if {[file normalize $netlist] ne [file normalize $reference]} {
        lappend netlists $netlist
    }
    set deck [zonal::bench::standalone [join $lines \n]\n $models [dict get $corner temp] \
        [dict get $corner vdd] $netlists]
    file mkdir $place
    writeText [file join $place sleep.sp] \
        [zonal::evaluate::Sleep $topology $models $corner $netlist]
    set values [zonal::spice::parse [zonal::spice::run $place $deck] [concat $printed $names]]
    return [zonal::evaluate::Powers $values $topology [dict get $corner vdd]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Pin edge, output edge and side inputs of every delay the cost measures.
proc arcs {topology} {
    set cell [dict get $topology name]
    set result [dict create]
    foreach vector [zonal::bench::vectors $topology] {
        set label [zonal::bench::Label $vector]
        set input [dict get $vector input]
        set side [join [lmap {pin value} [dict get $vector side] {string cat "$pin $value"}]]
        foreach output [zonal::bench::Moving $vector [dict get $topology outputs]] {
            set high [dict get $vector before $output]
            foreach edge {rise fall} {
                set pin [expr {($edge eq "rise") == $high ? "fall" : "rise"}]
                set text "$input $pin to $output $edge"
                if {$side ne ""} {
                    append text ", $side"
                }
                dict set result [string tolower delay_${edge}_${cell}_${label}_$output] $text
            }
        }
    }
    return $result
}

proc state {topology name} {
    set index [lindex [split $name _] end]
    set values [lindex [dict get $topology sleep] $index-1]
    return [join [lmap {pin value} $values {string cat "$pin $value"}]]
}

# The four figures with the worst state and arc, in the report's units.
proc figures {values topology area} {
    set cell [dict get $topology name]
    set terms [zonal::cost::terms $values $cell $area]
    lassign [zonal::cost::sleep $values $cell] sleepName
    lassign [zonal::cost::delay $values $cell] delayName
    return [dict create \
        area   $area \
        sleep  [expr {[dict get $terms sleep] * 1e12}] \
        energy [expr {[dict get $terms energy] * 1e15}] \
        delay  [expr {[dict get $terms delay] * 1e12}] \
        state  [state $topology $sleepName] \
        arc    [dict get [arcs $topology] $delayName]]
}

proc ngspice {} {
    catch {exec ngspice --version} text
    if {![regexp {ngspice-(\S+)} $text version]} {
        error "ngspice --version gave no version: [string range $text 0 200]"
    }
    return $version
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set template [zonal::config::template config/template.tcl]
set corner   [dict get [zonal::config::corners config/corners.tcl] tt]
if {![file exists $models]} {
    error "the model subset $models is missing: run make"
}
file delete -force $folder
file mkdir $folder

# library cells
set cells [dict create]
foreach {cell neighbour} $pairs {
    dict set cells $cell [library $cell $template]
}
set reference [dict get $cells zo_inv_1 netlist]

# kit cells, with the library cell's sleep states
set sleep [dict create]
foreach {cell neighbour} $pairs {
    dict set sleep $neighbour [dict get $cells $cell topology sleep]
}
set neighbours [kit $sleep]

# reference ramps at tt
set fixed [zonal::evaluate::simulate [file join $folder reference] \
    [dict get $cells zo_inv_1 topology] $reference $models $corner {} 1]
set ramps [list [expr {[dict get $fixed ramp_rise_ps] * 1e-12}] \
    [expr {[dict get $fixed ramp_fall_ps] * 1e-12}]]

# cost benches
set results [dict create]
foreach {cell neighbour} $pairs {
    foreach {name entry} [list $cell [dict get $cells $cell] $neighbour [dict get $neighbours $neighbour]] {
        set topology [dict get $entry topology]
        set values [cost $topology $reference $ramps $corner [file join $folder $name]]
        dict set results $name [figures $values $topology [dict get $entry area]]
    }
}

# zo_inv_1 through the loop's own full setting
set inverter [dict get $cells zo_inv_1]
set full [zonal::evaluate::simulate [file join $folder zo_inv_1_full] [dict get $inverter topology] \
    $reference $models $corner $ramps 1 $zonal::bench::hold]
set loop [figures $full [dict get $inverter topology] [dict get $inverter area]]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set majority [dict get $cells zo_majn_1 decision]
puts "# Output of tclsh doc/probes/neighbours.tcl > doc/probes/neighbours.txt, run on\
    [ngspice] with zo_majn_1 at [zonal::search::sizes $majority] (views/sizing/zo_majn_1.tcl,\
    source [dict get $majority source], sha256 [string range [dict get $cells zo_majn_1 sha] 0 11])"
puts [format "reference zo_inv_1 at %s (views/sizing/zo_inv_1.tcl), netlist build/extracted/zo_inv_1.spice" \
    [zonal::search::sizes [dict get $inverter decision]]]
puts [format "tt ramps %.1f ps rise, %.1f ps fall (20-80%%), fixed point after %d iterations;\
    hold %d ramps, %d steps a ramp, model subset build/models/tt.spice, %s, one thread" \
    [dict get $fixed ramp_rise_ps] [dict get $fixed ramp_fall_ps] \
    [expr {int([dict get $fixed ramp_iterations])}] $zonal::bench::hold $zonal::bench::steps \
    $zonal::spice::options]
puts "kit cells extracted by signoff extract with parasitics rc (signoff/zonal.toml without\
    its extracted line, with a \[\[cell\]\] entry for each kit cell), merged below 1 ohm"
puts "every input driven by zo_inv_1 from the ramp, the output into 4 zo_inv_1 on their own supply;\
    delay from the driver's input at 50%"

set rows {
    area   "area um^2"  %.3f  ""
    sleep  "sleep pW"   %.3f  state
    energy "energy fJ"  %.2f  ""
    delay  "delay ps"   %.1f  arc
}
foreach {cell neighbour} $pairs {
    set own [dict get $results $cell]
    set kitFigures [dict get $results $neighbour]
    puts ""
    puts [format "%-10s  %-40s  %-40s  %6s" figure $cell $neighbour ratio]
    foreach {key label form note} $rows {
        set texts {}
        foreach entry [list $own $kitFigures] {
            set text [format $form [dict get $entry $key]]
            if {$note ne ""} {
                append text " ([dict get $entry $note])"
            }
            lappend texts $text
        }
        puts [format "%-10s  %-40s  %-40s  %6.3f" $label {*}$texts \
            [expr {[dict get $own $key] / [dict get $kitFigures $key]}]]
    }
}

puts ""
puts "check on zo_inv_1: the probe's cost bench against zonal::evaluate::simulate (full setting)\
    through zonal::cost::terms, on build/extracted/zo_inv_1.spice"
puts [format "%-10s  %12s  %12s  %10s" figure probe loop difference]
set agreed 1
set probe [dict get $results zo_inv_1]
foreach {key label form note} $rows {
    if {$key eq "area"} continue
    set difference [expr {[dict get $probe $key] / [dict get $loop $key] - 1}]
    if {abs($difference) > $tolerance} {
        set agreed 0
    }
    puts [format "%-10s  %12.5g  %12.5g  %9.4f%%" $label [dict get $probe $key] \
        [dict get $loop $key] [expr {100 * $difference}]]
}
foreach key {state arc} {
    if {[dict get $probe $key] ne [dict get $loop $key]} {
        set agreed 0
        puts "the worst $key differs: [dict get $probe $key] against [dict get $loop $key]"
    }
}
if {$agreed} {
    puts [format "the probe and the loop agree within %.1f%%" [expr {100 * $tolerance}]]
} else {
    puts [format "DISAGREEMENT: the probe and the loop differ by more than %.1f%%" \
        [expr {100 * $tolerance}]]
}

puts ""
puts "not run: ss, the drive ratios and levels of the fo4 part, and the cross check on zo_majn_1"
puts [format "run time %.0f s" [expr {([clock milliseconds] - $begun) / 1000.0}]]
if {!$agreed} {
    exit 1
}

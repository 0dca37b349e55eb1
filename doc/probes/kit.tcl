# ==============================================================================
# kit.tcl  Library cells beside the kit's inv_1 and maj3_1
# ==============================================================================

# Runs every cell below, the kit's and the library's, on one bench at each
# corner: inputs are straight ramps at the fixed point of zo_inv_1 into four
# copies of itself, each output drives four zo_inv_1 on their own supply, and
# leakage is read per input state from VPWR and VPB apart.  The netlists are
# those of signoff extract (parasitics rc), and the models the run-time
# subset.  Run from the project root after make:
#     signoff extract signoff/zonal.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__maj3_1
#     tclsh doc/probes/kit.tcl > doc/probes/kit.txt

lappend auto_path zonal
package require zonal::config
package require zonal::spice
package require zonal::liberty

set cells {
    zo_inv_1                {A}     Y  {!A}
    sky130_fd_sc_hd__inv_1  {A}     Y  {!A}
    zo_majn_1               {A B C} Y  {!((A&B)|(C&(A|B)))}
    sky130_fd_sc_hd__maj3_1 {A B C} X  {(A&B)|(B&C)|(A&C)}
}
set corners [zonal::config::corners config/corners.tcl]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

proc ports {cell} {
    set channel [open build/extracted/$cell.spice r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "build/extracted/$cell.spice has no subcircuit $cell"
    }
    return $ports
}

# Instance line of CELL with its pins on the nets of NETS (pin -> net).
proc instance {name cell nets} {
    set line "x$name"
    foreach port [ports $cell] {
        if {![dict exists $nets $port]} {
            error "$cell: no net for port $port"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell"
}

proc header {corner} {
    global corners
    dict with corners $corner {}
    set deck [zonal::spice::header "kit probe $corner" [file normalize build/models/$corner.spice] $temp]
    append deck "\n.param vdd = $vdd\n"
    foreach cell {zo_inv_1 sky130_fd_sc_hd__inv_1 zo_majn_1 sky130_fd_sc_hd__maj3_1} {
        append deck [zonal::spice::netlist build/extracted/$cell.spice] \n
    }
    append deck "vdd vdd 0 {vdd}\nvload vload 0 {vdd}\n"
    return $deck
}

proc loads {net prefix} {
    set lines {}
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines [instance ${prefix}_l$k zo_inv_1 \
            [dict create A $net Y ${prefix}_l${k}_y VGND 0 VNB 0 VPB vload VPWR vload]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------

# One transient of one arc: the input rises at 1 ns and falls at half the
# period, with 20 to 80% times RISE and FALL.  Returns the output's settled
# levels and its 20-80% rise and fall times.
proc arc {corner cell inputs output input side rise fall period name} {
    global corners
    set vdd [dict get $corners $corner vdd]
    set nets [dict create VGND 0 VNB 0 VPB vdd VPWR vdd $output y]
    foreach pin $inputs {
        dict set nets $pin [expr {$pin eq $input ? "ramp" : ([dict get $side $pin] ? "vdd" : "0")}]
    }
    set full_rise [expr {$rise / 0.6}]
    set full_fall [expr {$fall / 0.6}]
    set half [expr {$period / 2}]
    set deck [header $corner]
    append deck "vramp ramp 0 pwl(0 0 1n 0 [expr {1e-9 + $full_rise}] $vdd $half $vdd\
        [expr {$half + $full_fall}] 0 $period 0)\n"
    append deck [instance dut $cell $nets] \n [loads y dut] \n
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set step [expr {min($full_rise, $full_fall) / 50}]
    append deck ".control
tran $step $period 0 $step
meas tran level_a find v(y) at=[expr {$half - 1e-12}]
meas tran level_b find v(y) at=[expr {$period - 1e-12}]
meas tran rise_time trig v(y) val=$low rise=1 targ v(y) val=$high rise=1
meas tran fall_time trig v(y) val=$high fall=1 targ v(y) val=$low fall=1
[zonal::spice::report {level_a level_b rise_time fall_time}]
.endc
.end
"
    set output [zonal::spice::run build/probes/kit/$name $deck]
    return [zonal::spice::parse $output {level_a level_b rise_time fall_time}]
}

# Fixed point of the reference's own output transitions, to 1%.
proc ramps {corner period} {
    set rise 100e-12
    set fall 100e-12
    for {set count 1} {$count <= 5} {incr count} {
        set values [arc $corner zo_inv_1 A Y A {} $rise $fall $period ref_$corner]
        set next_rise [dict get $values rise_time]
        set next_fall [dict get $values fall_time]
        set done [expr {abs($next_rise / $rise - 1) < 0.01 && abs($next_fall / $fall - 1) < 0.01}]
        set rise $next_rise
        set fall $next_fall
        if {$done} {
            return [list $rise $fall $count]
        }
    }
    error "ramps at $corner did not converge in 5 iterations"
}

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

proc leakage {corner cell inputs output} {
    set deck [header $corner]
    set names {}
    set count [llength $inputs]
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set nets [dict create VGND 0 VNB 0 VPB vpb$state VPWR vpwr$state $output y$state]
        set label ""
        foreach pin $inputs bit [split [format %0*b $count $state] ""] {
            dict set nets $pin [expr {$bit ? "vdd" : "0"}]
            append label $bit
        }
        append deck "vpwr$state vpwr$state 0 {vdd}\nvpb$state vpb$state 0 {vdd}\n"
        append deck [instance leak$state $cell $nets] \n
        lappend names vpwr_$label vpb_$label
        set lets($label) $state
    }
    append deck ".control\nop\n"
    foreach {label state} [array get lets] {
        append deck "let vpwr_$label = -i(vpwr$state) * v(vdd) * 1e12\n"
        append deck "let vpb_$label = -i(vpb$state) * v(vdd) * 1e12\n"
    }
    append deck [zonal::spice::report $names] "\n.endc\n.end\n"
    set output [zonal::spice::run build/probes/kit/leak_${cell}_$corner $deck]
    return [zonal::spice::parse $output $names]
}

# Input voltage at which an inverter's output equals its input, as a share
# of VDD.
proc threshold {corner cell} {
    global corners
    set vdd [dict get $corners $corner vdd]
    set deck [header $corner]
    append deck "vin a 0 0\n"
    append deck [instance vm $cell [dict create A a Y y VGND 0 VNB 0 VPB vdd VPWR vdd]] \n
    append deck ".control
dc vin 0 $vdd 1e-4
meas dc crossing find v(a) when v(y)=v(a)
let share = crossing / $vdd
[zonal::spice::report share]
.endc
.end
"
    set output [zonal::spice::run build/probes/kit/vm_${cell}_$corner $deck]
    return [dict get [zonal::spice::parse $output share] share]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

foreach corner [dict keys $corners] {
    set period [expr {$corner eq "tt" ? 20e-9 : 40e-9}]
    lassign [ramps $corner $period] rise fall count
    set bounds [arc $corner zo_inv_1 A Y A {} $rise $fall $period bound_$corner]
    puts [format "corner %s: ramps %.1f ps rise, %.1f ps fall after %d iterations" \
        $corner [expr {$rise * 1e12}] [expr {$fall * 1e12}] $count]
    puts [format "  %-24s %8s %8s %10s %10s" cell voh vol rise_ratio fall_ratio]

    foreach {cell inputs output function} $cells {
        set voh 1e9
        set vol -1e9
        set worst_rise 0
        set worst_fall 0
        set vdd [dict get $corners $corner vdd]
        set topology [dict create inputs $inputs functions [dict create $output $function]]
        foreach input $inputs {
            set state 0
            foreach arc [zonal::liberty::sideStates $topology $input $output] {
                set side [dict get $arc side]
                incr state
                set values [arc $corner $cell $inputs $output $input $side $rise $fall $period \
                    ${cell}_${corner}_${input}_$state]
                set levels [list [dict get $values level_a] [dict get $values level_b]]
                foreach level $levels {
                    if {$level > $vdd / 2} {
                        set voh [expr {min($voh, $level / $vdd)}]
                    } else {
                        set vol [expr {max($vol, $level / $vdd)}]
                    }
                }
                set worst_rise [expr {max($worst_rise, [dict get $values rise_time] / [dict get $bounds rise_time])}]
                set worst_fall [expr {max($worst_fall, [dict get $values fall_time] / [dict get $bounds fall_time])}]
            }
        }
        puts [format "  %-24s %8.4f %8.2g %10.3f %10.3f" $cell $voh $vol $worst_rise $worst_fall]
    }

    foreach cell {zo_inv_1 sky130_fd_sc_hd__inv_1} {
        puts [format "  threshold of %s: %.4f VDD" $cell [threshold $corner $cell]]
    }

    puts "  leakage per input state, pW, VPWR and VPB apart"
    foreach {cell inputs output function} $cells {
        set values [leakage $corner $cell $inputs $output]
        set line [format "  %-24s" $cell]
        foreach name [lsort [dict keys $values]] {
            if {[string match vpwr_* $name]} {
                set state [string range $name 5 end]
                append line [format " %s %.3g+%.3g" $state [dict get $values $name] \
                    [dict get $values vpb_$state]]
            }
        }
        puts $line
    }
}

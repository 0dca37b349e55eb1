# ==============================================================================
# liberty.tcl  Characteriser and Liberty writer of one cell
# ==============================================================================

package require Tcl 8.6
package require zonal::config 0.1
package require zonal::spice  0.1
package provide zonal::liberty 0.1

namespace eval zonal::liberty {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable supplies   {VGND VNB VPB VPWR}
    variable digits     6
    variable quantities {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}

    # The default chgtol of 10 fC is ten times the charge of the smallest
    # load, so ngspice stepped over fast output edges and slews came out up
    # to 6% long.  These held zo_inv_1 within 0.6% of a run with 4,000 steps
    # a window and tolerances ten times tighter.
    variable tolerances "reltol=1e-4 trtol=1 chgtol=1e-17"

    variable settingNames {slews loads capacitance_slew capacitance_load
                           settle_floor settle_slope settle_share steps}
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

proc zonal::liberty::settings {path} {
    set values [zonal::config::read $path]
    set fault [settingsFault $values]
    if {$fault ne ""} {
        error "$path: $fault"
    }
    return $values
}

# Returns the fault of a settings dict, or an empty string.
proc zonal::liberty::settingsFault {values} {
    variable settingNames
    foreach name [dict keys $values] {
        if {$name ni $settingNames} {
            return "unknown param $name"
        }
    }
    foreach name $settingNames {
        if {![dict exists $values $name]} {
            return "param $name is missing"
        }
    }

    foreach name {slews loads} {
        set list [dict get $values $name]
        if {![string is list $list] || [llength $list] < 2} {
            return "$name {$list} must hold at least two values"
        }
        set previous 0
        foreach value $list {
            if {![zonal::config::isAmount $value] || $value <= 0} {
                return "$name {$list}: $value is not a positive number"
            }
            if {$value <= $previous} {
                return "$name {$list} do not increase at $value"
            }
            set previous $value
        }
    }
    foreach {name list} {capacitance_slew slews capacitance_load loads} {
        set value [dict get $values $name]
        if {![zonal::config::isAmount $value]
                || [lsearch -real [dict get $values $list] $value] < 0} {
            return "$name $value is not one of the $list"
        }
    }

    foreach name {settle_floor settle_slope} {
        set value [dict get $values $name]
        if {![zonal::config::isAmount $value]} {
            return "$name $value is not a non-negative number"
        }
    }
    set share [dict get $values settle_share]
    if {![zonal::config::isAmount $share] || $share <= 0 || $share >= 0.2} {
        return "settle_share $share is not above 0 and below 0.2"
    }
    set steps [dict get $values steps]
    if {![regexp {^[1-9][0-9]*$} $steps] || $steps < 20} {
        return "steps $steps is not an integer of at least 20"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

# The function language has C precedence and only 0 and 1 as values, so
# Tcl's expr reads it as it stands.
proc zonal::liberty::evaluate {expression values} {
    expr [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
}

# Every assignment of NAMES, as dicts, the first name the most significant.
proc zonal::liberty::assignments {names} {
    set count [llength $names]
    set all {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values [dict create]
        for {set k 0} {$k < $count} {incr k} {
            dict set values [lindex $names $k] [expr {($code >> ($count - 1 - $k)) & 1}]
        }
        lappend all $values
    }
    return $all
}

# The assignments of the other inputs under which OUTPUT depends on INPUT,
# each {side DICT follows 0|1}, follows being 1 where the output takes the
# input's value and 0 where it takes the inverse.
proc zonal::liberty::sideStates {topology input output} {
    set expression [dict get $topology functions $output]
    set others [lsearch -all -inline -not -exact [dict get $topology inputs] $input]
    set states {}
    foreach side [assignments $others] {
        set low [evaluate $expression [dict replace $side $input 0]]
        set high [evaluate $expression [dict replace $side $input 1]]
        if {$low != $high} {
            lappend states [dict create side $side follows [expr {$high ? 1 : 0}]]
        }
    }
    return $states
}

proc zonal::liberty::sense {topology input output} {
    set follows [lsort -unique [lmap state [sideStates $topology $input $output] {
        dict get $state follows
    }]]
    switch -- $follows {
        0       { return negative_unate }
        1       { return positive_unate }
        {0 1}   { return non_unate }
        default { return "" }
    }
}

# Liberty's when string of an assignment, in the kit's form (A&!B&C).
proc zonal::liberty::when {values} {
    set terms {}
    dict for {name value} $values {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------------------------
# Names and numbers
# ------------------------------------------------------------------------------

# Operating condition name in the kit's form, such as tt_025C_1v80 or
# ff_n40C_1v95.
proc zonal::liberty::conditionName {corner} {
    set temp [dict get $corner temp]
    if {![string is double -strict $temp] || $temp != round($temp)} {
        error "temperature $temp is not a whole number of degrees"
    }
    set temp [expr {round($temp)}]
    if {$temp < 0} {
        set degrees [format n%02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }

    set vdd [dict get $corner vdd]
    set centivolts [expr {round($vdd * 100)}]
    if {abs($vdd * 100 - $centivolts) > 1e-6} {
        error "vdd $vdd is not a whole number of 10 mV steps"
    }
    return [format %s_%sC_%dv%02d [dict get $corner process] $degrees \
        [expr {$centivolts / 100}] [expr {$centivolts % 100}]]
}

proc zonal::liberty::number {value} {
    variable digits
    set text [format %.${digits}g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Cell area in um^2 from the SIZE of its LEF macro.
proc zonal::liberty::area {lef cell} {
    if {[catch {open $lef r} channel]} {
        error "$lef cannot be read"
    }
    set text [read $channel]
    close $channel
    if {![regexp "(?w)^\\s*MACRO\\s+$cell\\s*\$(.*?)^\\s*END\\s+$cell\\s*\$" $text -> macro]} {
        error "$lef has no macro $cell"
    }
    if {![regexp {(?w)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$lef has no SIZE for macro $cell"
    }
    return [expr {$width * $height}]
}

# Checks that NETLIST defines CELL with the port order the deck uses.
proc zonal::liberty::ports {netlist cell expected} {
    set channel [open $netlist r]
    set text [regsub -all {\n\+} [string map {\r\n \n} [read $channel]] " "]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            if {[string tolower $ports] ne [string tolower $expected]} {
                error "$netlist: $cell has ports {$ports}, not {$expected}"
            }
            return
        }
    }
    error "$netlist defines no subcircuit $cell"
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# Every transient of the cell: one per arc, side state, slew, load and input
# edge, each from the operating point before the edge.  Times are in seconds.
proc zonal::liberty::plan {topology settings} {
    set drive [dict get $topology drive]
    set slews [dict get $settings slews]
    set loads [dict get $settings loads]
    set floor [dict get $settings settle_floor]
    set slope [dict get $settings settle_slope]
    set steps [dict get $settings steps]
    set capacitanceSlew [dict get $settings capacitance_slew]
    set capacitanceLoad [dict get $settings capacitance_load]

    # Each input's capacitance is measured on its arcs to the first output
    # that depends on it.
    set measured [dict create]
    foreach input [dict get $topology inputs] {
        foreach output [dict get $topology outputs] {
            if {[sense $topology $input $output] ne ""} {
                dict set measured $input $output
                break
            }
        }
        if {![dict exists $measured $input]} {
            error "[dict get $topology name]: no output depends on input $input"
        }
    }

    set transients {}
    foreach output [dict get $topology outputs] {
        foreach input [dict get $topology inputs] {
            set states [sideStates $topology $input $output]
            set first [expr {$output eq [dict get $measured $input]}]
            for {set state 0} {$state < [llength $states]} {incr state} {
                set side [dict get [lindex $states $state] side]
                set follows [dict get [lindex $states $state] follows]
                for {set row 0} {$row < [llength $slews]} {incr row} {
                    set slew [lindex $slews $row]
                    set ramp [expr {$slew / 0.6 * 1e-9}]
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        set load [lindex $loads $column]
                        set window [expr {$ramp + ($floor + $slope * $load) * 1e-9}]
                        set step [expr {$window / $steps}]
                        foreach level {1 0} {
                            lappend transients [dict create \
                                name        t[llength $transients] \
                                input       $input \
                                output      $output \
                                state       $state \
                                side        $side \
                                level       $level \
                                rises       [expr {$level == $follows}] \
                                row         $row \
                                column      $column \
                                slew        $slew \
                                load        [expr {$load * $drive}] \
                                idle        [expr {[lindex $loads 0] * $drive}] \
                                ramp        $ramp \
                                window      $window \
                                step        $step \
                                start       $step \
                                capacitance [expr {$first && $slew == $capacitanceSlew
                                                   && $load == $capacitanceLoad}]]
                        }
                    }
                }
            }
        }
    }
    return $transients
}

proc zonal::liberty::measureNames {transients states} {
    set names {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend names l${k}_vpwr l${k}_vpb
    }
    foreach transient $transients {
        set name [dict get $transient name]
        lappend names ${name}_delay ${name}_slew ${name}_qpwr ${name}_qpb ${name}_vend
        if {[dict get $transient capacitance]} {
            lappend names ${name}_qin
        }
    }
    return $names
}

# The measures of every transient and state from what ngspice printed.
proc zonal::liberty::measures {output transients states what} {
    if {[catch {zonal::spice::parse $output [measureNames $transients $states]} values]} {
        error "$what: $values"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc zonal::liberty::deck {topology cornerName corner netlist models transients states} {
    variable supplies
    variable tolerances
    set cell [dict get $topology name]
    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]
    set vdd [dict get $corner vdd]
    set rails [dict create VGND 0 VNB 0 VPB $vdd VPWR $vdd]

    set lines [list \
        [zonal::spice::header "$cell characterisation at corner $cornerName" \
            $models [dict get $corner temp]] \
        ".option $tolerances" \
        [zonal::spice::netlist $netlist] \
        "" \
        "xcell [join [concat $inputs $outputs $supplies]] $cell"]
    foreach supply $supplies {
        lappend lines "vrail_$supply $supply 0 [dict get $rails $supply]"
    }
    foreach input $inputs {
        lappend lines "vin_$input $input 0 dc 0 pulse(0 0 0 1e-11 1e-11 1e-9 4e-9)"
    }
    foreach output $outputs {
        lappend lines "cload_$output $output 0 1e-15"
    }

    lappend lines "" ".control"

    # leakage states
    set k 0
    foreach state $states {
        dict for {input value} $state {
            lappend lines {*}[Hold $input [expr {$value * $vdd}]]
        }
        lappend lines "op" \
            "let l${k}_vpwr = i(vrail_vpwr)" \
            "let l${k}_vpb = i(vrail_vpb)" \
            [zonal::spice::report [list l${k}_vpwr l${k}_vpb]] \
            "destroy all"
        incr k
    }

    # arcs
    set low [number [expr {0.2 * $vdd}]]
    set middle [number [expr {0.5 * $vdd}]]
    set high [number [expr {0.8 * $vdd}]]
    foreach transient $transients {
        dict with transient {}
        set end [number [expr {$start + $window}]]
        set time [number $start]
        set before [expr {(1 - $level) * $vdd}]
        set after [expr {$level * $vdd}]
        set inputEdge [expr {$level ? "rise" : "fall"}]
        set outputEdge [expr {$rises ? "rise" : "fall"}]
        set from [expr {$rises ? $low : $high}]
        set to [expr {$rises ? $high : $low}]

        dict for {other value} $side {
            lappend lines {*}[Hold $other [expr {$value * $vdd}]]
        }
        lappend lines \
            "alter @vin_$input\[pulse\] = \[ $before $after $time [number $ramp]\
             [number $ramp] [number $window] [number [expr {4 * $window}]] \]" \
            "alter vin_$input dc = $before"
        foreach other $outputs {
            set value [expr {$other eq $output ? $load : $idle}]
            lappend lines "alter cload_$other = [number [expr {$value * 1e-12}]]"
        }
        lappend lines \
            "tran [number $step] [number [expr {$start + $window + $step}]] 0 [number $step]" \
            "meas tran ${name}_delay trig v($input) val=$middle td=$time $inputEdge=1\
             targ v($output) val=$middle td=$time $outputEdge=1" \
            "meas tran ${name}_slew trig v($output) val=$from td=$time $outputEdge=1\
             targ v($output) val=$to td=$time $outputEdge=1" \
            "meas tran ${name}_qpwr integ i(vrail_vpwr) from=$time to=$end" \
            "meas tran ${name}_qpb integ i(vrail_vpb) from=$time to=$end" \
            "meas tran ${name}_vend find v($output) at=$end"
        set printed [list ${name}_delay ${name}_slew ${name}_qpwr ${name}_qpb ${name}_vend]
        if {$capacitance} {
            lappend lines "meas tran ${name}_qin integ i(vin_$input) from=$time to=$end"
            lappend printed ${name}_qin
        }
        lappend lines [zonal::spice::report $printed] "destroy all"
    }

    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Alter lines that hold an input at LEVEL, for an operating point and for
# the start of a transient alike.
proc zonal::liberty::Hold {input level} {
    return [list \
        "alter @vin_$input\[pulse\] = \[ $level $level 0 1e-11 1e-11 1e-9 4e-9 \]" \
        "alter vin_$input dc = $level"]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Elementwise maximum of equal-sized tables (lists of rows): each entry of
# an arc's table is its slowest side state.
proc zonal::liberty::worst {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap resultRow $result tableRow $table {
            lmap a $resultRow b $tableRow {expr {max($a, $b)}}
        }]
    }
    return $result
}

# Leakage power per state in W, each {when VPWR VPB}.
proc zonal::liberty::leakage {states values vdd} {
    set result {}
    set k 0
    foreach state $states {
        lappend result [list [when $state] \
            [expr {-$vdd * [dict get $values l${k}_vpwr]}] \
            [expr {-$vdd * [dict get $values l${k}_vpb]}]]
        incr k
    }
    return $result
}

# Tables per output and input, capacitance per input, from the measures.
# Delays and slews in ns, energies in pJ, capacitances in pF.
proc zonal::liberty::figures {topology transients states values corner settings} {
    variable quantities
    set cell [dict get $topology name]
    set vdd [dict get $corner vdd]
    set share [dict get $settings settle_share]
    set rows [llength [dict get $settings slews]]
    set columns [llength [dict get $settings loads]]

    set leakage [leakage $states $values $vdd]
    set power [dict create]
    foreach entry $leakage {
        lassign $entry when vpwr vpb
        dict set power $when [expr {$vpwr + $vpb}]
    }

    # per side state, entries filled one transient at a time
    set filled [dict create]
    set charges [dict create]
    foreach transient $transients {
        dict with transient {}
        set settled [dict get $values ${name}_vend]
        set rail [expr {$rises ? $vdd : 0}]
        if {abs($settled - $rail) > $share * $vdd} {
            error [format "%s: %s did not settle within %g%% of its rail in the\
                %.4g ns window of %s %s at %g pF (%.4g V at the end): widen\
                the windows in config/characterise.tcl" $cell $output \
                [expr {100 * $share}] [expr {$window * 1e9}] $input \
                [expr {$level ? "rising" : "falling"}] $load $settled]
        }

        # leakage of the state that the edge leads to
        set after [dict replace $side $input $level]
        set ordered [dict create]
        foreach pin [dict get $topology inputs] {
            dict set ordered $pin [dict get $after $pin]
        }
        set energy [expr {-$vdd * ([dict get $values ${name}_qpwr]
                                   + [dict get $values ${name}_qpb])
                          - [dict get $power [when $ordered]] * $window}]
        if {$rises} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }

        set edge [expr {$rises ? "rise" : "fall"}]
        set key [list $output $input $state]
        dict set filled {*}$key cell_$edge $row $column \
            [expr {[dict get $values ${name}_delay] * 1e9}]
        dict set filled {*}$key ${edge}_transition $row $column \
            [expr {[dict get $values ${name}_slew] * 1e9}]
        dict set filled {*}$key ${edge}_power $row $column [expr {$energy * 1e12}]

        # The source delivers the charge on a rising input and takes it back
        # on a falling one.
        if {$capacitance} {
            set charge [dict get $values ${name}_qin]
            set sign [expr {$level ? -1 : 1}]
            dict lappend charges $input [expr {$sign * $charge / $vdd * 1e12}] $level
        }
    }

    set tables [dict create]
    dict for {output arcs} $filled {
        dict for {input sides} $arcs {
            dict set tables $output $input sense [sense $topology $input $output]
            foreach quantity $quantities {
                set perState {}
                dict for {state entries} $sides {
                    lappend perState [Matrix [dict get $entries $quantity] $rows $columns]
                }
                dict set tables $output $input $quantity [worst $perState]
            }
        }
    }

    # The largest charge of the side states on each edge.
    set pins [dict create]
    foreach input [dict get $topology inputs] {
        if {![dict exists $charges $input]} {
            error "$cell: no measure of the capacitance of $input"
        }
        set rise {}
        set fall {}
        foreach {value level} [dict get $charges $input] {
            lappend [expr {$level ? "rise" : "fall"}] $value
        }
        set rise [tcl::mathfunc::max {*}$rise]
        set fall [tcl::mathfunc::max {*}$fall]
        dict set pins $input [list $rise $fall]
    }

    return [dict create tables $tables capacitance $pins leakage $leakage]
}

proc zonal::liberty::Matrix {entries rows columns} {
    set matrix {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [dict get $entries $row $column]
        }
        lappend matrix $line
    }
    return $matrix
}

# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

proc zonal::liberty::write {topology cornerName corner settings figures area netlist} {
    set cell [dict get $topology name]
    set condition [conditionName $corner]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set slews [lmap value [dict get $settings slews] {number $value}]
    set loads [lmap value [dict get $settings loads] {
        number [expr {$value * [dict get $topology drive]}]
    }]
    set size [llength $slews]x[llength $loads]

    set lines [list \
        "/* $cell at corner $cornerName, generated by zonal liberty from the extracted netlist $netlist */" \
        "library (\"${cell}__$condition\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    default_max_transition : [lindex $slews end];" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    nom_process : 1;" \
        "    nom_voltage : $vdd;" \
        "    nom_temperature : $temp;" \
        "    operating_conditions (\"$condition\") \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    default_operating_conditions : \"$condition\";" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VNB\", 0);" \
        "    lu_table_template (\"delay_$size\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[join $slews {, }]\");" \
        "        index_2 (\"[join $loads {, }]\");" \
        "    \}" \
        "    power_lut_template (\"energy_$size\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[join $slews {, }]\");" \
        "        index_2 (\"[join $loads {, }]\");" \
        "    \}" \
        "    cell (\"$cell\") \{" \
        "        area : [number $area];"]

    # leakage
    set leakage [dict get $figures leakage]
    set total 0.0
    foreach entry $leakage {
        lassign $entry when vpwr vpb
        set total [expr {$total + $vpwr + $vpb}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength $leakage] * 1e9}]];"
    foreach entry $leakage {
        lassign $entry when vpwr vpb
        lappend lines \
            "        leakage_power () \{" \
            "            when : \"$when\";" \
            "            value : [number [expr {($vpwr + $vpb) * 1e9}]];" \
            "        \}"
    }

    # supply pins
    lappend lines \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            related_bias_pin : \"VNB\";" \
        "            voltage_name : \"VGND\";" \
        "        \}" \
        "        pg_pin (\"VNB\") \{" \
        "            pg_type : \"pwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VNB\";" \
        "        \}" \
        "        pg_pin (\"VPB\") \{" \
        "            pg_type : \"nwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VPB\";" \
        "        \}" \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            related_bias_pin : \"VPB\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}"

    # input pins
    foreach input [dict get $topology inputs] {
        lassign [dict get $figures capacitance $input] rise fall
        lappend lines \
            "        pin (\"$input\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [lindex $slews end];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # output pins and arcs
    set tables [dict get $figures tables]
    foreach output [dict get $topology outputs] {
        lappend lines \
            "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[string map {{ } {}} [dict get $topology functions $output]]\";" \
            "            max_capacitance : [lindex $loads end];" \
            "            power_down_function : \"(!VPWR + VGND)\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach input [dict get $topology inputs] {
            if {![dict exists $tables $output $input]} continue
            set arc [dict get $tables $output $input]
            lappend lines \
                "            timing () \{" \
                "                related_pin : \"$input\";" \
                "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"combinational\";"
            foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
                lappend lines {*}[Table $quantity delay_$size $slews $loads \
                    [dict get $arc $quantity] "                "]
            }
            lappend lines \
                "            \}" \
                "            internal_power () \{" \
                "                related_pin : \"$input\";"
            foreach quantity {rise_power fall_power} {
                lappend lines {*}[Table $quantity energy_$size $slews $loads \
                    [dict get $arc $quantity] "                "]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

proc zonal::liberty::Table {name template slews loads matrix indent} {
    set rows [lmap row $matrix {
        format {"%s"} [join [lmap value $row {number $value}] {, }]
    }]
    return [list \
        "$indent$name (\"$template\") \{" \
        "$indent    index_1 (\"[join $slews {, }]\");" \
        "$indent    index_2 (\"[join $loads {, }]\");" \
        "$indent    values ([join $rows ", \\\n$indent            "]);" \
        "$indent\}"]
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# Runs every vector of the cell in one ngspice process in FOLDER and returns
# its Liberty text.  SETTINGS defaults to config/characterise.tcl.
proc zonal::liberty::characterise {topology cornerName corner netlist models lef folder {settings ""}} {
    variable root
    variable supplies
    if {$settings eq ""} {
        set settings [settings [file join $root config characterise.tcl]]
    } else {
        set fault [settingsFault $settings]
        if {$fault ne ""} {
            error $fault
        }
    }
    set cell [dict get $topology name]

    zonal::spice::netlist $netlist
    ports $netlist $cell [concat [dict get $topology inputs] \
        [dict get $topology outputs] $supplies]
    set area [area $lef $cell]
    if {![file readable $models]} {
        error "$models cannot be read"
    }

    foreach output [dict get $topology outputs] {
        foreach input [dict get $topology inputs] {
            if {[sense $topology $input $output] eq ""} {
                puts "note: $cell: $output does not depend on $input, so that arc is left out"
            }
        }
    }

    set states [assignments [dict get $topology inputs]]
    set transients [plan $topology $settings]
    set deck [deck $topology $cornerName $corner [file normalize $netlist] \
        [file normalize $models] $transients $states]
    set values [measures [zonal::spice::run $folder $deck] $transients $states \
        "$cell at $cornerName"]

    set figures [figures $topology $transients $states $values $corner $settings]
    foreach entry [dict get $figures leakage] {
        lassign $entry when vpwr vpb
        puts [format "leakage %s %s %-12s VPWR %10.4f pW  VPB %10.4f pW" \
            $cell $cornerName $when [Picowatts $vpwr] [Picowatts $vpb]]
    }
    dict for {input pair} [dict get $figures capacitance] {
        lassign $pair rise fall
        puts [format "capacitance %s %s %s rise %.4f fF fall %.4f fF" \
            $cell $cornerName $input [expr {$rise * 1e3}] [expr {$fall * 1e3}]]
    }
    return [write $topology $cornerName $corner $settings $figures $area $netlist]
}

proc zonal::liberty::Picowatts {watts} {
    set value [expr {$watts * 1e12}]
    return [expr {abs($value) < 5e-5 ? 0.0 : $value}]
}

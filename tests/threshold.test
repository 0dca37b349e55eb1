# ==============================================================================
# threshold.test  Reference inverter threshold on drawn fingers
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]
package require zonal::spice    0.1
package require zonal::evaluate 0.1

set corners [zonal::config::corners config/corners.tcl]

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

proc folder {name} {
    return build/tests/threshold/$name
}

# Draws, exports and extracts one decision of zo_inv_1 in its own run folder,
# as the sizing loop does.
proc build {name} {
    global root
    set folder [folder $name]
    set decision [zonal::decision::read tests/cases/threshold/$name.tcl]
    zonal::evaluate::build $root zo_inv_1 $decision $folder
    return $folder
}

# Devices of a netlist as a sorted dict of "model w l" and count.
proc devices {path} {
    set counts [dict create]
    foreach line [split [readFile $path] \n] {
        if {[regexp {^[Xx]\S*\s.*\s(sky130_fd_pr__\S+)\s.*\mw=(\S+)\s+l=(\S+)} $line \
                -> model width length]} {
            dict incr counts "$model $width $length"
        }
    }
    return [lsort -stride 2 $counts]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc models {corner} {
    set path build/models/$corner.spice
    if {![file exists $path]} {
        error "$path is missing, and make models writes it"
    }
    return [file normalize $path]
}

proc head {title corner netlist} {
    global corners
    set deck [zonal::spice::header $title [models $corner] \
        [dict get $corners $corner temp]]
    append deck \n [zonal::spice::netlist $netlist] \n
    return $deck
}

# Threshold in V, by the sizing loop's own sweep.
proc threshold {corner netlist folder} {
    global corners
    set vm [zonal::evaluate::threshold $folder $netlist [models $corner] [dict get $corners $corner]]
    return [dict create threshold [expr {$vm * [dict get $corners $corner vdd]}] vm $vm]
}

# Output edges into four copies of the same netlist.
proc edges {corner netlist folder} {
    global corners
    set vdd  [dict get $corners $corner vdd]
    set half [expr {$vdd / 2.0}]
    set deck [head "zo_inv_1 edges, $corner" $corner $netlist]
    append deck [string map [list @vdd $vdd @half $half \
            @report [zonal::spice::report {fall rise}]] {
vdd     vdd  0  @vdd
vin     a    0  pulse(0 @vdd 100p 50p 50p 1n 2n)
xdut    a y 0 0 vdd vdd zo_inv_1
xload1  y load1 0 0 vdd vdd zo_inv_1
xload2  y load2 0 0 vdd vdd zo_inv_1
xload3  y load3 0 0 vdd vdd zo_inv_1
xload4  y load4 0 0 vdd vdd zo_inv_1

.control
tran 1p 2.2n
meas tran fall trig v(a) val=@half rise=1 targ v(y) val=@half fall=1
meas tran rise trig v(a) val=@half fall=1 targ v(y) val=@half rise=1
@report
.endc
.end
}]
    return [zonal::spice::parse [zonal::spice::run $folder $deck] {fall rise}]
}

# ------------------------------------------------------------------------------
# Eleven fingers at tt
# ------------------------------------------------------------------------------

set elevenDevices {{sky130_fd_pr__nfet_01v8 0.42 0.15} 1 {sky130_fd_pr__pfet_01v8_hvt 0.79 0.15} 11}

test threshold-1.1 {the 11-finger inverter is drawn and extracted one device a finger} -body {
    set folder [build eleven]
    list [devices $folder/zo_inv_1.cdl] [devices $folder/zo_inv_1.spice]
} -result [list $elevenDevices $elevenDevices]

test threshold-1.2 {pre-layout and extracted thresholds agree within 1 mV at tt} -body {
    set folder [folder eleven]
    set schematic [dict get [threshold tt $folder/zo_inv_1.cdl $folder/dc_schematic] threshold]
    set extracted [dict get [threshold tt $folder/zo_inv_1.spice $folder/dc_extracted] threshold]
    set gap [expr {1000.0 * abs($extracted - $schematic)}]
    if {$gap <= 1.0} {
        set verdict "within 1 mV"
    } else {
        set verdict [format "%.3f mV apart (pre-layout %.5f V, extracted %.5f V)" \
            $gap $schematic $extracted]
    }
    set verdict
} -result "within 1 mV"

# ------------------------------------------------------------------------------
# Six fingers at ss
# ------------------------------------------------------------------------------

set sixDevices {{sky130_fd_pr__nfet_01v8 0.42 0.15} 1 {sky130_fd_pr__pfet_01v8_hvt 0.75 0.15} 6}

test threshold-2.1 {the 6-finger 4.5 um inverter is drawn and extracted one device a finger} -body {
    set folder [build six]
    list [devices $folder/zo_inv_1.cdl] [devices $folder/zo_inv_1.spice]
} -result [list $sixDevices $sixDevices]

test threshold-2.2 {the extracted 6-finger inverter sweeps at ss} -body {
    set folder [folder six]
    dict keys [threshold ss $folder/zo_inv_1.spice $folder/dc_extracted]
} -result {threshold vm}

test threshold-2.3 {the extracted 6-finger inverter switches both ways at ss} -body {
    set folder [folder six]
    set delays [edges ss $folder/zo_inv_1.spice $folder/tran_extracted]
    list [dict keys $delays] [expr {[dict get $delays fall] > 0 && [dict get $delays rise] > 0}]
} -result {{fall rise} 1}

finish

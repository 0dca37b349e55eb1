# ==============================================================================
# topology.tcl  Safe reader of cell topology files
# ==============================================================================

package require Tcl 8.6
package require zonal::config  0.1
package require zonal::fingers 0.1
package provide zonal::topology 0.1

namespace eval zonal::topology {
    variable rails    {VPWR VGND}
    variable bodies   {VNB VPB}
    variable types    {nfet pfet}
    variable freeable {fingers width length}
    variable parses   0

    variable usage
    array set usage {
        cell      {cell NAME -height 1|2 -drive N}
        pins      {pins {INPUTS} {OUTPUTS}}
        function  {function OUT {EXPR}}
        device    {device NAME TYPE D G S -group G}
        group     {group G -fingers F -finger_width W -length L\
                   ?-free {fingers width length}? ?-stackable?}
        stage     {stage NODE -drive K}
        sleep     {sleep STATE ?STATE ...?}
        balance   {balance V}
        neighbour {neighbour KITCELL}
        weights   {weights {sleep S energy E delay D area A}}
    }
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

proc zonal::topology::read {path template} {
    variable parses
    variable usage
    set limits [limits $template]

    set store ::zonal::topology::parse[incr parses]
    upvar #0 $store state
    array set state {
        functions {}  devices {}  groups {}  stages {}
        sleep {}  balance {}  neighbour {}  weights {}
    }

    set commands [dict create]
    foreach command [array names usage] {
        dict set commands $command \
            [list ::zonal::topology::[string totitle $command] $store]
    }

    try {
        set lines [zonal::config::script $path $commands]
        return [Finish $store $path $lines $limits]
    } finally {
        unset state
    }
}

# Template limits in units of 0.0001 um.
proc zonal::topology::limits {template} {
    set limits [dict create]
    foreach {key name} {
        minimumWidth  min_finger_width
        minimumLength min_length
        grid          grid
        nfet          nband_max
        pfet          pband_max
    } {
        if {![dict exists $template $name]} {
            error "template has no param $name"
        }
        set value [dict get $template $name]
        if {[catch {zonal::fingers::units $value} units] || $units <= 0} {
            error "template param $name $value is not a positive size"
        }
        dict set limits $key $units
        dict set limits text,$key [zonal::fingers::text $units]
    }
    return $limits
}

# Returns the fault of one group size, or an empty string.  Shared with the
# decision check, so that a searched size meets the same floors as a start.
proc zonal::topology::sizeFault {type fingers width length limits} {
    foreach value [list $fingers $width $length] {
        if {[regexp {^\s*ref\s*\*} $value]} {
            return "start sizes against the reference need the sizing loop,\
                    which is not built yet"
        }
    }
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        return "fingers $fingers is not an integer >= 1"
    }

    foreach {what value minimum} [list \
            "finger width" $width  minimumWidth \
            "length"       $length minimumLength] {
        if {[catch {zonal::fingers::fraction $value}]} {
            return "$what $value is not a number"
        }
        if {[catch {zonal::fingers::units $value} units]
                || $units % [dict get $limits grid] != 0} {
            return "$what $value is off the [dict get $limits text,grid] grid"
        }
        if {$units < [dict get $limits $minimum]} {
            return "$what $value is below the minimum\
                    [dict get $limits text,$minimum]"
        }
        if {$what eq "finger width" && [dict exists $limits $type]
                && $units > [dict get $limits $type]} {
            return "$what $value is above the $type band maximum\
                    [dict get $limits text,$type]"
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

proc zonal::topology::Once {store command line} {
    upvar #0 $store state
    if {[info exists state(line,$command)]} {
        error "$command given twice: first at line $state(line,$command)"
    }
    set state(line,$command) $line
}

proc zonal::topology::Cell {store line args} {
    variable usage
    upvar #0 $store state
    if {[llength $args] == 0} {
        error "wrong number of arguments: should be \"$usage(cell)\""
    }
    set options [zonal::config::options [lassign $args name] \
        {-height required -drive required} $usage(cell)]
    Once $store cell $line

    zonal::config::name "cell name" $name
    set height [dict get $options -height]
    if {$height ni {1 2}} {
        error "cell height $height is not 1 or 2"
    }
    set drive [dict get $options -drive]
    if {![regexp {^[1-9][0-9]*$} $drive]} {
        error "cell drive $drive is not an integer >= 1"
    }
    array set state [list name $name height $height drive $drive]
}

proc zonal::topology::Pins {store line args} {
    variable usage
    variable rails
    variable bodies
    upvar #0 $store state
    zonal::config::arity $args 2 $usage(pins)
    Once $store pins $line

    lassign $args inputs outputs
    set seen {}
    foreach {kind list} [list input $inputs output $outputs] {
        if {![string is list $list]} {
            error "$kind pins {$list} are not a list"
        }
        foreach pin $list {
            zonal::config::name "$kind pin" $pin
            if {$pin in $rails || $pin in $bodies} {
                error "$pin is a supply and cannot be a pin"
            }
            if {$pin in $seen} {
                error "pin $pin is named twice"
            }
            lappend seen $pin
        }
    }
    if {[llength $outputs] == 0} {
        error "the cell has no output pin"
    }
    set state(inputs) $inputs
    set state(outputs) $outputs
}

proc zonal::topology::Function {store line args} {
    variable usage
    upvar #0 $store state
    zonal::config::arity $args 2 $usage(function)
    lassign $args output expression
    if {[dict exists $state(functions) $output]} {
        error "function of $output given twice: first at line\
               [dict get $state(functions) $output line]"
    }
    set names [Names $output $expression]
    dict set state(functions) $output \
        [dict create expression $expression names $names line $line]
}

proc zonal::topology::Device {store line args} {
    variable usage
    variable types
    upvar #0 $store state
    if {[llength $args] != 7} {
        error "wrong number of arguments: should be \"$usage(device)\""
    }
    set options [zonal::config::options [lassign $args name type drain gate source] \
        {-group required} $usage(device)]

    zonal::config::name "device name" $name
    foreach device $state(devices) {
        if {[dict get $device name] eq $name} {
            error "device $name is defined twice: first at line\
                   [dict get $device line]"
        }
    }
    if {$type ni $types} {
        error "device $name: type $type is not nfet or pfet"
    }
    foreach net [list $drain $gate $source] {
        zonal::config::name "net of device $name" $net
    }
    set group [dict get $options -group]
    zonal::config::name "group of device $name" $group

    lappend state(devices) [dict create name $name type $type drain $drain \
        gate $gate source $source group $group line $line]
}

proc zonal::topology::Group {store line args} {
    variable usage
    variable freeable
    upvar #0 $store state
    if {[llength $args] == 0} {
        error "wrong number of arguments: should be \"$usage(group)\""
    }
    set options [zonal::config::options [lassign $args name] {
        -fingers      required
        -finger_width required
        -length       required
        -free         optional
        -stackable    flag
    } $usage(group)]

    zonal::config::name "group name" $name
    if {[dict exists $state(groups) $name]} {
        error "group $name is defined twice: first at line\
               [dict get $state(groups) $name line]"
    }

    set free {}
    if {[dict exists $options -free]} {
        set free [dict get $options -free]
        if {![string is list $free]} {
            error "group $name: -free {$free} is not a list"
        }
        foreach item $free {
            if {$item ni $freeable} {
                error "group $name: -free names $item, which is not one of\
                       [join $freeable {, }]"
            }
        }
    }

    dict set state(groups) $name [dict create \
        fingers      [dict get $options -fingers] \
        finger_width [dict get $options -finger_width] \
        length       [dict get $options -length] \
        free         $free \
        stackable    [dict exists $options -stackable] \
        type         {} \
        line         $line]
}

proc zonal::topology::Stage {store line args} {
    variable usage
    upvar #0 $store state
    if {[llength $args] == 0} {
        error "wrong number of arguments: should be \"$usage(stage)\""
    }
    set options [zonal::config::options [lassign $args node] \
        {-drive required} $usage(stage)]
    zonal::config::name "stage node" $node
    if {[dict exists $state(stages) $node]} {
        error "stage $node is given twice"
    }

    set drive [dict get $options -drive]
    if {[catch {zonal::fingers::fraction $drive} parts]
            || [lindex $parts 0] <= 0} {
        error "stage $node: drive $drive is not a positive number"
    }
    dict set state(stages) $node $drive
    set state(line,stage,$node) $line
}

proc zonal::topology::Sleep {store line args} {
    variable usage
    upvar #0 $store state
    if {[llength $args] == 0} {
        error "wrong number of arguments: should be \"$usage(sleep)\""
    }
    Once $store sleep $line
    foreach sleepState $args {
        if {![string is list $sleepState] || [llength $sleepState] % 2 != 0} {
            error "sleep state {$sleepState} is not a list of inputs and values"
        }
        if {[dict size $sleepState] * 2 != [llength $sleepState]} {
            error "sleep state {$sleepState} names an input twice"
        }
    }
    set state(sleep) $args
}

proc zonal::topology::Balance {store line args} {
    variable usage
    upvar #0 $store state
    zonal::config::arity $args 1 $usage(balance)
    Once $store balance $line
    set value [lindex $args 0]
    if {![zonal::config::isAmount $value] || $value > 1} {
        error "balance $value is not a number from 0 to 1"
    }
    set state(balance) [zonal::fingers::format $value]
}

proc zonal::topology::Neighbour {store line args} {
    variable usage
    upvar #0 $store state
    zonal::config::arity $args 1 $usage(neighbour)
    Once $store neighbour $line
    zonal::config::name "neighbour" [lindex $args 0]
    set state(neighbour) [lindex $args 0]
}

proc zonal::topology::Weights {store line args} {
    variable usage
    upvar #0 $store state
    zonal::config::arity $args 1 $usage(weights)
    Once $store weights $line
    set fault [zonal::config::weightFault [lindex $args 0]]
    if {$fault ne ""} {
        error $fault
    }
    set state(weights) [lindex $args 0]
}

# ------------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------------

# Checks the form of EXPRESSION and returns the names it reads.  Precedence
# follows C and Verilog: ! binds tightest, then &, ^ and |.
proc zonal::topology::Names {output expression} {
    set names {}
    set depth 0
    set expect operand
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $expression]

    foreach token $tokens {
        if {$expect eq "operand"} {
            if {$token eq "!"} {
                continue
            }
            if {$token eq "("} {
                incr depth
                continue
            }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01])$} $token]} {
                if {$token ni {0 1} && $token ni $names} {
                    lappend names $token
                }
                set expect operator
                continue
            }
        } else {
            if {$token in {& | ^}} {
                set expect operand
                continue
            }
            if {$token eq ")" && $depth > 0} {
                incr depth -1
                continue
            }
        }
        error "function of $output: unexpected \"$token\" in {$expression}"
    }

    if {$expect eq "operand"} {
        error "function of $output: {$expression} ends without an operand"
    }
    if {$depth > 0} {
        error "function of $output: {$expression} leaves a parenthesis open"
    }
    return $names
}

# ------------------------------------------------------------------------------
# Whole-cell checks
# ------------------------------------------------------------------------------

proc zonal::topology::Finish {store path lines limits} {
    variable rails
    upvar #0 $store state

    foreach command {cell pins} {
        if {![info exists state(line,$command)]} {
            error "$path:$lines: the file has no $command command"
        }
    }
    set pins [concat $state(inputs) $state(outputs)]

    # Devices and groups
    foreach device $state(devices) {
        set group [dict get $device group]
        set type [dict get $device type]
        if {![dict exists $state(groups) $group]} {
            error "$path:[dict get $device line]: device [dict get $device name]:\
                   group $group is not defined"
        }
        set held [dict get $state(groups) $group type]
        if {$held eq ""} {
            dict set state(groups) $group type $type
        } elseif {$held ne $type} {
            error "$path:[dict get $state(groups) $group line]: group $group\
                   holds both nfets and pfets"
        }
    }

    # Group sizes
    dict for {group size} $state(groups) {
        set line [dict get $size line]
        set type [dict get $size type]
        if {$type eq ""} {
            error "$path:$line: group $group holds no device"
        }
        set width [dict get $size finger_width]
        set length [dict get $size length]
        set fault [sizeFault $type [dict get $size fingers] $width $length $limits]
        if {$fault ne ""} {
            error "$path:$line: group $group: $fault"
        }
        dict set state(groups) $group finger_width [zonal::fingers::format $width]
        dict set state(groups) $group length [zonal::fingers::format $length]
    }

    # Pins and functions
    set terminals [dict create]
    foreach device $state(devices) {
        foreach role {drain gate source} {
            dict lappend terminals [dict get $device $role] \
                [list [dict get $device name] $role [dict get $device line]]
        }
    }
    foreach pin $pins {
        if {![dict exists $terminals $pin]} {
            error "$path:$state(line,pins): missing pin $pin: no device\
                   terminal uses it"
        }
    }
    dict for {output function} $state(functions) {
        if {$output ni $state(outputs)} {
            error "$path:[dict get $function line]: function of $output,\
                   which is not an output"
        }
        foreach name [dict get $function names] {
            if {$name ni $state(inputs)} {
                error "$path:[dict get $function line]: function of $output\
                       reads $name, which is not an input"
            }
        }
    }
    foreach output $state(outputs) {
        if {![dict exists $state(functions) $output]} {
            error "$path:$state(line,pins): output $output has no function"
        }
    }

    # Refuse names that differ only in case: SPICE folds case, so the
    # schematic would join them.
    foreach {kind names} [list net [dict keys $terminals] device \
            [lmap device $state(devices) {dict get $device name}]] {
        set folded [dict create]
        foreach name $names {
            set key [string tolower $name]
            if {[dict exists $folded $key]} {
                error "$path:[CaseLine $state(devices) $kind $name]: $kind $name\
                       differs from $kind [dict get $folded $key] only in case"
            }
            dict set folded $key $name
        }
    }

    # Internal nets
    dict for {net uses} $terminals {
        if {[llength $uses] == 1 && $net ni $rails && $net ni $pins} {
            lassign [lindex $uses 0] device role line
            error "$path:$line: net $net has one terminal, the $role of $device"
        }
    }
    foreach node [dict keys $state(stages)] {
        set line $state(line,stage,$node)
        if {![dict exists $terminals $node]} {
            error "$path:$line: stage $node is not a net of the cell"
        }
        if {$node in $pins || $node in $rails} {
            error "$path:$line: stage $node is a pin or a rail, not an inner node"
        }
        if {"gate" ni [lmap use [dict get $terminals $node] {lindex $use 1}]} {
            error "$path:$line: stage $node is the gate of no device"
        }
    }

    # An nfet and a pfet across the same two nets conduct for either level
    # of a shared gate, so a transmission gate needs two gate nets.
    foreach first $state(devices) {
        if {[dict get $first type] ne "nfet"} continue
        set ends [lsort [list [dict get $first drain] [dict get $first source]]]
        if {[lindex $ends 0] in $rails || [lindex $ends 1] in $rails} continue
        foreach second $state(devices) {
            if {[dict get $second type] ne "pfet"} continue
            if {[lsort [list [dict get $second drain] [dict get $second source]]] ne $ends} continue
            if {[dict get $second gate] eq [dict get $first gate]} {
                error "$path:[dict get $second line]: devices [dict get $first name] and\
                       [dict get $second name] form a transmission gate whose two gates\
                       are both [dict get $first gate]"
            }
        }
    }

    # Sleep states
    set states {}
    foreach sleepState $state(sleep) {
        set ordered [dict create]
        foreach name [dict keys $sleepState] {
            if {$name ni $state(inputs)} {
                error "$path:$state(line,sleep): sleep state {$sleepState}\
                       names $name, which is not an input"
            }
        }
        foreach input $state(inputs) {
            if {![dict exists $sleepState $input]} {
                error "$path:$state(line,sleep): sleep state {$sleepState}\
                       misses input $input"
            }
            set value [dict get $sleepState $input]
            if {$value ni {0 1}} {
                error "$path:$state(line,sleep): sleep state {$sleepState}\
                       gives $input the value $value, not 0 or 1"
            }
            dict set ordered $input $value
        }
        lappend states $ordered
    }

    set functions [dict create]
    dict for {output function} $state(functions) {
        dict set functions $output [dict get $function expression]
    }

    return [dict create \
        name      $state(name) \
        height    $state(height) \
        drive     $state(drive) \
        inputs    $state(inputs) \
        outputs   $state(outputs) \
        functions $functions \
        devices   $state(devices) \
        groups    $state(groups) \
        stages    $state(stages) \
        sleep     $states \
        balance   $state(balance) \
        neighbour $state(neighbour) \
        weights   $state(weights) \
        file      $path]
}

# Line of the first device that names NAME as a net or as itself.
proc zonal::topology::CaseLine {devices kind name} {
    foreach device $devices {
        set names [expr {$kind eq "net"
            ? [dict values [dict filter $device key drain gate source]]
            : [list [dict get $device name]]}]
        if {$name in $names} {
            return [dict get $device line]
        }
    }
}

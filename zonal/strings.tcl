# ==============================================================================
# strings.tcl  Series strings and finger-level devices of a cell
# ==============================================================================

package require Tcl 8.6
package require zonal::fingers 0.1
package provide zonal::strings 0.1

namespace eval zonal::strings {
    variable supplies {VGND VPWR VNB VPB}
}

# ------------------------------------------------------------------------------
# Stacking
# ------------------------------------------------------------------------------

# A group sized with -stack 2 has each of its devices drawn as two in series,
# joined by an inner net named after the device.
proc zonal::strings::stacked {topology decision} {
    set sizes [dict get $decision groups]
    set out {}
    foreach device [dict get $topology devices] {
        set group [dict get $device group]
        if {![dict exists $sizes $group]} {
            error "device [dict get $device name]: the decision has no group $group"
        }
        set stack 1
        if {[dict exists $sizes $group stack]} {
            set stack [dict get $sizes $group stack]
        }
        if {$stack == 1} {
            lappend out $device
            continue
        }
        set name [dict get $device name]
        set middle ${name}_mid
        set upper $device
        dict set upper name ${name}_1
        dict set upper source $middle
        set lower $device
        dict set lower name ${name}_2
        dict set lower drain $middle
        lappend out $upper $lower
    }
    return $out
}

# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------

# An inner node is a net that joins exactly two source or drain terminals of
# one device type and nothing else.  Chains of devices through inner nodes are
# strings, listed in the order of their first device, each with its nets from
# one end to the other.
proc zonal::strings::strings {topology decision} {
    variable supplies
    set devices [stacked $topology $decision]
    set sizes [dict get $decision groups]
    set ports [concat [dict get $topology inputs] [dict get $topology outputs] $supplies]

    set gates {}
    set ends [dict create]
    foreach device $devices {
        lappend gates [dict get $device gate]
        foreach role {drain source} {
            dict lappend ends [dict get $device $role] [dict get $device name]
        }
    }
    set inner {}
    dict for {net users} $ends {
        if {$net in $ports || $net in $gates || [llength $users] != 2} continue
        lassign $users first second
        if {$first eq $second} continue
        set types {}
        foreach device $devices {
            if {[dict get $device name] in $users} { lappend types [dict get $device type] }
        }
        if {[lindex $types 0] ne [lindex $types 1]} continue
        lappend inner $net
    }

    set byName [dict create]
    foreach device $devices { dict set byName [dict get $device name] $device }

    set done {}
    set out {}
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $done} continue

        # walk to one end of the chain, then collect it
        set start $name
        set from ""
        while 1 {
            set here [dict get $byName $start]
            set next ""
            foreach role {drain source} {
                set net [dict get $here $role]
                if {$net ni $inner || $net eq $from} continue
                foreach other [dict get $ends $net] {
                    if {$other ne $start} { set next [list $other $net] }
                }
            }
            if {$next eq ""} break
            lassign $next other net
            if {$other eq $name && $from ne ""} {
                error "net $net closes a loop of series devices"
            }
            set from $net
            set start $other
        }
        set chain [Chain $start $byName $ends $inner]

        # a string reads from the end whose device is listed first
        set order [lmap piece [dict get $chain devices] {lsearch -exact [dict keys $byName] $piece}]
        if {[lindex $order end] < [lindex $order 0]} {
            foreach key {devices gates nets} {
                dict set chain $key [lreverse [dict get $chain $key]]
            }
        }
        foreach piece [dict get $chain devices] { lappend done $piece }

        # every device of a string must have one finger count
        set counts {}
        foreach piece [dict get $chain devices] {
            set group [dict get $byName $piece group]
            if {![dict exists $sizes $group]} {
                error "device $piece: the decision has no group $group"
            }
            lappend counts [dict get $sizes $group fingers]
        }
        if {[llength [lsort -unique $counts]] > 1} {
            set nets [lrange [dict get $chain nets] 1 end-1]
            error "series net [lindex $nets 0] joins groups of\
                   [join [lsort -unique -integer $counts] { and }] fingers,\
                   which cannot be drawn as strings"
        }
        set widths {}
        foreach piece [dict get $chain devices] {
            lappend widths [zonal::fingers::format [dict get $sizes [dict get $byName $piece group] finger_width]]
        }
        if {[llength [lsort -unique $widths]] > 1} {
            set nets [lrange [dict get $chain nets] 1 end-1]
            error "series net [lindex $nets 0] joins fingers of\
                   [join [lsort -unique -real $widths] { and }] um,\
                   which cannot be drawn as one string"
        }
        dict set chain fingers [lindex $counts 0]
        dict set chain type [dict get $byName $start type]
        lappend out $chain
    }
    return $out
}

proc zonal::strings::Chain {start byName ends inner} {
    set nets {}
    set names {}
    set gates {}
    set current $start
    set device [dict get $byName $current]

    # the end of the first device that is not an inner node leads
    set lead [dict get $device drain]
    set tail [dict get $device source]
    if {$lead in $inner && $tail ni $inner} {
        set lead [dict get $device source]
        set tail [dict get $device drain]
    }
    lappend nets $lead
    while 1 {
        lappend names $current
        lappend gates [dict get $device gate]
        lappend nets $tail
        if {$tail ni $inner} break
        set next ""
        foreach other [dict get $ends $tail] {
            if {$other ne $current} { set next $other }
        }
        set current $next
        set device [dict get $byName $current]
        if {[dict get $device drain] eq $tail} {
            set tail [dict get $device source]
        } else {
            set tail [dict get $device drain]
        }
    }
    return [dict create devices $names gates $gates nets $nets]
}

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

# Net of a string's k-th copy: inner nodes of a string of several fingers get
# one net per copy, so that the schematic splits exactly as the layout does.
proc zonal::strings::copyNet {chain net copy} {
    set inner [lrange [dict get $chain nets] 1 end-1]
    if {$net in $inner && [dict get $chain fingers] > 1} {
        return ${net}_$copy
    }
    return $net
}

# One entry per drawn finger, in topology order: name, type, drain, gate,
# source, group, copy.
proc zonal::strings::fingers {topology decision} {
    set chains [strings $topology $decision]
    set home [dict create]
    foreach chain $chains {
        foreach name [dict get $chain devices] { dict set home $name $chain }
    }
    set out {}
    foreach device [stacked $topology $decision] {
        set chain [dict get $home [dict get $device name]]
        for {set copy 1} {$copy <= [dict get $chain fingers]} {incr copy} {
            set finger $device
            dict set finger drain  [copyNet $chain [dict get $device drain] $copy]
            dict set finger source [copyNet $chain [dict get $device source] $copy]
            dict set finger copy $copy
            lappend out $finger
        }
    }
    return $out
}

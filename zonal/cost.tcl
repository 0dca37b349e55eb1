# ==============================================================================
# cost.tcl  Invariants and cost of a sizing candidate
# ==============================================================================

package require Tcl 8.6
package require zonal::bench 0.1
package provide zonal::cost 0.1

namespace eval zonal::cost {
    variable terms {sleep energy delay area}
}

# ------------------------------------------------------------------------------
# Selections
# ------------------------------------------------------------------------------

# The entry of VALUES (a dict name -> number) with the largest value, as
# {name value}; the first listed wins a tie.
proc zonal::cost::largest {values} {
    return [Pick $values max]
}

proc zonal::cost::least {values} {
    return [Pick $values min]
}

proc zonal::cost::Pick {values sense} {
    if {[dict size $values] == 0} {
        error "no value to take the $sense of"
    }
    set best ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "$name is \"$value\", not a number"
        }
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1])
                || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

proc zonal::cost::Matching {figures pattern} {
    set result [dict filter $figures key $pattern]
    if {[dict size $result] == 0} {
        error "no figure matches $pattern"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Cost figures
# ------------------------------------------------------------------------------

# The worst sleep state: the largest leakage power, VPWR and VPB together.
proc zonal::cost::sleep {figures cell} {
    set powers [dict create]
    dict for {name value} $figures {
        if {[regexp "^sleep_${cell}_\[0-9\]+\$" $name]} {
            dict set powers $name $value
        }
    }
    return [largest $powers]
}

# Mean energy per output transition over the vectors.
proc zonal::cost::energy {figures cell} {
    set values [dict values [Matching $figures energy_${cell}_*]]
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# The worst propagation delay over every arc and edge, as {name value}.
proc zonal::cost::delay {figures cell} {
    return [largest [Matching $figures delay_*_${cell}_*]]
}

# The four figures of the cost as a dict, from the figures at tt and the
# cell's area in um^2.
proc zonal::cost::terms {figures cell area} {
    if {![string is double -strict $area] || $area <= 0} {
        error "area \"$area\" is not a positive number"
    }
    return [dict create \
        sleep  [lindex [sleep $figures $cell] 1] \
        energy [energy $figures $cell] \
        delay  [lindex [delay $figures $cell] 1] \
        area   $area]
}

# Weighted sum of TERMS, each divided by the same term of FIRST, the first
# feasible point.
proc zonal::cost::cost {candidate first weights} {
    variable terms
    set sum 0.0
    foreach term $terms {
        foreach {what from} [list candidate $candidate "first point" $first weights $weights] {
            if {![dict exists $from $term]} {
                error "the $what has no $term"
            }
        }
        set base [dict get $first $term]
        if {$base <= 0} {
            error "the first point's $term is $base, which cannot scale the cost"
        }
        set sum [expr {$sum + [dict get $weights $term] * [dict get $candidate $term] / $base}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Invariants
# ------------------------------------------------------------------------------

# Stage transitions over their bound (LIMIT times the reference's), each a
# dict of name, ratio, edge and node, from the fo4 deck's figures printed
# with -detail.
proc zonal::cost::drive {figures topology {limit 1.0}} {
    set misses {}
    foreach transition [zonal::bench::edges $topology] {
        set name [dict get $transition name]
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set ratio [dict get $figures $name]
        if {$ratio > $limit} {
            lappend misses [dict merge $transition [dict create ratio $ratio]]
        }
    }
    return $misses
}

# The slowest stage transition of each edge, as {rise {name ratio} fall
# {name ratio}}.
proc zonal::cost::worstStage {figures topology} {
    set ratios {rise {} fall {}}
    foreach transition [zonal::bench::edges $topology] {
        set name [dict get $transition name]
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        dict set ratios [dict get $transition edge] $name [dict get $figures $name]
    }
    return [dict create rise [largest [dict get $ratios rise]] \
        fall [largest [dict get $ratios fall]]]
}

# Output levels outside 0.9 and 0.1 of VDD, each {name value limit}.
proc zonal::cost::levels {figures cell} {
    set misses {}
    foreach {name sense limit} [list voh_$cell min 0.9 vol_$cell max 0.1] {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            lappend misses [list $name $value $limit]
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

# Groups of the pull-up (pfet) or pull-down (nfet) network that drives
# NODE: every device of TYPE joined to NODE through channels of that type,
# stopping at the supplies.
proc zonal::cost::network {topology node type} {
    set reached [list $node]
    set groups {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device [dict get $topology devices] {
            if {[dict get $device type] ne $type} continue
            set drain [dict get $device drain]
            set source [dict get $device source]
            if {$drain ni $reached && $source ni $reached} continue
            set group [dict get $device group]
            if {$group ni $groups} {
                lappend groups $group
            }
            foreach net [list $drain $source] {
                if {$net ni $reached && $net ni {VPWR VGND}} {
                    lappend reached $net
                    set grown 1
                }
            }
        }
    }
    if {[llength $groups] == 0} {
        error "[dict get $topology name]: no $type drives $node"
    }
    return $groups
}

# Groups to grow for drive MISSES: the pull-up of every stage whose rise
# fails and the pull-down of every stage whose fall fails, in the
# topology's group order.
proc zonal::cost::failing {topology misses} {
    set wanted {}
    foreach miss $misses {
        set type [expr {[dict get $miss edge] eq "rise" ? "pfet" : "nfet"}]
        lappend wanted {*}[network $topology [dict get $miss node] $type]
    }
    return [lmap group [dict keys [dict get $topology groups]] {
        if {$group ni $wanted} continue
        set group
    }]
}

# ==============================================================================
# order.tcl  Finger order of each band, and the columns
# ==============================================================================

# ------------------------------------------------------------------------------
# Band sequence
# ------------------------------------------------------------------------------

# Each copy of a string is an edge between its two end nets.  The band is the
# shortest set of trails that covers every edge, found by Hierholzer's walk
# with the lowest-numbered edge first, so that ties go to the topology's
# order.  START picks which odd net of each component the walk begins at
# (0 or 1), since the two ends give different paths and not only reversed
# ones.  Returns a list of trails, each a list of {edge forward} pairs.
proc zonal::layout::trails {edges {start 0}} {
    set count [llength $edges]
    if {$count == 0} { return {} }

    # nets in order of first use, and their edges
    set nets {}
    set incident [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] a b
        foreach net [list $a $b] {
            if {$net ni $nets} { lappend nets $net }
        }
        dict lappend incident $a $i
        if {$b ne $a} { dict lappend incident $b $i }
    }

    # components, in order of their first edge
    set component [dict create]
    set components {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] a b
        if {[dict exists $component $a]} continue
        set id [llength $components]
        set members {}
        set queue [list $a]
        dict set component $a $id
        while {[llength $queue]} {
            set queue [lassign $queue net]
            lappend members $net
            foreach edge [dict get $incident $net] {
                foreach other [lindex $edges $edge] {
                    if {![dict exists $component $other]} {
                        dict set component $other $id
                        lappend queue $other
                    }
                }
            }
        }
        lappend components $members
    }

    set out {}
    foreach members $components {
        set odd {}
        foreach net $nets {
            if {$net ni $members} continue
            set degree 0
            foreach edge [dict get $incident $net] {
                lassign [lindex $edges $edge] a b
                incr degree [expr {$a eq $b ? 2 : 1}]
            }
            if {$degree % 2} { lappend odd $net }
        }

        # extra odd nets are paired by dummy edges, where the band breaks
        set local $edges
        set extra [dict create]
        foreach {a b} [lrange $odd 2 end] {
            dict set extra [llength $local] 1
            lappend local [list $a $b]
        }
        set ends [expr {[llength $odd] ? [lrange $odd 0 1] : [lrange $members 0 1]}]
        set begin [lindex $ends [expr {min($start, [llength $ends] - 1)}]]
        set walk [Walk $local $begin $members]

        set trail {}
        foreach step $walk {
            lassign $step edge forward
            if {[dict exists $extra $edge]} {
                if {[llength $trail]} { lappend out $trail }
                set trail {}
                continue
            }
            lappend trail $step
        }
        if {[llength $trail]} { lappend out $trail }
    }
    return $out
}

# Hierholzer's walk over the edges whose nets are in MEMBERS, from BEGIN.
# Returns {edge forward} pairs in walking order.
proc zonal::layout::Walk {edges begin members} {
    set incident [dict create]
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] a b
        if {$a ni $members} continue
        dict lappend incident $a $i
        if {$b ne $a} { dict lappend incident $b $i }
    }
    set used [dict create]

    set stack [list [list $begin "" 1]]
    set walk {}
    while {[llength $stack]} {
        lassign [lindex $stack end] net arrived forward
        set next ""
        foreach edge [dict get $incident $net] {
            if {![dict exists $used $edge]} { set next $edge; break }
        }
        if {$next eq ""} {
            set stack [lrange $stack 0 end-1]
            if {$arrived ne ""} {
                set walk [linsert $walk 0 [list $arrived $forward]]
            }
            continue
        }
        dict set used $next 1
        lassign [lindex $edges $next] a b
        if {$a eq $net} {
            lappend stack [list $b $next 1]
        } else {
            lappend stack [list $a $next 0]
        }
    }
    return $walk
}

# The band's fingers in drawing order, "break" between trails.  A finger is
# a dict: string, copy, index along the string, gate, and its left and right
# nets.
proc zonal::layout::sequence {chains {start 0}} {
    set edges {}
    set owners {}
    foreach chain $chains {
        set nets [dict get $chain nets]
        for {set copy 1} {$copy <= [dict get $chain fingers]} {incr copy} {
            lappend edges [list [lindex $nets 0] [lindex $nets end]]
            lappend owners [list $chain $copy]
        }
    }

    set out {}
    foreach trail [trails $edges $start] {
        if {[llength $out]} { lappend out break }
        foreach step $trail {
            lassign $step edge forward
            lassign [lindex $owners $edge] chain copy
            set nets [dict get $chain nets]
            set gates [dict get $chain gates]
            set names [dict get $chain devices]
            set count [llength $gates]
            for {set k 0} {$k < $count} {incr k} {
                set i [expr {$forward ? $k : $count - 1 - $k}]
                set left  [lindex $nets [expr {$forward ? $i : $i + 1}]]
                set right [lindex $nets [expr {$forward ? $i + 1 : $i}]]
                lappend out [dict create device [lindex $names $i] copy $copy \
                    gate [lindex $gates $i] \
                    left [zonal::strings::copyNet $chain $left $copy] \
                    right [zonal::strings::copyNet $chain $right $copy] \
                    inner_left [expr {$k > 0}] \
                    inner_right [expr {$k < $count - 1}]]
            }
        }
    }
    return $out
}

# The band read from the other end
proc zonal::layout::reverse {sequence} {
    set out {}
    foreach finger [lreverse $sequence] {
        if {$finger ne "break"} {
            set finger [dict merge $finger [dict create \
                left [dict get $finger right] right [dict get $finger left] \
                inner_left [dict get $finger inner_right] \
                inner_right [dict get $finger inner_left]]]
        }
        lappend out $finger
    }
    return $out
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Every longest common gate sequence of the two bands, breaks never
# matching, as lists of matched index pairs.  Many alignments tie, and which
# one is narrowest is only known once placed, so up to LIMIT of them are
# listed in a fixed depth-first order.
proc zonal::layout::alignments {lower upper limit} {
    set m [llength $lower]
    set n [llength $upper]
    set gatesLower [lmap f $lower {expr {$f eq "break" ? "" : [dict get $f gate]}}]
    set gatesUpper [lmap f $upper {expr {$f eq "break" ? "" : [dict get $f gate]}}]

    # table(i,j): longest match of the suffixes from i and j
    for {set i $m} {$i >= 0} {incr i -1} {
        for {set j $n} {$j >= 0} {incr j -1} {
            if {$i == $m || $j == $n} {
                set table($i,$j) 0
            } elseif {[lindex $gatesLower $i] ne "" && [lindex $gatesLower $i] eq [lindex $gatesUpper $j]} {
                set table($i,$j) [expr {1 + $table([expr {$i + 1}],[expr {$j + 1}])}]
            } else {
                set table($i,$j) [expr {max($table([expr {$i + 1}],$j), $table($i,[expr {$j + 1}]))}]
            }
        }
    }

    # Between two matches the skips of the lower band come first, so that
    # each alignment is reached by one path only.
    set found {}
    set stack [list [list 0 0 0 {}]]
    set steps 0
    while {[llength $stack] && [llength $found] < $limit && [incr steps] <= 50 * $limit} {
        lassign [lindex $stack end] i j skipped pairs
        set stack [lrange $stack 0 end-1]
        if {$i == $m || $j == $n || $table($i,$j) == 0} {
            lappend found $pairs
            continue
        }
        set options {}
        set here $table($i,$j)
        if {$table($i,[expr {$j + 1}]) == $here} {
            lappend options [list $i [expr {$j + 1}] 1 $pairs]
        }
        if {!$skipped && $table([expr {$i + 1}],$j) == $here} {
            lappend options [list [expr {$i + 1}] $j 0 $pairs]
        }
        if {[lindex $gatesLower $i] ne "" && [lindex $gatesLower $i] eq [lindex $gatesUpper $j]
                && $here == 1 + $table([expr {$i + 1}],[expr {$j + 1}])} {
            lappend options [list [expr {$i + 1}] [expr {$j + 1}] 0 [concat $pairs [list [list $i $j]]]]
        }
        # the match is explored first
        lappend stack {*}$options
    }
    return $found
}

# Columns of two band sequences under one alignment.  A column is a dict
# with an n and a p finger (either may be missing) and its gate; between two
# matched columns the unmatched n fingers come first.
proc zonal::layout::columns {lower upper pairs} {
    set out {}
    set i 0
    set j 0
    lappend pairs [list [llength $lower] [llength $upper]]
    foreach pair $pairs {
        lassign $pair pi pj
        for {} {$i < $pi} {incr i} {
            set finger [lindex $lower $i]
            if {$finger ne "break"} {
                lappend out [dict create n $finger gate [dict get $finger gate]]
            }
        }
        for {} {$j < $pj} {incr j} {
            set finger [lindex $upper $j]
            if {$finger ne "break"} {
                lappend out [dict create p $finger gate [dict get $finger gate]]
            }
        }
        if {$pi < [llength $lower]} {
            set finger [lindex $lower $pi]
            lappend out [dict create n $finger p [lindex $upper $pj] gate [dict get $finger gate]]
            incr i
            incr j
        }
    }
    return $out
}

# Candidate column lists: each band in both directions, every listed
# alignment with the most matches.  The caller places them and keeps the
# narrowest, the first on a tie.
proc zonal::layout::candidates {nseq pseq limit} {
    set best 0
    set out {}
    foreach nflip {0 1} {
        foreach pflip {0 1} {
            set lower [expr {$nflip ? [reverse $nseq] : $nseq}]
            set upper [expr {$pflip ? [reverse $pseq] : $pseq}]
            foreach pairs [alignments $lower $upper $limit] {
                set count [llength $pairs]
                if {$count < $best} continue
                if {$count > $best} {
                    set best $count
                    set out {}
                }
                lappend out [columns $lower $upper $pairs]
            }
        }
    }
    return $out
}

# ==============================================================================
# tables.tcl  Reader of the timing tables of a Liberty file
# ==============================================================================

package require Tcl 8.6
package provide zonal::tables 0.1

namespace eval zonal::tables {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# ------------------------------------------------------------------------------
# Liberty syntax
# ------------------------------------------------------------------------------

# Returns the file as a list of statements, each {group NAME ARGS BODY},
# {complex NAME ARGS} or {simple NAME VALUE}, with BODY a list of the same.
proc zonal::tables::parse {text path} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[A-Za-z_][A-Za-z0-9_.\[\]]*|[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|[{}();:,]|\S} $text]
    set position 0
    set statements [Statements $tokens position $path]
    if {$position < [llength $tokens]} {
        error "$path: unexpected \"[lindex $tokens $position]\""
    }
    return $statements
}

proc zonal::tables::Statements {tokens positionName path} {
    upvar 1 $positionName position
    set statements {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            break
        }
        if {![regexp {^[A-Za-z_]} $name]} {
            error "$path: unexpected \"$name\""
        }
        incr position
        set next [lindex $tokens $position]

        if {$next eq ":"} {
            incr position
            set value {}
            while {[lindex $tokens $position] ni {; "" "\}"}} {
                lappend value [Unquote [lindex $tokens $position]]
                incr position
            }
            if {[lindex $tokens $position] ne ";"} {
                error "$path: attribute $name does not end with a semicolon"
            }
            incr position
            lappend statements [list simple $name [join $value]]
            continue
        }

        if {$next ne "("} {
            error "$path: \"$name\" is followed by \"$next\", not a colon or a parenthesis"
        }
        incr position
        set arguments {}
        while {[lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token eq ""} {
                error "$path: the arguments of $name never close"
            }
            if {$token ne ","} {
                lappend arguments [Unquote $token]
            }
            incr position
        }
        incr position

        set after [lindex $tokens $position]
        if {$after eq "\{"} {
            incr position
            set body [Statements $tokens position $path]
            if {[lindex $tokens $position] ne "\}"} {
                error "$path: group $name never closes"
            }
            incr position
            lappend statements [list group $name $arguments $body]
        } elseif {$after eq ";"} {
            incr position
            lappend statements [list complex $name $arguments]
        } else {
            error "$path: $name (...) is followed by \"$after\""
        }
    }
    return $statements
}

proc zonal::tables::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# ------------------------------------------------------------------------------
# Timing tables
# ------------------------------------------------------------------------------

# Returns a dict output -> related input -> table -> {index_1 LIST index_2
# LIST values ROWS} for the cell CELL of the Liberty file PATH.
proc zonal::tables::timing {path cell} {
    variable tables
    if {[catch {open $path r} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel

    set found {}
    foreach library [parse $text $path] {
        if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} continue
        foreach statement [lindex $library 3] {
            lassign $statement kind name arguments body
            if {$kind eq "group" && $name eq "cell" && [lindex $arguments 0] eq $cell} {
                set found $body
            }
        }
    }
    if {$found eq ""} {
        error "$path has no cell $cell"
    }

    set result [dict create]
    foreach statement $found {
        lassign $statement kind name arguments body
        if {$kind ne "group" || $name ne "pin"} continue
        set pin [lindex $arguments 0]
        foreach timing $body {
            if {[lindex $timing 0] ne "group" || [lindex $timing 1] ne "timing"} continue
            set related ""
            set arc [dict create]
            foreach item [lindex $timing 3] {
                lassign $item itemKind itemName itemArguments itemBody
                if {$itemKind eq "simple" && $itemName eq "related_pin"} {
                    set related $itemArguments
                } elseif {$itemKind eq "group" && $itemName in $tables} {
                    dict set arc $itemName [Table $itemBody "$path: $cell/$pin $itemName"]
                }
            }
            if {$related eq ""} {
                error "$path: $cell/$pin has a timing group without related_pin"
            }
            foreach table $tables {
                if {![dict exists $arc $table]} {
                    error "$path: $cell/$pin from $related has no $table table"
                }
            }
            dict set result $pin $related $arc
        }
    }
    return $result
}

proc zonal::tables::Table {body where} {
    set table [dict create]
    foreach item $body {
        lassign $item kind name arguments
        if {$kind eq "complex" && $name in {index_1 index_2 values}} {
            dict set table $name [lmap row $arguments {Numbers $row $where}]
        }
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $table $name]} {
            error "$where has no $name"
        }
    }
    dict set table index_1 [lindex [dict get $table index_1] 0]
    dict set table index_2 [lindex [dict get $table index_2] 0]
    set columns [llength [dict get $table index_2]]
    if {[llength [dict get $table values]] != [llength [dict get $table index_1]]} {
        error "$where has [llength [dict get $table values]] rows for\
               [llength [dict get $table index_1]] input transitions"
    }
    foreach row [dict get $table values] {
        if {[llength $row] != $columns} {
            error "$where has a row of [llength $row] values for $columns loads"
        }
    }
    return $table
}

proc zonal::tables::Numbers {text where} {
    set numbers {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
            error "$where: \"$word\" is not a number"
        }
        lappend numbers $word
    }
    return $numbers
}

# ==============================================================================
# config.tcl  Safe readers of zonal's Tcl-form input files
# ==============================================================================

package require Tcl 8.6
package provide zonal::config 0.1

namespace eval zonal::config {
    variable kit            sky130A
    variable weightNames    {sleep energy delay area}
    variable templateNames  {min_finger_width min_length grid nband_max pband_max}
    variable line           0
    variable loads          0
    variable processes      {tt ss sf fs ff}
}

# ------------------------------------------------------------------------------
# Command-by-command reader
# ------------------------------------------------------------------------------

# Handlers are called as {*}PREFIX LINE ARG ... and raise plain messages,
# which come back prefixed with PATH:LINE.  Returns the file's line count.
proc zonal::config::script {path commands} {
    variable line

    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        error "$path:1: cannot be read: $reason"
    }
    fconfigure $channel -encoding utf-8
    set contents [string map {\r\n \n} [::read $channel]]
    close $channel

    set lines [split $contents \n]
    if {[string index $contents end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    }

    set interpreter [Sandbox $commands]
    set outer $line
    try {
        set chunk ""
        set number 0
        foreach text $lines {
            incr number
            if {$chunk eq ""} {
                set start $number
            }
            append chunk $text \n
            if {![info complete $chunk]} {
                continue
            }
            set line $start
            if {[catch {interp eval $interpreter $chunk} message]} {
                error "$path:$start: $message"
            }
            set chunk ""
        }
        if {$chunk ne ""} {
            error "$path:$start: unbalanced brace or quote: the command that\
                   starts here never closes"
        }
    } finally {
        interp delete $interpreter
        set line $outer
    }
    return [expr {max(1, [llength $lines])}]
}

# Delete the child namespaces as well as hiding the global commands, since
# ::tcl::mathop::+ and the like stay callable by full name after hiding.  The
# ensembles that lived in ::tcl are gone by then and cannot be hidden.
proc zonal::config::Sandbox {commands} {
    set interpreter [interp create -safe]
    set builtins [interp eval $interpreter {info commands}]
    interp eval $interpreter {
        foreach child [namespace children ::] {
            namespace delete $child
        }
    }
    foreach command $builtins {
        catch {interp hide $interpreter $command}
    }

    interp alias $interpreter unknown {} ::zonal::config::Unknown
    dict for {name prefix} $commands {
        interp alias $interpreter $name {} ::zonal::config::Dispatch $prefix
    }
    return $interpreter
}

proc zonal::config::Dispatch {prefix args} {
    variable line
    return [{*}$prefix $line {*}$args]
}

proc zonal::config::Unknown {name args} {
    error "unknown command \"$name\""
}

# ------------------------------------------------------------------------------
# Argument checks shared by the readers
# ------------------------------------------------------------------------------

# Parses WORDS against SPEC, a dict of option -> required, optional or flag.
# Returns a dict of the options given; flags given map to 1.
proc zonal::config::options {words spec usage} {
    set given {}
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {![dict exists $spec $option]} {
            error "unknown option \"$option\": should be \"$usage\""
        }
        if {[dict exists $given $option]} {
            error "option $option given twice: should be \"$usage\""
        }
        if {[dict get $spec $option] eq "flag"} {
            dict set given $option 1
            continue
        }
        if {[llength $words] == 0} {
            error "option $option has no value: should be \"$usage\""
        }
        set words [lassign $words value]
        dict set given $option $value
    }

    dict for {option kind} $spec {
        if {$kind eq "required" && ![dict exists $given $option]} {
            error "missing option $option: should be \"$usage\""
        }
    }
    return $given
}

proc zonal::config::arity {words count usage} {
    if {[llength $words] != $count} {
        error "wrong number of arguments: should be \"$usage\""
    }
}

proc zonal::config::name {what value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$what \"$value\" is not a name of letters, digits and underscores"
    }
}

# Non-negative decimal text, so that nan, inf and hex are refused.
proc zonal::config::isAmount {value} {
    return [regexp {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
}

# Returns the fault of a weights dict, or an empty string.
proc zonal::config::weightFault {weights} {
    variable weightNames
    if {[catch {dict size $weights}]} {
        return "weights \"$weights\" is not a list of names and values"
    }
    foreach name [dict keys $weights] {
        if {$name ni $weightNames} {
            return "unknown weight $name: weights are [join $weightNames {, }]"
        }
    }
    foreach name $weightNames {
        if {![dict exists $weights $name]} {
            return "weight $name is missing"
        }
    }

    set positive 0
    foreach name $weightNames {
        set value [dict get $weights $name]
        if {![isAmount $value]} {
            return "weight $name $value is not a non-negative number"
        }
        if {$value > 0} {
            set positive 1
        }
    }
    if {!$positive} {
        return "every weight is zero: at least one must be positive"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Config files
# ------------------------------------------------------------------------------

# Returns a dict of name -> {value line} and the line count.
proc zonal::config::Load {path} {
    variable loads
    set store ::zonal::config::load[incr loads]
    upvar #0 $store entries
    set entries [dict create]

    set commands [dict create \
        param  [list ::zonal::config::Entry param  $store] \
        weight [list ::zonal::config::Entry weight $store]]
    try {
        set lines [script $path $commands]
        return [list $entries $lines]
    } finally {
        unset entries
    }
}

proc zonal::config::Entry {command store line args} {
    upvar #0 $store entries
    arity $args 2 "$command NAME VALUE"
    lassign $args name value
    zonal::config::name $command $name
    if {[dict exists $entries $name]} {
        error "$name is set twice: first at line\
               [lindex [dict get $entries $name] 1]"
    }
    dict set entries $name [list $value $line]
}

proc zonal::config::Values {entries} {
    set values [dict create]
    dict for {name entry} $entries {
        dict set values $name [lindex $entry 0]
    }
    return $values
}

proc zonal::config::read {path} {
    return [Values [lindex [Load $path] 0]]
}

proc zonal::config::weights {path} {
    variable weightNames
    lassign [Load $path] entries lines

    set values [dict create]
    dict for {name entry} $entries {
        lassign $entry value line
        if {$name ni $weightNames} {
            error "$path:$line: unknown weight $name: weights are\
                   [join $weightNames {, }]"
        }
        if {![isAmount $value]} {
            error "$path:$line: weight $name $value is not a non-negative number"
        }
        dict set values $name $value
    }

    set fault [weightFault $values]
    if {$fault ne ""} {
        error "$path:$lines: $fault"
    }
    return $values
}

# A template drawn for another kit would place every layer wrongly, so the
# kit is checked before any of its numbers is used.
proc zonal::config::template {path} {
    variable kit
    variable templateNames
    lassign [Load $path] entries lines

    if {![dict exists $entries kit]} {
        error "$path:$lines: param kit is missing: the library is drawn for $kit"
    }
    lassign [dict get $entries kit] value line
    if {$value ne $kit} {
        error "$path:$line: kit $value is not supported: the library is drawn\
               for $kit"
    }

    foreach name $templateNames {
        if {![dict exists $entries $name]} {
            error "$path:$lines: param $name is missing"
        }
        lassign [dict get $entries $name] value line
        if {![isAmount $value] || $value <= 0} {
            error "$path:$line: param $name $value is not a positive number"
        }
    }
    return [Values $entries]
}

# Returns a dict of corner name -> {process P vdd V temp T}, in file order.
proc zonal::config::corners {path} {
    variable loads
    set store ::zonal::config::load[incr loads]
    upvar #0 $store entries
    set entries [dict create]
    try {
        set lines [script $path [dict create corner \
            [list ::zonal::config::Corner $store]]]
        if {[dict size $entries] == 0} {
            error "$path:$lines: no corner is given"
        }
        return $entries
    } finally {
        unset entries
    }
}

proc zonal::config::Corner {store line args} {
    variable processes
    upvar #0 $store entries
    set usage "corner NAME -process P -vdd V -temp T"
    if {[llength $args] == 0} {
        error "wrong number of arguments: should be \"$usage\""
    }
    set options [options [lassign $args corner] \
        {-process required -vdd required -temp required} $usage]
    name corner $corner
    if {[dict exists $entries $corner]} {
        error "corner $corner is given twice"
    }

    set process [dict get $options -process]
    if {$process ni $processes} {
        error "corner $corner: process $process is not one of [join $processes {, }]"
    }
    set vdd [dict get $options -vdd]
    if {![isAmount $vdd] || $vdd <= 0} {
        error "corner $corner: vdd $vdd is not a positive number"
    }
    set temp [dict get $options -temp]
    if {![isAmount [string trimleft $temp -]] || $temp < -273.15} {
        error "corner $corner: temp $temp is not a temperature"
    }
    dict set entries $corner [dict create process $process vdd $vdd temp $temp]
}

# ==============================================================================
# spice.tcl  One ngspice session: deck, run and strict measures
# ==============================================================================

package require Tcl 8.6
package require zonal::models 0.1
package provide zonal::spice 0.1

namespace eval zonal::spice {
    variable options "gmin=1e-16 abstol=1e-15"
    variable begin   "zonal:begin"
    variable end     "zonal:end"
    variable number  {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

# The first lines of every deck.  No rshunt is ever set: 1e12 ohm on each
# node would add 1.8 pA at 1.8 V, against cell leakage of 0.1 to 10 pA.
proc zonal::spice::header {title models temperature {settings ""}} {
    variable options
    if {$settings eq ""} {
        set settings $options
    }
    return [join [list \
        "* $title" \
        ".include $models" \
        ".option $settings" \
        ".temp $temperature"] \n]
}

# Includes NETLIST after checking that the subset holds its every device.
proc zonal::spice::netlist {path} {
    if {[catch {open $path r} channel]} {
        error "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    zonal::models::check $text $path
    return ".include [file normalize $path]"
}

# Control lines that print NAMES between the markers that parse reads.
proc zonal::spice::report {names} {
    variable begin
    variable end
    set lines [list "echo \"$begin\""]
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"$end\""
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Writes DECK into FOLDER beside a .spiceinit that holds ngspice to one
# thread, runs it in batch and returns what it printed.  ngspice exits 0
# after most errors in a control section, so its error lines are read too.
proc zonal::spice::run {folder deck} {
    Windows $deck
    file mkdir $folder
    Write [file join $folder .spiceinit] "set num_threads=1\n"
    Write [file join $folder deck.sp] $deck

    set out [file join $folder ngspice.out]
    set err [file join $folder ngspice.err]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b deck.sp >ngspice.out 2>ngspice.err} \
            sh $folder
    } message]
    set output [expr {[file exists $out] ? [Read $out] : ""}]
    set errors [expr {[file exists $err] ? [Read $err] : ""}]
    if {$status} {
        error "ngspice failed in $folder: [trouble "$errors\n$output" $message]"
    }

    set trouble [trouble "$errors\n$output" ""]
    if {$trouble ne ""} {
        error "ngspice failed in $folder: $trouble"
    }
    return $output
}

# A SPICE number with an optional scale suffix, as a plain number.
proc zonal::spice::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> number suffix]} {
        error "\"$text\" is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# A measure whose window reaches past the stop of its transient reads the
# last point without an error (avg, integ, find at), so such a deck is
# refused.  Times given through control variables cannot be read here.
proc zonal::spice::Windows {deck} {
    variable number
    set stop ""
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq "tran" && [llength $words] >= 3} {
            set stop [lindex $words 2]
            if {[catch {value $stop} seconds]} {
                set stop ""
            }
            continue
        }
        if {[lrange $words 0 1] ne {meas tran} || $stop eq ""} continue
        foreach word $words {
            if {[regexp {^(?:from|to|at)=(.+)$} $word -> time]
                    && ![catch {value $time} time] && $time > $seconds * (1 + 1e-9)} {
                error "measure [lindex $words 2] reads $word, past the transient's\
                       stop at $stop"
            }
        }
    }
}

# The first line that says a run went wrong, or FALLBACK.
proc zonal::spice::trouble {text fallback} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|singular matrix|could not find a valid modelname|unknown subckt|no such vector|failed!?\s*$} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

proc zonal::spice::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc zonal::spice::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

# Returns a dict name -> value of the lines between the markers.  Every line
# there must read NAME = NUMBER, every name of EXPECTED must come exactly
# once, and no other name may come.
proc zonal::spice::parse {output expected} {
    variable begin
    variable end
    variable number

    set values [dict create]
    set inside 0
    set blocks 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq $begin} {
            if {$inside} {
                error "measure block opened twice"
            }
            set inside 1
            incr blocks
            continue
        }
        if {$line eq $end} {
            if {!$inside} {
                error "measure block closed without opening"
            }
            set inside 0
            continue
        }
        if {!$inside} continue

        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)\$" $line -> name value]} {
            error "unparsed measure line \"$line\""
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "measure $name printed twice"
        }
        dict set values $name $value
    }
    if {$inside} {
        error "measure block never closed"
    }
    if {$blocks == 0} {
        error "no measure block in the output"
    }

    foreach name $expected {
        if {![dict exists $values [string tolower $name]]} {
            error "measure $name is missing"
        }
    }
    set wanted [lmap name $expected {string tolower $name}]
    dict for {name value} $values {
        if {$name ni $wanted} {
            error "measure $name was not asked for"
        }
    }
    return $values
}

# ==============================================================================
# setup.tcl  Common set-up sourced by every test file
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$::argv

# Paths in expected messages are relative to the work tree, as a user types
# them, so every test file runs from the top of the tree.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root zonal]

package require zonal::config   0.1
package require zonal::fingers  0.1
package require zonal::topology 0.1
package require zonal::decision 0.1
package require zonal::netlist  0.1

set template [zonal::config::template config/template.tcl]

# ------------------------------------------------------------------------------
# Scratch files
# ------------------------------------------------------------------------------

proc scratch {} {
    global env scratchDirectory
    if {![info exists scratchDirectory]} {
        set base /tmp
        if {[info exists env(TMPDIR)]} {
            set base $env(TMPDIR)
        }
        set scratchDirectory [file join $base zonal-tests-[pid]]
        file mkdir $scratchDirectory
    }
    return $scratchDirectory
}

proc writeFile {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8 -translation lf
    set text [read $channel]
    close $channel
    return $text
}

# Runs SCRIPT and returns its error message, or "no error".
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc finish {} {
    global scratchDirectory
    if {[info exists scratchDirectory]} {
        file delete -force $scratchDirectory
    }
    cleanupTests
}

# ==============================================================================
# all.tcl  Runs every test file and tallies the results
# ==============================================================================

# tcltest exits 0 even when its tests fail, so each file runs in a child
# tclsh and this runner keeps its own count from the child's output.  The
# files run side by side, as many as the machine has cores (TEST_JOBS sets
# another count), and are reported in the order of their names.

set directory [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh all.tcl ?DIRECTORY?"
    exit 2
}
if {[llength $argv] == 1} {
    set directory [file normalize [lindex $argv 0]]
}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

proc readMisses {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set misses {}
    foreach line [split $text \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} {
            lappend misses $name
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# One test file
# ------------------------------------------------------------------------------

# Starts the child of one test file; collect takes its output and exit
# status once it has ended.
proc start {path} {
    global texts pipes running
    set command [list [info nameofexecutable] $path -verbose bps 2>@1]
    if {[catch {open |$command r} channel]} {
        set ::results($path) [parse "" "could not run: $channel"]
        incr running -1
        return
    }
    fconfigure $channel -blocking 0
    set texts($path) ""
    set pipes($path) $channel
    fileevent $channel readable [list collect $path]
}

proc collect {path} {
    global texts pipes running
    set channel $pipes($path)
    append texts($path) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set crash ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set crash "exit code [lindex $code 2]"
        } else {
            set crash "could not run: $message"
        }
    }
    set ::results($path) [parse [string trimright $texts($path) \n] $crash]
    incr running -1
}

# Returns a dict: tests (name -> passed, failed or skipped), tally (the
# child's own counts, empty if it printed none), crash (a reason or empty)
# and output (what the child printed, less the lines of passing tests).
proc parse {output crash} {
    set tallyPattern {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set tests [dict create]
    set tally {}
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set tests $name passed
            continue
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set tests $name skipped
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            dict set tests $name failed
        } elseif {[regexp $tallyPattern $line -> total passed skipped failed]} {
            set tally [list $total $passed $skipped $failed]
            continue
        }
        lappend kept $line
    }

    if {$crash eq "" && $tally eq ""} {
        set crash "no tally line"
    }
    if {$crash eq ""} {
        set counts [dict create passed 0 skipped 0 failed 0]
        dict for {name status} $tests {
            dict incr counts $status
        }
        set seen [list [dict size $tests] [dict get $counts passed] \
            [dict get $counts skipped] [dict get $counts failed]]
        if {$seen ne $tally} {
            set crash "tally {$tally} does not match the test lines {$seen}"
        }
    }
    return [dict create tests $tests tally $tally crash $crash \
        output [string trim [join $kept \n]]]
}

# ------------------------------------------------------------------------------
# Run and tally
# ------------------------------------------------------------------------------

set missesPath [file join $directory misses.txt]
if {[catch {readMisses $missesPath} misses]} {
    puts "cannot read $missesPath: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set ran 0
set notes {}
set outputs {}
set seen {}

set jobs [expr {[info exists env(TEST_JOBS)] ? $env(TEST_JOBS) : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "TEST_JOBS is not a count of one or more: $jobs"
    puts "0 passed, 1 failed"
    exit 1
}
set paths [lsort [glob -nocomplain -directory $directory *.test]]
set running 0
set waiting $paths
while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $jobs} {
        incr running
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait running
}

puts [format "%-24s %6s %7s %7s %8s" file total passed failed skipped]
foreach path $paths {
    set file [file tail $path]
    set result $results($path)
    set tests [dict get $result tests]
    set crash [dict get $result crash]
    set show [expr {$crash ne ""}]

    set counts [dict create passed 0 failed 0 skipped 0]
    dict for {name status} $tests {
        dict incr counts $status
        lappend seen $name
        incr ran
        set listed [expr {$name in $misses}]
        switch -- $status,$listed {
            passed,0 {
                incr passed
            }
            passed,1 {
                incr failed
                lappend notes [format "%-12s %s passes but is listed in misses.txt" \
                    "STALE MISS" $name]
            }
            failed,0 {
                incr failed
                set show 1
                lappend notes [format "%-12s %s (%s)" FAILED $name $file]
            }
            failed,1 {
                lappend notes [format "%-12s %s (%s)" "listed miss" $name $file]
            }
            default {
                incr failed
                set show 1
                lappend notes [format "%-12s %s (%s): a check that does not run is not a pass" \
                    SKIPPED $name $file]
            }
        }
    }
    if {$crash ne ""} {
        incr failed
        lappend notes [format "%-12s %s: %s" CRASHED $file $crash]
    }
    if {$show} {
        lappend outputs $file [dict get $result output]
    }

    puts [format "%-24s %6d %7d %7d %8d" $file [dict size $tests] \
        [dict get $counts passed] [dict get $counts failed] \
        [dict get $counts skipped]]
}

foreach name $misses {
    if {$name ni $seen} {
        incr failed
        lappend notes [format "%-12s %s is listed in misses.txt but did not run" \
            "NOT RUN" $name]
    }
}

foreach {file output} $outputs {
    puts "\n---- output of $file"
    puts $output
}
if {[llength $notes] > 0} {
    puts ""
    puts [join $notes \n]
}
if {$ran == 0} {
    puts "\nno test ran"
}

puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $ran == 0}]

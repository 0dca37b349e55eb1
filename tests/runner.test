# ==============================================================================
# runner.test  The runner's tally, exit code and known misses
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# Runs all.tcl on one folder of tests/cases/runner and returns its exit
# code, its last line and the lines that match the given pattern.
proc runScenario {scenario {pattern {}}} {
    set command [list [info nameofexecutable] tests/all.tcl \
        tests/cases/runner/$scenario 2>@1]
    set code 0
    if {[catch {exec {*}$command} output options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "runner did not start: $output"
        }
        set code [lindex $errorcode 2]
        set output [string trimright [regsub {child process exited abnormally$} $output {}]]
    }
    set lines [split $output \n]
    set result [list $code [lindex $lines end]]
    if {$pattern ne ""} {
        lappend result [lsearch -all -inline -glob $lines $pattern]
    }
    return $result
}

test runner-1.1 {all pass} -body {
    runScenario clean
} -result {0 {3 passed, 0 failed}}

test runner-1.2 {a failure fails the run} -body {
    runScenario failing "FAILED *"
} -result {1 {1 passed, 1 failed} {{FAILED       failing-2 (only.test)}}}

test runner-1.3 {a listed miss that fails is not counted} -body {
    runScenario listed "listed miss *"
} -result {0 {1 passed, 0 failed} {{listed miss  listed-2 (only.test)}}}

test runner-1.4 {a listed miss that passes counts as failed} -body {
    runScenario stale "STALE MISS *"
} -result {1 {1 passed, 1 failed} {{STALE MISS   stale-2 passes but is listed in misses.txt}}}

test runner-1.5 {a skipped test counts as failed} -body {
    runScenario skipped "SKIPPED *"
} -result {1 {1 passed, 1 failed} {{SKIPPED      skipped-2 (only.test): a check that does not run is not a pass}}}

test runner-1.6 {a file that crashes before its tally fails the run} -body {
    runScenario crashed "CRASHED *"
} -result {1 {2 passed, 1 failed} {{CRASHED      broken.test: exit code 1}}}

test runner-1.7 {no test at all fails the run} -body {
    runScenario silent
} -result {1 {0 passed, 0 failed}}

test runner-1.8 {a listed miss that never ran counts as failed} -body {
    runScenario unrun "NOT RUN *"
} -result {1 {1 passed, 1 failed} {{NOT RUN      unrun-9 is listed in misses.txt but did not run}}}

test runner-1.9 {a folder without misses.txt fails the run} -body {
    runScenario nomisses
} -result {1 {0 passed, 1 failed}}

test runner-1.10 {the project's own list of misses exists} -body {
    file isfile tests/misses.txt
} -result 1

# ------------------------------------------------------------------------------
# Files side by side
# ------------------------------------------------------------------------------

proc withJobs {jobs script} {
    global env
    set env(TEST_JOBS) $jobs
    try {
        uplevel 1 $script
    } finally {
        unset env(TEST_JOBS)
    }
}

test runner-2.1 {one file at a time and two at once report alike} -body {
    set one [withJobs 1 { runScenario crashed "*.test *" }]
    set two [withJobs 2 { runScenario crashed "*.test *" }]
    list [expr {$one eq $two}] $two
} -result {1 {1 {2 passed, 1 failed} {{broken.test                   1       1       0        0} {fine.test                     1       1       0        0}}}}

test runner-2.2 {a job count of none, or not a count, fails the run} -body {
    list [withJobs 0 { runScenario clean }] [withJobs two { runScenario clean }]
} -result {{1 {0 passed, 1 failed}} {1 {0 passed, 1 failed}}}

finish

# ==============================================================================
# rebuilt.test  Two clean builds give the same views
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set zonal [file join $root bin zonal]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cells {zo_inv_1 zo_majn_1}

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

proc build {name decisions} {
    global root zonal cells
    set folder [file join $root build tests rebuilt $name]
    file delete -force $folder
    foreach cell $cells {
        set decision [file join $decisions $cell.tcl]
        if {![file exists $decision]} continue
        exec $zonal draw $cell $decision [file join $folder mag $cell]
        exec $zonal export $cell [file join $folder mag $cell] [file join $folder gds] [file join $folder lef]
        exec $zonal cdl $cell $decision [file join $folder cdl $cell.cdl]
    }
    return $folder
}

proc read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc xor {first second} {
    global root python
    set status [catch {exec $python [file join $root tests xor.py] $first $second 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set first  [build first  [file join $root views sizing]]
set second [build second [file join $root views sizing]]
set wider  [build wider  [file join $root tests cases rebuilt]]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

foreach cell $cells {
    set files [lsort [glob -directory [file join $first mag $cell] -tails *.mag]]
    test rebuilt-mag-$cell "two builds of $cell give byte-identical .mag files" -body {
        set differing {}
        foreach file $files {
            if {[read_file [file join $first mag $cell $file]] ne [read_file [file join $second mag $cell $file]]} {
                lappend differing $file
            }
        }
        list [llength $files] $differing
    } -match glob -result {[1-9]* {}}

    foreach view {lef cdl} extension {lef cdl} {
        test rebuilt-$view-$cell "two builds of $cell give the same $view" -body {
            expr {[read_file [file join $first $view $cell.$extension]] eq
                  [read_file [file join $second $view $cell.$extension]]}
        } -result 1
    }

    test rebuilt-gds-$cell "two builds of $cell give GDS files whose XOR is empty" -body {
        xor [file join $first gds $cell.gds] [file join $second gds $cell.gds]
    } -result {0 {xor: 0 shapes differ}}
}

test rebuilt-gds-wider "pull-up fingers 0.01 um wider show in the XOR" -body {
    lindex [xor [file join $first gds zo_inv_1.gds] [file join $wider gds zo_inv_1.gds]] 0
} -result 1

test rebuilt-gds-missing "a missing GDS file fails the XOR" -body {
    lindex [xor [file join $first gds zo_inv_1.gds] [file join $first gds nothing.gds]] 0
} -result 1

cleanupTests

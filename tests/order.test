# ==============================================================================
# order.test  Series strings, band order and columns, without Magic
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root zonal]
package require zonal::config
package require zonal::topology
package require zonal::decision
package require zonal::strings
namespace eval zonal::layout {}
source [file join $root zonal layout order.tcl]

set template [zonal::config::template [file join $root config template.tcl]]

proc topology {devices {groups {}}} {
    set out [dict create name zo_case inputs {A B C} outputs Y devices {}]
    foreach device $devices {
        lassign $device name type drain gate source group
        dict lappend out devices [dict create name $name type $type drain $drain \
            gate $gate source $source group $group]
    }
    return $out
}

proc sizes {args} {
    set groups [dict create]
    foreach {group fingers stack} $args {
        dict set groups $group [dict create fingers $fingers finger_width 0.42 \
            length 0.15 stack $stack]
    }
    return [dict create cell zo_case groups $groups]
}

proc text {sequence} {
    set out {}
    foreach finger $sequence {
        if {$finger eq "break"} {
            lappend out |
        } else {
            lappend out [dict get $finger left]-[dict get $finger gate]-[dict get $finger right]
        }
    }
    return [join $out " "]
}

proc band {path type} {
    global template
    set topology [zonal::topology::read $path $template]
    set chains {}
    foreach chain [zonal::strings::strings $topology [zonal::decision::start $topology]] {
        if {[dict get $chain type] eq $type} { lappend chains $chain }
    }
    return [text [zonal::layout::sequence $chains]]
}

# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------

set twoHigh [topology {
    {M1 nfet Y A n1 g}
    {M2 nfet n1 B VGND g}
}]
set threeHigh [topology {
    {M1 nfet Y A n1 g}
    {M2 nfet n1 B n2 g}
    {M3 nfet n2 C VGND g}
}]

foreach fingers {1 2 3 4} {
    test order-strings-two-$fingers "a two-high stack of $fingers fingers is $fingers strings" -body {
        set chains [zonal::strings::strings $twoHigh [sizes g $fingers 1]]
        set sequence [zonal::layout::sequence $chains]
        list [llength $chains] [dict get [lindex $chains 0] nets] [llength $sequence] \
            [llength [lsort -unique [lmap f $sequence {
                expr {[dict get $f inner_left] ? [dict get $f left] : [continue]}}]]]
    } -result [list 1 {Y n1 VGND} [expr {2 * $fingers}] $fingers]

    test order-strings-three-$fingers "a three-high stack of $fingers fingers has bare middle gates" -body {
        set chains [zonal::strings::strings $threeHigh [sizes g $fingers 1]]
        set sequence [zonal::layout::sequence $chains]
        set bare 0
        foreach finger $sequence {
            if {[dict get $finger inner_left] && [dict get $finger inner_right]} { incr bare }
        }
        list [dict get [lindex $chains 0] nets] [llength $sequence] $bare
    } -result [list {Y n1 n2 VGND} [expr {3 * $fingers}] $fingers]
}

test order-strings-mirrored "neighbouring strings are mirrored and share their ends" -body {
    text [zonal::layout::sequence [zonal::strings::strings $twoHigh [sizes g 3 1]]]
} -result "Y-A-n1_1 n1_1-B-VGND VGND-B-n1_2 n1_2-A-Y Y-A-n1_3 n1_3-B-VGND"

test order-strings-cdl "the schematic has one inner net per string" -body {
    lmap finger [zonal::strings::fingers $twoHigh [sizes g 2 1]] {
        list [dict get $finger name] [dict get $finger copy] [dict get $finger drain] [dict get $finger source]
    }
} -result {{M1 1 Y n1_1} {M1 2 Y n1_2} {M2 1 n1_1 VGND} {M2 2 n1_2 VGND}}

test order-strings-single "a single-finger string keeps its inner net's name" -body {
    lmap finger [zonal::strings::fingers $twoHigh [sizes g 1 1]] { dict get $finger drain }
} -result {Y n1}

test order-strings-stack "a stacked group draws each device as two in series" -body {
    set chains [zonal::strings::strings $twoHigh [sizes g 1 2]]
    list [dict get [lindex $chains 0] nets] [dict get [lindex $chains 0] gates]
} -result {{Y M1_mid n1 M2_mid VGND} {A A B B}}

test order-strings-parallel "a net with three terminals is not inner" -body {
    set chains [zonal::strings::strings [topology {
        {M1 nfet n2 A VGND g}
        {M2 nfet n2 B VGND g}
        {M3 nfet Y C n2 g}
    }] [sizes g 1 1]]
    lmap chain $chains { dict get $chain nets }
} -result {{n2 VGND} {n2 VGND} {Y n2}}

test order-strings-counts "a string over groups of different finger counts is refused, naming the net" -body {
    zonal::strings::strings [topology {
        {M1 nfet Y A n1 g}
        {M2 nfet n1 B VGND h}
    }] [sizes g 2 1 h 3 1]
} -returnCodes error -result "series net n1 joins groups of 2 and 3 fingers, which cannot be drawn as strings"

test order-strings-widths "a string over fingers of two widths is refused, naming the net" -body {
    set decision [sizes g 1 1 h 1 1]
    dict set decision groups h finger_width 0.5
    zonal::strings::strings [topology {
        {M1 nfet Y A n1 g}
        {M2 nfet n1 B VGND h}
    }] $decision
} -returnCodes error -result "series net n1 joins fingers of 0.42 and 0.5 um, which cannot be drawn as one string"

test order-strings-loop "a loop of series devices is refused, naming a net" -body {
    zonal::strings::strings [topology {
        {M1 nfet n1 A n2 g}
        {M2 nfet n2 B n1 g}
    }] [sizes g 1 1]
} -returnCodes error -match glob -result "net n* closes a loop of series devices"

test order-strings-missing "a device whose group the decision lacks is refused" -body {
    zonal::strings::strings $twoHigh [sizes h 1 1]
} -returnCodes error -match glob -result "device M1: the decision has no group g"

# ------------------------------------------------------------------------------
# Band order of the library's topologies
# ------------------------------------------------------------------------------

set cells [file join $root cells]
set cases [file join $root tests cases order]

test order-band-inv-n "zo_inv_1 pull-down" -body {
    band [file join $cells zo_inv_1.tcl] nfet
} -result "Y-A-VGND"

test order-band-inv-p "zo_inv_1 pull-up, three fingers sharing their contacts" -body {
    band [file join $cells zo_inv_1.tcl] pfet
} -result "Y-A-VPWR VPWR-A-Y Y-A-VPWR"

test order-band-majn-n "zo_majn_1 pull-down in one path" -body {
    band [file join $cells zo_majn_1.tcl] nfet
} -result "n2-A-VGND VGND-B-n2 n2-C-Y Y-A-n1 n1-B-VGND"

test order-band-majn-p "zo_majn_1 pull-up in one path" -body {
    band [file join $cells zo_majn_1.tcl] pfet
} -result "p2-A-VPWR VPWR-A-p2 p2-A-VPWR VPWR-B-p2 p2-B-VPWR VPWR-B-p2 p2-C-Y Y-C-p2 p2-C-Y Y-A-p1 p1-B-VPWR"

test order-band-mux-n "transmission-gate mux pull-down, two paths" -body {
    band [file join $cases zo_mux2i_case.tcl] nfet
} -result "A0-S_B-m m-S-A1 | S_B-S-VGND VGND-m-Y"

test order-band-mux-p "transmission-gate mux pull-up, two paths" -body {
    band [file join $cases zo_mux2i_case.tcl] pfet
} -result "A0-S-m m-S_B-A1 | S_B-S-VPWR VPWR-m-Y Y-m-VPWR"

test order-band-xor-n "XOR with output inverter, no single path, one break" -body {
    band [file join $cases zo_xor2_case.tcl] nfet
} -result "VGND-B-n1 n1-A-x x-A_B-n2 n2-B_B-VGND VGND-B-B_B | Y-x-VGND VGND-A-A_B"

test order-band-clkbuf-p "two-stage buffer pull-up in one path" -body {
    band [file join $cases zo_clkbuf_case.tcl] pfet
} -result "x-A-VPWR VPWR-A-x x-A-VPWR VPWR-x-Y Y-x-VPWR VPWR-x-Y Y-x-VPWR VPWR-x-Y Y-x-VPWR VPWR-x-Y Y-x-VPWR VPWR-x-Y Y-x-VPWR VPWR-x-Y Y-x-VPWR"

# ------------------------------------------------------------------------------
# Trails
# ------------------------------------------------------------------------------

test order-trails-none "a band of two devices with no common net breaks once" -body {
    zonal::layout::trails {{Y n1} {n2 VGND}}
} -result {{{0 1}} {{1 1}}}

test order-trails-start "the walk starts at either odd net" -body {
    list [zonal::layout::trails {{a b} {b c}} 0] [zonal::layout::trails {{a b} {b c}} 1]
} -result {{{{0 1} {1 1}}} {{{1 0} {0 0}}}}

test order-trails-tie "ties between edges follow their listing order" -body {
    list [zonal::layout::trails {{x y} {x y} {x z}}] [zonal::layout::trails {{x z} {x y} {x y}}]
} -result {{{{0 1} {1 0} {2 1}}} {{{1 1} {2 0} {0 1}}}}

test order-trails-empty "an empty band has no trails" -body {
    zonal::layout::trails {}
} -result {}

test order-reverse "a reversed band swaps every finger's sides" -body {
    text [zonal::layout::reverse [zonal::layout::sequence \
        [zonal::strings::strings $twoHigh [sizes g 1 1]]]]
} -result "VGND-B-n1 n1-A-Y"

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

proc finger {gate} {
    return [dict create gate $gate left x right x inner_left 0 inner_right 0]
}

proc pattern {columns} {
    lmap column $columns {
        set word ""
        foreach band {n p} {
            if {[dict exists $column $band]} { append word $band }
        }
        list $word [dict get $column gate]
    }
}

test order-columns-pair "same-gate fingers stand over each other" -body {
    set lower [lmap gate {A B C} { finger $gate }]
    set upper [lmap gate {A B C} { finger $gate }]
    pattern [lindex [zonal::layout::candidates $lower $upper 4] 0]
} -result {{np A} {np B} {np C}}

test order-columns-slot "an unpartnered finger gets an empty slot opposite" -body {
    set lower [lmap gate {A C} { finger $gate }]
    set upper [lmap gate {A B C} { finger $gate }]
    pattern [lindex [zonal::layout::candidates $lower $upper 4] 0]
} -result {{np A} {p B} {np C}}

test order-columns-never "two different gates never share a column" -body {
    set lower [lmap gate {A B} { finger $gate }]
    set upper [lmap gate {C D} { finger $gate }]
    pattern [lindex [zonal::layout::candidates $lower $upper 4] 0]
} -result {{n A} {n B} {p C} {p D}}

test order-columns-reversed "a band is tried backwards when that pairs more" -body {
    set lower [lmap gate {A B C} { finger $gate }]
    set upper [lmap gate {C B A} { finger $gate }]
    set columns [lindex [zonal::layout::candidates $lower $upper 4] 0]
    list [llength [zonal::layout::candidates $lower $upper 4]] [pattern $columns]
} -result {2 {{np A} {np B} {np C}}}

test order-columns-all "every longest alignment is listed once" -body {
    set lower [list [finger A]]
    set upper [lmap gate {A A A} { finger $gate }]
    llength [zonal::layout::alignments $lower $upper 16]
} -result 3

test order-columns-limit "the alignment list stops at its count" -body {
    set lower [list [finger A]]
    set upper [lmap gate {A A A} { finger $gate }]
    llength [zonal::layout::alignments $lower $upper 2]
} -result 2

test order-columns-break "a break never pairs and leaves no column" -body {
    set lower [list [finger A] break [finger B]]
    set upper [list [finger A] [finger B]]
    pattern [lindex [zonal::layout::candidates $lower $upper 4] 0]
} -result {{np A} {np B}}

cleanupTests

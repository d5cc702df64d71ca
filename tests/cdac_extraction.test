package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout cdac_extraction.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

test extraction-known {top to substrate in either node order and unit, plate coupling apart} -body {
    set figures [cdac_extraction::figures [file join $cases cdac_extraction_known.spice] 3 2]
    list [near [dict get $figures top_to_ground_ff] 4.0] [near [dict get $figures top_to_bottom_ff] 2.5] \
        [near [dict get $figures bottom_to_ground_ff] 0.6]
} -result {1 1 1}

test extraction-units {a unit count other than the drawn one fails} -body {
    cdac_extraction::figures [file join $cases cdac_extraction_known.spice] 4 2
} -returnCodes error -match glob -result {*3 units between top and 2 bottom plates*}

test extraction-split {a unit cut off the top plate fails} -body {
    cdac_extraction::figures [file join $cases cdac_extraction_split.spice] 2 2
} -returnCodes error -match glob -result {*1 units between top and 1 bottom plates*}

test extraction-garbled {a garbled capacitance fails} -body {
    cdac_extraction::figures [file join $cases cdac_extraction_garbled.spice] 2 2
} -returnCodes error -match glob -result {*garbled*}

test extraction-missing {a missing netlist fails} -body {
    cdac_extraction::figures [file join $cases no_such_extraction.spice] 3 2
} -returnCodes error -match glob -result {*no_such_extraction*}

cleanupTests

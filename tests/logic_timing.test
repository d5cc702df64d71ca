package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice logic_timing.tcl]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

set channel [open [file join $root tests cases liberty_arc.lib]]
set text [read $channel]
close $channel
set timing [arc $text test_buf X]

# TABLE LOOKUP
test lookup-grid {a grid point reads its row by transition and its column by load} -body {
    lookup $timing cell_rise 0.2 0.1
} -result 6.0

test lookup-between {midway in both axes reads the mean of four corners} -body {
    near [lookup $timing cell_rise 0.15 0.0055] 3.0
} -result 1

test lookup-last-cell {a point in the last cell interpolates towards its far corner} -body {
    near [lookup $timing cell_rise 0.3 0.055] [expr {(5.0 + 6.0 + 8.0 + 9.5) / 4}]
} -result 1

test lookup-missing {a table that is not there fails} -body {
    lookup $timing fall_transition 0.2 0.01
} -returnCodes error -match glob -result {*no fall_transition table*}

test lookup-short-row {a row with too few values fails} -body {
    lookup $timing cell_fall 0.2 0.01
} -returnCodes error -match glob -result {*2 values for 3 loads*}

test lookup-garbled {a garbled value fails} -body {
    lookup $timing rise_transition 0.2 0.01
} -returnCodes error -match glob -result {*garbled value 'x'*}

test arc-missing-pin {a pin that is not there fails} -body {
    arc $text test_buf Y
} -returnCodes error -match glob -result {*no pin Y*}

test ramp-whole {a 20 to 80% transition becomes the whole ramp} -body {
    near [ramp 0.06] 0.1
} -result 1

cleanupTests

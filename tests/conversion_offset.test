package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim measure.tcl]
source [file join $root trim converter_tester.tcl]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

# STAND-IN CONVERTER
# An ideal converter whose first decision trips at SHIFT mV, in place of the transistor
# tester's conversions.
namespace eval stand_in {
    variable shift_mv 0.0
    variable seen {}
}
proc converter_tester::convert {inputs_lsb} {
    set codes {}
    foreach input $inputs_lsb {
        lappend ::stand_in::seen $input
        set volts [expr {$input * $::converter_tester::lsb - $::stand_in::shift_mv * 1e-3}]
        lappend codes [expr {min(1023, max(0, int(floor($volts / $::converter_tester::lsb)) + 512))}]
    }
    dict create codes $codes starts {} from 0 to 0
}

test first-decision-inputs {ramp steps in mV become inputs in LSB} -body {
    set stand_in::seen {}
    converter_tester::first_decision::ramp -2.34375 2.34375 3
    lmap input $stand_in::seen {format %.6f $input}
} -result {-1.000000 0.000000 1.000000}

test first-decision-sign {the first decision is high from code 512 up} -body {
    set stand_in::shift_mv 0.0
    converter_tester::first_decision::ramp -0.1 0.05 5
} -result {0 0 1 1 1}

test first-decision-offset {a planted offset of 1.3 mV is found by the offset ramps} -body {
    set stand_in::shift_mv 1.3
    set result [measure::offset_narrow_first converter_tester::first_decision 4.0 60.0]
    near [dict get $result trip_mv] 1.3 0.051
} -result 1

test first-decision-negative {a planted offset of -7.7 mV needs the wide ramp and keeps its sign} -body {
    set stand_in::shift_mv -7.7
    set result [measure::offset_narrow_first converter_tester::first_decision 4.0 60.0]
    near [dict get $result trip_mv] -7.7 0.051
} -result 1

test first-decision-garbled {a garbled step fails} -body {
    converter_tester::first_decision::ramp -1.0 fine 3
} -returnCodes error -match glob -result {*garbled ramp*}

cleanupTests

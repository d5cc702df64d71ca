package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim measure.tcl]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

# WINDOWS
test trip-up-known {midpoint of the first rising transition} -body {
    set inputs [measure::ramp_inputs -1.0 0.1 21]
    set decisions [lmap value $inputs {expr {$value > 0.33 ? 1 : 0}}]
    near [measure::trip_up $inputs $decisions] 0.35
} -result 1

test trip-up-negative {a trip point below zero keeps its sign} -body {
    set inputs [measure::ramp_inputs -5.0 0.5 21]
    set decisions [lmap value $inputs {expr {$value > -2.2 ? 1 : 0}}]
    near [measure::trip_up $inputs $decisions] -2.25
} -result 1

test trip-down-known {midpoint of the first falling transition} -body {
    set inputs [measure::ramp_inputs 1.0 -0.1 21]
    set decisions [lmap value $inputs {expr {$value > -0.22 ? 1 : 0}}]
    near [measure::trip_down $inputs $decisions] -0.25
} -result 1

test trip-up-tripped {a window that starts tripped fails} -body {
    measure::trip_up {0.0 0.1 0.2} {1 1 1}
} -returnCodes error -match glob -result {*starts already tripped*}

test trip-up-never {a window that never trips fails} -body {
    measure::trip_up {0.0 0.1 0.2} {0 0 0}
} -returnCodes error -match glob -result {*never trips*}

test trip-down-wrong-edge {a falling window read as rising fails} -body {
    measure::trip_down {0.2 0.1 0.0} {0 0 1}
} -returnCodes error -match glob -result {*starts already tripped*}

test trip-garbled {a garbled decision fails} -body {
    measure::trip_up {0.0 0.1 0.2} {0 x 1}
} -returnCodes error -match glob -result {*garbled*}

test trip-lengths {inputs and decisions of unequal length fail} -body {
    measure::trip_up {0.0 0.1 0.2} {0 1}
} -returnCodes error -match glob -result {*one decision each*}

test trip-empty {an empty window fails} -body {
    measure::trip_up {} {}
} -returnCodes error -match glob -result {*two or more*}

# TRIM FIGURES
proc linear_trips {offset step} {
    set trips [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        dict set trips $code [expr {$offset + $step * $code}]
    }
    return $trips
}

test figures-linear {ranges and steps of an even trim} -body {
    set figures [measure::trim_figures [linear_trips 2.0 1.2]]
    list [near [dict get $figures range_up_mv] 37.2 1e-6] [near [dict get $figures range_down_mv] 37.2 1e-6] \
        [near [dict get $figures step_max_mv] 1.2 1e-6] [near [dict get $figures step_min_mv] 1.2 1e-6]
} -result {1 1 1 1}

test figures-worst-low {the largest and a negative step below zero are found} -body {
    set trips [linear_trips 0.0 1.0]
    dict set trips -20 [expr {[dict get $trips -20] + 2.5}]
    set figures [measure::trim_figures $trips]
    list [near [dict get $figures step_max_mv] 3.5 1e-6] [dict get $figures step_max_code] \
        [near [dict get $figures step_min_mv] -1.5 1e-6] [dict get $figures step_min_code]
} -result {1 -21 1 -20}

test figures-worst-high {the same faults above zero are found too} -body {
    set trips [linear_trips 0.0 1.0]
    dict set trips 20 [expr {[dict get $trips 20] + 2.5}]
    set figures [measure::trim_figures $trips]
    list [near [dict get $figures step_max_mv] 3.5 1e-6] [dict get $figures step_max_code] \
        [near [dict get $figures step_min_mv] -1.5 1e-6] [dict get $figures step_min_code]
} -result {1 19 1 20}

test figures-down-sign {range down is printed positive for a rising trim} -body {
    set figures [measure::trim_figures [linear_trips 0.0 0.5]]
    expr {[dict get $figures range_down_mv] > 0 && [dict get $figures range_up_mv] > 0}
} -result 1

test figures-missing {a missing code fails} -body {
    set trips [linear_trips 0.0 1.0]
    dict unset trips 7
    measure::trim_figures $trips
} -returnCodes error -match glob -result {*code 7*}

# RAMP OFFSET
# A model comparator with a known trip point and hysteresis answers the ramps.
namespace eval model_tester {
    variable trip 3.3
    variable hysteresis 0.2
    variable last 0
}
proc model_tester::ramp {start step count} {
    variable trip
    variable hysteresis
    variable last
    set decisions {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$start + $i * $step}]
        set threshold [expr {$last ? $trip - $hysteresis / 2 : $trip + $hysteresis / 2}]
        set last [expr {$value > $threshold ? 1 : 0}]
        lappend decisions $last
    }
    return $decisions
}

test offset-ramps-known {trip point and hysteresis from the fine ramps} -body {
    set result [measure::offset_by_ramps model_tester 30.0]
    list [near [dict get $result trip_mv] 3.3 0.051] [near [dict get $result hysteresis_mv] 0.2 0.051]
} -result {1 1}

test offset-ramps-negative {a negative offset keeps its sign} -body {
    set model_tester::trip -7.85
    set result [measure::offset_by_ramps model_tester 30.0]
    near [dict get $result trip_mv] -7.85 0.051
} -result 1

test offset-ramps-outside {an offset outside the coarse window fails} -body {
    set model_tester::trip 45.0
    measure::offset_by_ramps model_tester 30.0
} -returnCodes error -match glob -result {*never trips*}

cleanupTests

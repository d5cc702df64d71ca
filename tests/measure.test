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
    variable coarse_shift 0.0
}
# coarse_shift moves the trip point that the 1 mV ramps see, as a noise burst would.
proc model_tester::ramp {start step count} {
    variable trip
    variable hysteresis
    variable last
    variable coarse_shift
    set decisions {}
    set seen [expr {abs($step) >= 1.0 ? $trip + $coarse_shift : $trip}]
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$start + $i * $step}]
        set threshold [expr {$last ? $seen - $hysteresis / 2 : $seen + $hysteresis / 2}]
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

test offset-ramps-coarse-late {a coarse ramp that trips 2.5 mV late still finds the trip point} -body {
    set model_tester::trip 1.2
    set model_tester::coarse_shift 2.5
    set result [measure::offset_by_ramps model_tester 30.0]
    set model_tester::coarse_shift 0.0
    near [dict get $result trip_mv] 1.2 0.051
} -result 1

test offset-ramps-coarse-early {a coarse ramp that trips 2.5 mV early still finds the trip point} -body {
    set model_tester::trip -4.4
    set model_tester::coarse_shift -2.5
    set result [measure::offset_by_ramps model_tester 30.0]
    set model_tester::coarse_shift 0.0
    near [dict get $result trip_mv] -4.4 0.051
} -result 1

test offset-ramps-coarse-lost {a coarse ramp 9 mV off fails rather than guess} -body {
    set model_tester::trip 0.0
    set model_tester::coarse_shift 9.0
    catch {measure::offset_by_ramps model_tester 30.0} message
    set model_tester::coarse_shift 0.0
    set message
} -match glob -result {*starts already tripped*}

test offset-ramps-outside {an offset outside the coarse window fails} -body {
    set model_tester::trip 45.0
    measure::offset_by_ramps model_tester 30.0
} -returnCodes error -match glob -result {*never trips*}

# CHUNKED RISING RAMP
# The model's trip at 3.33 mV, no hysteresis: the 0.1 mV ramp from 1.0 trips between 3.3 and
# 3.4 (decision 25) whatever the chunk, and runs no further chunk once tripped.
namespace eval count_tester {
    variable calls 0
}
proc count_tester::ramp {start step count} {
    incr ::count_tester::calls $count
    model_tester::ramp $start $step $count
}

test chunked-known {a chunked ramp finds the whole window's trip point and stops there} -body {
    set model_tester::trip 3.33
    set model_tester::hysteresis 0.0
    set model_tester::last 0
    set count_tester::calls 0
    set trip [measure::trip_chunked count_tester up 1.0 0.1 50 10]
    set whole [measure::trip_up [measure::ramp_inputs 1.0 0.1 50] [model_tester::ramp 1.0 0.1 50]]
    list [near $trip 3.35 0.001] [near $trip $whole 0.001] $count_tester::calls
} -result {1 1 30}

test chunked-odd {a chunk that does not divide the window still finds the trip point} -body {
    set model_tester::last 0
    near [measure::trip_chunked model_tester up 0.0 0.1 50 7] 3.35 0.001
} -result 1

test chunked-tripped {a window that starts tripped fails, with a chunk of one too} -body {
    set model_tester::last 0
    list [catch {measure::trip_chunked model_tester up 4.0 0.1 50 10} a] [string match "*starts already tripped*" $a] \
        [catch {measure::trip_chunked model_tester up 4.0 0.1 50 1} b] [string match "*starts already tripped*" $b]
} -result {1 1 1 1}

test chunked-never {a window that never trips fails} -body {
    set model_tester::last 0
    measure::trip_chunked model_tester up -20.0 0.1 50 10
} -returnCodes error -match glob -result {*never trips*}

test chunked-garbled {a garbled chunk fails} -body {
    measure::trip_chunked model_tester up 1.0 0.1 50 ten
} -returnCodes error -match glob -result {*whole numbers*}

test chunked-down-known {a chunked falling ramp finds the whole window's trip point and stops there} -body {
    set model_tester::trip 3.33
    set model_tester::last 1
    set count_tester::calls 0
    set trip [measure::trip_chunked count_tester down 6.0 -0.1 50 10]
    set model_tester::last 1
    set whole [measure::trip_down [measure::ramp_inputs 6.0 -0.1 50] [model_tester::ramp 6.0 -0.1 50]]
    list [near $trip 3.35 0.001] [near $trip $whole 0.001] $count_tester::calls
} -result {1 1 30}

test chunked-down-tripped {a falling window that starts low fails} -body {
    set model_tester::last 0
    measure::trip_chunked model_tester down 1.0 -0.1 50 10
} -returnCodes error -match glob -result {*starts already tripped*}

test chunked-down-never {a falling window that stays high fails} -body {
    set model_tester::last 1
    measure::trip_chunked model_tester down 40.0 -0.1 50 10
} -returnCodes error -match glob -result {*never trips*}

test chunked-direction {a direction other than up or down fails} -body {
    measure::trip_chunked model_tester sideways 1.0 0.1 50 10
} -returnCodes error -match glob -result {*neither up nor down*}

# Coarse ramp from -30 mV trips at decision 35 (4 mV), so with chunks of five it takes 35
# decisions; the rising fine ramp from 2.75 mV trips at its 13th (3.35 mV) and takes 15; the
# falling one from 3.825 mV trips at its 11th (3.325 mV) and takes 15.
test offset-ramps-stop {the offset ramps stop after the chunk that trips} -body {
    set model_tester::trip 3.33
    set model_tester::hysteresis 0.0
    set model_tester::last 0
    set count_tester::calls 0
    set result [measure::offset_by_ramps count_tester 30.0 5]
    list [near [dict get $result trip_mv] 3.3375 0.0001] $count_tester::calls
} -result {1 65}

test offset-ramps-negative-hysteresis {a falling trip point 0.8 mV above the rising one moves the falling window up} -body {
    set model_tester::trip 3.3
    set model_tester::hysteresis -0.8
    set model_tester::last 0
    set result [measure::offset_by_ramps model_tester 30.0]
    set model_tester::hysteresis 0.0
    list [near [dict get $result trip_mv] 3.3 0.051] [near [dict get $result hysteresis_mv] -0.8 0.051]
} -result {1 1}

test offset-narrow-wide {an offset outside the narrow window is found by the wide one} -body {
    set model_tester::trip -17.2
    set model_tester::last 0
    near [dict get [measure::offset_narrow_first model_tester 10.0 60.0] trip_mv] -17.2 0.051
} -result 1

namespace eval broken_tester {}
proc broken_tester::ramp {start step count} {
    error "ngspice failed on 'resume': doAnalyses: TRAN:  Timestep too small"
}

test offset-narrow-error {a simulator error is not retried on the wide window} -body {
    measure::offset_narrow_first broken_tester 10.0 60.0
} -returnCodes error -match glob -result {*Timestep too small*}

# CONVERTER FIGURES

test ideal-code-centres {code centres on both sides of mid-scale} -body {
    list [measure::ideal_code 460.5] [measure::ideal_code -460.5] [measure::ideal_code 0.5] \
        [measure::ideal_code -0.5]
} -result {972 51 512 511}

test ideal-code-clips {inputs beyond full scale clip to the end codes} -body {
    list [measure::ideal_code 600] [measure::ideal_code -600]
} -result {1023 0}

test ideal-code-garbled {a garbled input fails} -body {
    measure::ideal_code 4x0
} -returnCodes error -match glob -result {*garbled input*}

test code-error-first {the worst error is found when it comes first} -body {
    measure::code_error {460.5 -460.5 0.5} {969 52 512}
} -result 3

test code-error-last {the worst error is found when it comes last} -body {
    measure::code_error {460.5 -460.5 0.5} {973 51 508}
} -result 4

test code-error-sign {a code below its ideal counts as much as one above} -body {
    list [measure::code_error {51.5} {561}] [measure::code_error {51.5} {565}]
} -result {2 2}

test code-error-missing {fewer codes than inputs fail} -body {
    measure::code_error {460.5 -460.5} {972}
} -returnCodes error -match glob -result {*2 inputs and 1 codes*}

test code-error-garbled {a garbled code fails} -body {
    measure::code_error {460.5} {x}
} -returnCodes error -match glob -result {*garbled code*}

test code-error-empty {no conversions fail} -body {
    measure::code_error {} {}
} -returnCodes error -match glob -result {*0 inputs*}

# An array of 511 units of 20 fF with 15 fF of parasitic at the top plate: the total is
# 10.235 pF and a vref step reaches it through 256 units.
test parasitics-known {unit and parasitic from total capacitance and coupling} -body {
    set total 10.235e-12
    set gain [expr {256 * 20e-15 / $total}]
    set figures [measure::top_plate_parasitics $total $total $gain $gain]
    list [near [dict get $figures unit_cap_ff] 20.0 1e-6] [near [dict get $figures cp_p_ff] 15.0 1e-6] \
        [near [dict get $figures cp_n_units] 0.75 1e-6]
} -result {1 1 1}

test parasitics-sides {each side keeps its own parasitic} -body {
    set total_p 10.235e-12
    set total_n 10.260e-12
    set figures [measure::top_plate_parasitics $total_p $total_n \
        [expr {256 * 20e-15 / $total_p}] [expr {256 * 20e-15 / $total_n}]]
    list [near [dict get $figures cp_p_ff] 15.0 1e-6] [near [dict get $figures cp_n_ff] 40.0 1e-6]
} -result {1 1}

test parasitics-gain-one {a coupling gain of one fails} -body {
    measure::top_plate_parasitics 10e-12 10e-12 1.0 0.5
} -returnCodes error -match glob -result {*gain of 1*}

test parasitics-garbled {a missing capacitance fails} -body {
    measure::top_plate_parasitics {} 10e-12 0.5 0.5
} -returnCodes error -match glob -result {*garbled*}

test power-known {a delivered current gives positive power} -body {
    near [measure::drawn_power_uw -20e-6 1.2] 24.0 1e-9
} -result 1

test power-absorbed {a supply that absorbs current fails} -body {
    measure::drawn_power_uw 3e-6 1.8
} -returnCodes error -match glob -result {*absorbs*}

test power-garbled {a garbled current fails} -body {
    measure::drawn_power_uw nan 1.8
} -returnCodes error -match glob -result {*garbled*}

# EVALUATION EDGES
proc settled_plates {} {
    lrepeat 17 0.0
}

test settling-settled {plates on their rails leave no error} -body {
    set plates_p [lreplace [settled_plates] 0 0 1.2]
    set plates_n [lreplace [settled_plates] 1 1 1.2]
    near [measure::settling_error_lsb $plates_p $plates_n 1.2] 0.0 1e-12
} -result 1

test settling-p-short {a 128-unit P plate 2.4 mV short of vref reads minus a quarter LSB} -body {
    set plates_p [lreplace [settled_plates] 0 0 1.1976]
    near [measure::settling_error_lsb $plates_p [settled_plates] 1.2] [expr {-128 * 0.0024 / 511 / (2.4 / 1024)}] 1e-9
} -result 1

test settling-n-sign {the same plate short on the N side reads plus} -body {
    set plates_n [lreplace [settled_plates] 0 0 1.1976]
    expr {[measure::settling_error_lsb [settled_plates] $plates_n 1.2] > 0.25}
} -result 1

test settling-falling {a falling plate above vss counts against vss, by its units} -body {
    set plates_p [lreplace [settled_plates] 2 2 0.0048]
    near [measure::settling_error_lsb $plates_p [settled_plates] 1.2] [expr {64 * 0.0048 / 511 / (2.4 / 1024)}] 1e-9
} -result 1

test settling-count {sixteen plates fail} -body {
    measure::settling_error_lsb [lrange [settled_plates] 1 end] [settled_plates] 1.2
} -returnCodes error -match glob -result {*16 bottom plates*}

test settling-garbled {a garbled plate voltage fails} -body {
    measure::settling_error_lsb [lreplace [settled_plates] 3 3 nan] [settled_plates] 1.2
} -returnCodes error -match glob -result {*garbled*}

test largest-first {the largest magnitude first, negative} -body {
    measure::largest_magnitude {-0.3 0.1 0.2}
} -result -0.3

test largest-last {the largest magnitude last} -body {
    measure::largest_magnitude {0.1 -0.2 0.3}
} -result 0.3

test largest-empty {no values fail} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a garbled value fails} -body {
    measure::largest_magnitude {0.1 x}
} -returnCodes error -match glob -result {*garbled*}

cleanupTests

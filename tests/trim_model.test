package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

# A model comparator: trip point offset + step * code, seeded gaussian input noise.
namespace eval model {
    variable offset 0.0
    variable step 1.2
    variable sigma 0.3
    variable code 0
    variable stuck {}
    variable hysteresis 0.0
    variable last 0
}
# hysteresis (mV) gives the model memory: after a high decision its trip point sits half
# of it lower, after a low one half of it higher.
proc model::setup {offset step sigma {stuck {}} {hysteresis 0.0}} {
    set ::model::offset $offset
    set ::model::step $step
    set ::model::sigma $sigma
    set ::model::stuck $stuck
    set ::model::hysteresis $hysteresis
    set ::model::last 0
    expr {srand(7)}
}
proc model::set_code {value} {set ::model::code $value}
proc model::gauss {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}
}
proc model::decisions {count} {
    variable offset
    variable step
    variable sigma
    variable code
    variable stuck
    variable hysteresis
    variable last
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set trip [expr {$offset + $step * $code + ($last ? -$hysteresis : $hysteresis) / 2.0}]
        if {$stuck ne {}} {
            lappend result $stuck
        } else {
            set last [expr {$sigma * [gauss] > $trip ? 1 : 0}]
            lappend result $last
        }
    }
    return $result
}
proc model::trip {value} {expr {$::model::offset + $::model::step * $value}}

test model-positive-trip {a trip point above zero takes a negative code} -body {
    model::setup 9.0 1.2 0.3
    dict get [trim::search model] code
} -result -7

test model-negative-trip {a trip point below zero takes a positive code} -body {
    model::setup -14.0 1.2 0.3
    dict get [trim::search model] code
} -result 12

test model-nearer-beyond {at 0.9 of a step the code beyond the search wins} -body {
    # trip(2) = -0.9 step, trip(3) = +0.1 step
    model::setup [expr {-2.9 * 1.2}] 1.2 0.3
    dict get [trim::search model] code
} -result 3

test model-nearer-found {at 0.1 of a step the code the search found stays} -body {
    model::setup [expr {-2.1 * 1.2}] 1.2 0.3
    dict get [trim::search model] code
} -result 2

test model-beyond-range {an offset beyond the range fails with its message} -body {
    model::setup -60.0 1.2 0.3
    trim::search model
} -returnCodes error -match glob -result {*never change*beyond the trim range*}

test model-stuck-high {a stuck high output fails} -body {
    model::setup 0.0 1.2 0.3 1
    trim::search model
} -returnCodes error -match glob -result {*stuck*}

test model-stuck-low {a stuck low output fails} -body {
    model::setup 0.0 1.2 0.3 0
    trim::search model
} -returnCodes error -match glob -result {*stuck*}

test model-residual {every offset within the range leaves at most half a step plus noise} -body {
    set worst 0.0
    foreach offset {-33.3 -20.1 -7.7 -0.5 0.4 6.6 17.9 35.2} {
        model::setup $offset 1.2 0.3
        set residual [expr {abs([model::trip [dict get [trim::search model] code]])}]
        if {$residual > $worst} {set worst $residual}
    }
    expr {$worst <= 0.6 + 0.3}
} -result 1

test model-memory-walk {a search that memory ends a code short is walked to the crossing} -body {
    # trip(5) = -0.5 mV, trip(6) = +1.0 mV; 1 mV of hysteresis makes code 5 vote low in the
    # search after the low decisions at codes 8 and 6.
    model::setup -8.0 1.5 0.2 {} 1.0
    dict get [trim::search model] code
} -result 5

test model-memory-unanimous {memory can still leave the code beyond a unanimous pair (listed miss)} -body {
    # trip(-1) = -0.1 mV, trip(0) = +1.4 mV: the pair votes 25 of 25 and 0 of 25, a tie,
    # and the tie's re-vote after low decisions reads both codes low. The nearer code is -1.
    model::setup 1.4 1.5 0.2 {} 1.0
    dict get [trim::search model] code
} -result -1

test model-garbled {a garbled decision fails} -body {
    namespace eval garbled {
        proc set_code {value} {}
        proc decisions {count} {lrepeat $count maybe}
    }
    trim::search garbled
} -returnCodes error -match glob -result {*decision 'maybe'*}

test model-short {a tester that returns too few decisions fails} -body {
    namespace eval short {
        proc set_code {value} {}
        proc decisions {count} {lrepeat [expr {$count - 1}] 1}
    }
    trim::search short
} -returnCodes error -match glob -result {*returned 24 decisions*}

cleanupTests

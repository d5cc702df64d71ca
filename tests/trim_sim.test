package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root trim trim.tcl]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim measure.tcl]

# Each case runs the procedure on the comparator bench at tt with a planted input offset,
# then ramps the codes around the one found. The votes see 0.3 mV rms of seeded noise
# here, near the .noise estimate, so that the cases do not depend on the noise deck.
set sigma 0.3
set folder [file join $root build tests trim_sim [pid]]
file mkdir $folder
set header [spice::header [file join $folder header.spice] tt]
set netlist [spice::netlist [file join $folder netlist.spice] {comparator trim_array}]

proc start {name args} {
    global folder header netlist sigma
    comparator_tester::start [file join $folder $name] $header $netlist 1.8 -noise_mv $sigma {*}$args
}

proc trip {code {limit 6.0}} {
    comparator_tester::set_code $code
    dict get [measure::offset_by_ramps comparator_tester $limit] trip_mv
}

# The found code must leave no more offset than either neighbour, within the vote noise.
proc nearest {code} {
    set here [expr {abs([trip $code])}]
    set best $here
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {abs($neighbour) <= 31} {
            set other [expr {abs([trip $neighbour])}]
            if {$other < $best} {set best $other}
        }
    }
    expr {$here <= $best + $::sigma}
}

test planted-plus-9 {a +9 mV input offset takes a positive code at the nearest step} -body {
    start plus9 -planted_mv 9.0
    set code [dict get [trim::search comparator_tester] code]
    set result [list [expr {$code > 0}] [nearest $code]]
    comparator_tester::stop
    set result
} -result {1 1}

test planted-minus-14 {a -14 mV input offset takes a negative code at the nearest step} -body {
    start minus14 -planted_mv -14.0
    set code [dict get [trim::search comparator_tester] code]
    set result [list [expr {$code < 0}] [nearest $code]]
    comparator_tester::stop
    set result
} -result {1 1}

test planted-nine-tenths {at 0.9 of a step past a code the nearer code wins} -body {
    start tenths
    set low [trip 2]
    set high [trip 3]
    # trip points move down by the planted offset: code 2 lands at -0.9 step, code 3 at +0.1
    comparator_tester::plant [expr {$low + 0.9 * ($high - $low)}]
    set code [dict get [trim::search comparator_tester] code]
    comparator_tester::stop
    set code
} -result 3

test planted-beyond-range {an offset beyond the trim range fails with its message} -body {
    start beyond -planted_mv 80.0
    set failed [catch {trim::search comparator_tester} message]
    comparator_tester::stop
    list $failed [string match {*beyond the trim range*} $message]
} -result {1 1}

test stuck-output {a comparator output held low fails with its message} -body {
    start stuck -extra "rstuck comp 0 1"
    set failed [catch {trim::search comparator_tester} message]
    comparator_tester::stop
    list $failed [string match {*stuck*} $message]
} -result {1 1}

cleanupTests

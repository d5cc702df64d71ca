package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory decision_runs]

# Runs benches/decision.sp with a stand-in fixture from tests/cases, returns {status output}
proc run_decision {name fixture_text} {
    global root work
    set channel [open [file join $root benches decision.sp]]
    set deck [read $channel]
    close $channel
    set include ".include benches/comparator_fixture.spice"
    if {[string first $include $deck] < 0} {
        error "decision.sp no longer includes the fixture"
    }
    set deck [string map [list $include "$fixture_text\n.param vdd=1.8 vref=1.2 vcm=0.9"] $deck]

    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp" 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc read_case {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS
# Trip points +20 and -30 mV. Delays are tau ln 2: 1.386 and 0.693 ns at +31,
# 0.693 and 2.079 ns at -31, so the worst is the last of the four. The transient adds
# about 10 ps to every delay, so delays are held to 20 ps and trip points to 0.05 mV,
# far inside a factor of 2 or a swapped edge.
proc near_all {values expected tolerance} {
    foreach value $values answer $expected {
        if {![string is double -strict $value] || abs($value - $answer) > $tolerance} {
            return [list $values not within $tolerance of $expected]
        }
    }
    return near
}

test decision-known-1 {trip points and the worst delay, worst at -31 falling} -body {
    lassign [run_decision known [read_case decision_known.spice]] status output
    list $status \
        [near_all [list [figure $output trip_plus31_mv] [figure $output trip_minus31_mv]] {20.0 -30.0} 0.05] \
        [near_all [list [figure $output t_up_plus31_ns] [figure $output t_down_plus31_ns] \
            [figure $output t_up_minus31_ns] [figure $output t_down_minus31_ns] \
            [figure $output t_decide_ns]] {1.386 0.693 0.693 2.079 2.079} 0.02]
} -result {0 near near}

# The same stand-in with the time constants swapped, so the worst is the first of the four.
test decision-known-2 {worst delay taken at +31 rising} -body {
    set text [string map {
        "tau_up_high=2n tau_down_high=1n tau_up_low=1n tau_down_low=3n"
        "tau_up_high=3n tau_down_high=1n tau_up_low=1n tau_down_low=2n"
    } [read_case decision_known.spice]]
    lassign [run_decision swapped $text] status output
    list $status [near_all [list [figure $output t_up_plus31_ns] [figure $output t_down_minus31_ns] \
        [figure $output t_decide_ns]] {2.079 1.386 2.079} 0.02]
} -result {0 near}

# A low output below ground (an extracted latch gave -47 nV) still counts as low.
test decision-low-below-ground {a low level of -1 mV is read as low} -body {
    set text [string map {"? v(vdd) : 0" "? v(vdd) : -1m"} [read_case decision_known.spice]]
    lassign [run_decision below $text] status output
    list $status [near_all [list [figure $output t_decide_ns]] {2.079} 0.02]
} -result {0 near}

# FAILURES
test decision-stuck {a comp stuck low gives no figure and a failed run} -body {
    lassign [run_decision stuck [read_case decision_stuck.spice]] status output
    list $status [figure $output t_decide_ns] [regexp {never trips} $output]
} -result {1 missing 1}

test decision-wrong-phase {a decision taken while clk is high gives no figure} -body {
    lassign [run_decision late [read_case decision_late.spice]] status output
    list $status [figure $output t_decide_ns] [regexp {error: code} $output]
} -result {1 missing 1}

test decision-no-fixture {a deck without its fixture gives no figure} -body {
    lassign [run_decision missing ""] status output
    list [expr {$status != 0 || [figure $output t_decide_ns] eq "missing"}] [figure $output t_decide_ns]
} -result {1 missing}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim pipe.tcl]
source [file join $root trim testers.tcl]

# A session that only records what it is sent, and answers every command with the reply
# that is set.
set sent {}
set reply {"stop condition met"}

proc record {session command} {
    global sent reply
    lappend sent $command
    return $reply
}

proc recorded {script} {
    set ::sent {}
    rename pipe::send pipe::real_send
    rename record pipe::send
    set failed [catch {uplevel 1 $script} message]
    rename pipe::send record
    rename pipe::real_send pipe::send
    if {$failed} {
        error $message
    }
    return $::sent
}

# TRIM PINS
test pins-nodes {each source drives its own pin through 1k, sign first} -body {
    set lines [split [testers::trim_sources trim_sign trim_mag] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 6] [lindex $lines 11]
} -result {12 {vsign sign_drv 0 dc 0} {vmag4 mag4_drv 0 dc 0} {rsign sign_drv trim_sign 1k} {rmag0 mag0_drv trim_mag0 1k}}

# CODES
test code-positive {+13 sets sign and magnitude bits 0, 2 and 3 at vdd} -body {
    recorded {testers::set_code comparator_tester fake 1.8 13}
} -result {{alter vsign dc = 1.8} {alter vmag0 dc = 1.8} {alter vmag1 dc = 0} {alter vmag2 dc = 1.8} {alter vmag3 dc = 1.8} {alter vmag4 dc = 0}}

test code-negative {-6 leaves sign low and sets bits 1 and 2} -body {
    recorded {testers::set_code comparator_tester fake 1.62 -6}
} -result {{alter vsign dc = 0} {alter vmag0 dc = 0} {alter vmag1 dc = 1.62} {alter vmag2 dc = 1.62} {alter vmag3 dc = 0} {alter vmag4 dc = 0}}

test code-range {a code beyond 31 fails and sends nothing} -body {
    list [catch {recorded {testers::set_code converter_tester fake 1.8 32}} message] $message $::sent
} -result {1 {converter_tester: code '32' out of -31..31} {}}

test code-garbled {a code that is not an integer fails} -body {
    recorded {testers::set_code converter_tester fake 1.8 1.5}
} -returnCodes error -match glob -result {*code '1.5' out of*}

# RUNNING
test resume-reached {a run that meets its stop condition passes} -body {
    recorded {testers::resume_until comparator_tester fake 1e-7 3}
} -result {{delete all} {stop when time > 1e-7} resume}

test resume-short {a run that stops short of its condition fails} -setup {
    set ::reply {"doAnalyses: TRAN:  Timestep too small"}
} -body {
    recorded {testers::resume_until comparator_tester fake 1e-7 3}
} -cleanup {
    set ::reply {"stop condition met"}
} -returnCodes error -match glob -result {comparator_tester: the transient did not reach cycle 3:*}

cleanupTests

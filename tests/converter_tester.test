package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim converter_tester.tcl]

# A session that records what it is sent, runs every transient to its stop and answers
# each reading with the level that `high` gives for that node and cycle.
set sent {}
set high {}

proc pipe::send {session command} {
    lappend ::sent $command
    if {[regexp {^meas tran reading find v\((\w+)\) at=(\S+)$} $command -> name time]} {
        set index [expr {round(($time + 0.6e-9) / $::converter_tester::period) - 1}]
        return [list "reading = [expr {[apply $::high $name $index] ? 1.8 : 0.0}]"]
    }
    return {"stop condition met"}
}

# The tester as start leaves it: in trim mode, with cycle 4 next
proc fresh {levels} {
    set ::sent {}
    set ::high $levels
    set converter_tester::cycle 4
    set converter_tester::mode trim
    set converter_tester::held 0.0
}

# A logic that opens the switch for the 11 cycles from the exit at cycle 4, then converts
# every input to 512 (data9 alone), valid in cycle 15 of each conversion
set recharged {{name index} {
    set count [expr {($index - 15) % 16}]
    switch $name {
        sample {expr {$index >= 15 && $count <= 4}}
        valid {expr {$index >= 15 && $count == 15}}
        data9 {expr {1}}
        default {expr {0}}
    }
}}

# RECHARGE FRAME
test leave-frame {leaving trim mode runs the 11 cycles of the recharge frame once} -body {
    fresh $recharged
    converter_tester::leave_trim
    set first [list $converter_tester::cycle $converter_tester::mode \
        [llength [lsearch -all $sent {alter vtrim_mode dc = 0}]]]
    set sent {}
    converter_tester::leave_trim
    list $first $converter_tester::cycle [llength [lsearch -all $sent {alter vtrim_mode*}]]
} -result {{15 convert 1} 15 0}

test leave-track-first {a track at the exit, as before the recharge frame, fails} -body {
    fresh {{name index} {expr {$name eq "sample" && $index >= 4 && $index <= 8}}}
    converter_tester::leave_trim
} -returnCodes error -result {converter_tester: sample or valid high in cycle 0 of the recharge frame after trim mode}

test leave-valid-last {a valid in the frame's last cycle fails} -body {
    fresh {{name index} {expr {$name eq "valid" && $index == 14}}}
    converter_tester::leave_trim
} -returnCodes error -result {converter_tester: sample or valid high in cycle 10 of the recharge frame after trim mode}

test leave-no-decisions {trim decisions after trim mode was left fail} -body {
    fresh $recharged
    converter_tester::leave_trim
    converter_tester::decisions 3
} -returnCodes error -result {converter_tester: trim decisions asked for after trim mode was left}

# CONVERSIONS AFTER TRIM MODE
test convert-after-frame {the first conversion starts after the recharge frame, the next 16 cycles on} -body {
    fresh $recharged
    set result [converter_tester::convert {0.5 1.5}]
    list [dict get $result starts] [dict get $result codes] \
        [format %.4g [expr {[dict get $result from] / $converter_tester::period}]]
} -result {{15 31} {512 512} 15}

test convert-without-frame {a logic whose first conversion starts at the exit is read as wrong} -body {
    fresh {{name index} {
        switch $name {
            valid {expr {$index % 16 == 3}}
            default {expr {0}}
        }
    }}
    converter_tester::convert {0.5}
} -returnCodes error -match glob -result {*valid is not high in cycle 15 alone of the conversion from cycle 15*}

cleanupTests

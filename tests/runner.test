package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]

proc runner {pending args} {
    global root cases
    set command [list tclsh [file join $root tests run.tcl] -pending [file join $cases $pending]]
    foreach arg $args {
        lappend command [expr {[string match *.test $arg] ? [file join $cases $arg] : $arg}]
    }
    set code [catch {exec {*}$command 2>@1} output]
    list $code [lindex [regexp -all -inline -line {^tests: .*$} $output] end]
}

test runner-pass {two passing cases} -body {
    runner pending_none pass.test
} -result {0 {tests: 2 passed, 0 failed}}

test runner-fail {an unlisted failure fails the run} -body {
    runner pending_none fail.test
} -result {1 {tests: 1 passed, 1 failed}}

test runner-listed {a listed failure is counted but passes the run} -body {
    runner pending_bad fail.test pass.test
} -result {0 {tests: 3 passed, 1 failed}}

test runner-listed-other-file {a listed miss in one file does not cover a failure in another} -body {
    runner pending_bad pass.test fail.test silent.test
} -result {1 {tests: 3 passed, 2 failed}}

test runner-stale {a listed miss that passes fails the run} -body {
    runner pending_stale pass.test
} -result {1 {tests: 2 passed, 1 failed}}

test runner-silent {a file that ends without its result line fails} -body {
    runner pending_none silent.test
} -result {1 {tests: 0 passed, 1 failed}}

test runner-skip {a skipped case fails} -body {
    runner pending_none skip.test
} -result {1 {tests: 1 passed, 1 failed}}

test runner-per-case {a file run case by case sums its cases} -body {
    runner pending_bad -split fail.test fail.test
} -result {0 {tests: 1 passed, 1 failed}}

cleanupTests

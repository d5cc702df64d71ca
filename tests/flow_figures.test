package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
set fixtures [file join $root tests fixtures flow]
source [file join $root benches flow.tcl]

proc case {name} {file join $::cases $name}
proc fixture {name} {file join $::fixtures $name}

# SLACK
test slack-worst-first {the violated output path before the recovery path} -body {
    flow::slack [case setup_worst_first.rpt]
} -result -0.6000

test slack-worst-last {the same paths, the violated one last} -body {
    flow::slack [case setup_worst_last.rpt]
} -result -0.6000

test slack-hold {a single hold path} -body {
    flow::slack [case hold_one_path.rpt]
} -result 0.0750

test slack-no-paths {a report with no path is no figure} -body {
    flow::slack [case no_paths.rpt]
} -returnCodes error -match glob -result {*has 0 paths*}

test slack-missing-line {a path without its slack line} -body {
    flow::slack [case missing_slack.rpt]
} -returnCodes error -match glob -result {*has 2 paths and 1 slack lines*}

test slack-garbled {a slack that is no number} -body {
    flow::slack [case garbled_slack.rpt]
} -returnCodes error -match glob -result {*garbled slack '15.92x0'*}

test slack-sign {a negative slack marked as met} -body {
    flow::slack [case sign_against_verdict.rpt]
} -returnCodes error -match glob -result {*slack -0.6000 marked MET*}

test slack-missing-file {a report that was never written} -body {
    flow::slack [case setup_absent.rpt]
} -returnCodes error -match glob -result {flow: no report *}

test slack-flow-setup {the flow's own slow setup report: a DAC line after a recovery path} -body {
    flow::slack [fixture setup_slow.rpt]
} -result -1.4505

test slack-flow-hold {the flow's own fast hold report} -body {
    flow::slack [fixture hold_fast.rpt]
} -result 0.1790

# WORST OF THE CORNERS
test worst-slow-first {the smaller slack in the first report} -body {
    flow::worst_slack [list [case setup_worst_first.rpt] [case hold_one_path.rpt]]
} -result -0.6000

test worst-slow-last {the smaller slack in the second report} -body {
    flow::worst_slack [list [case hold_one_path.rpt] [case setup_worst_last.rpt]]
} -result -0.6000

test worst-one-missing {one corner's report missing fails the figure} -body {
    flow::worst_slack [list [case hold_one_path.rpt] [case setup_absent.rpt]]
} -returnCodes error -match glob -result {flow: no report *}

test worst-none {no report named} -body {
    flow::worst_slack {}
} -returnCodes error -result {flow: no timing report named}

# ROUTING
test route-two {two violations} -body {
    flow::route_violations [case route_two.rpt]
} -result 2

test route-none {an empty report} -body {
    flow::route_violations [case route_none.rpt]
} -result 0

test route-garbled {a line of no known kind} -body {
    flow::route_violations [case route_garbled.rpt]
} -returnCodes error -match glob -result {*garbled line*}

test route-missing {no report} -body {
    flow::route_violations [case route_absent.rpt]
} -returnCodes error -match glob -result {flow: no report *}

test route-log-flow {the flow's own routing log, down to no violation} -body {
    flow::route_log_violations [fixture route_log.txt]
} -result 0

test route-log-three {the last iteration's count, not an earlier one} -body {
    flow::route_log_violations [case route_log_three.txt]
} -result 3

test route-log-unfinished {routing that never completed} -body {
    flow::route_log_violations [case route_log_unfinished.txt]
} -returnCodes error -match glob -result {*never completed*}

test route-log-garbled {a count that is no number} -body {
    flow::route_log_violations [case route_log_garbled.txt]
} -returnCodes error -match glob -result {*garbled violation count 'none'*}

# POWER
test power-known {total of a typed report, in uW} -body {
    format %.3f [flow::power_uw [case power_known.rpt]]
} -result 125.000

test power-flow {the flow's own report at the typical corner} -body {
    format %.4f [flow::power_uw [fixture power_typical.rpt]]
} -result 178.7423

test power-parts {parts that do not add up to the total} -body {
    flow::power_uw [case power_parts_disagree.rpt]
} -returnCodes error -match glob -result {*do not add up*}

test power-unit {a report in another unit} -body {
    flow::power_uw [case power_milliwatts.rpt]
} -returnCodes error -match glob -result {*no power header in watts*}

test power-no-total {no total line} -body {
    flow::power_uw [case power_no_total.rpt]
} -returnCodes error -match glob -result {*no total line*}

test power-missing {no report} -body {
    flow::power_uw [case power_absent.rpt]
} -returnCodes error -match glob -result {flow: no report *}

# CONSTRAINTS
test check-setup-clean {nothing to report} -body {
    flow::check_setup [case check_setup_clean.rpt]
} -result {}

test check-setup-unclocked {an unconstrained endpoint} -body {
    flow::check_setup [case check_setup_unclocked.rpt]
} -returnCodes error -match glob -result {*unconstrained endpoint*}

cleanupTests

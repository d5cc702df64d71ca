package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases logic]
source [file join $root benches logic.tcl]

proc log {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# BENCH LOG
test bench-clean {a clean log gives its counts} -body {
    logic::bench_counts [log bench_clean.log]
} -result {conversions 1038 decisions 122 checks 100668 failures 0}

test bench-failures {two named failures are counted} -body {
    dict get [logic::bench_counts [log bench_failures.log]] failures
} -result 2

test bench-unnamed {a count that its FAIL lines do not bear out fails} -body {
    logic::bench_counts [log bench_unnamed.log]
} -returnCodes error -match glob -result {*3 failures counted but 1 named*}

test bench-garbled {a garbled summary fails} -body {
    logic::bench_counts [log bench_garbled.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test bench-twice {two summaries fail} -body {
    logic::bench_counts [log bench_twice.log]
} -returnCodes error -match glob -result {*2 summary lines*}

test bench-empty {a run that checked nothing fails} -body {
    logic::bench_counts [log bench_empty.log]
} -returnCodes error -match glob -result {*nothing was judged*}

test bench-cut {a log cut short before its summary fails} -body {
    logic::bench_counts [log bench_cut.log]
} -returnCodes error -match glob -result {*0 summary lines*}

# RESET LOG
test reset-clean {a clean log gives its counts} -body {
    logic::reset_counts [log reset_clean.log]
} -result {states 131 checks 14612 unknowns 0 wrong 0}

test reset-unknowns {unknown bits are summed over the lines that name them} -body {
    logic::reset_counts [log reset_unknowns.log]
} -result {states 131 checks 14612 unknowns 5 wrong 1}

test reset-unnamed {unknown bits that the lines do not bear out fail} -body {
    logic::reset_counts [log reset_unnamed.log]
} -returnCodes error -match glob -result {*4 unknown bits counted but 3 named*}

test reset-garbled {a garbled summary fails} -body {
    logic::reset_counts [log reset_garbled.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-missing {a bench log is no reset log} -body {
    logic::reset_counts [log bench_clean.log]
} -returnCodes error -match glob -result {*0 summary lines*}

# FIGURES
test figures-sum {wrong reset values count as failures, unknowns stand alone} -body {
    set figures [logic::figures [logic::bench_counts [log bench_failures.log]] \
        [logic::reset_counts [log reset_unknowns.log]]]
    list [dict get $figures failures] [dict get $figures reset_unknowns]
} -result {3 5}

# SIMULATION
set folder [file join $root build tests logic_bench [pid]]
file mkdir $folder

test simulate-compile-error {a source that does not compile fails} -body {
    logic::simulate $folder broken broken [list [file join $cases broken.sv]]
} -returnCodes error -match glob -result {broken: iverilog failed*}

test simulate-fatal {a run that ends in \$fatal fails, whatever it printed} -body {
    logic::simulate $folder fatal fatal [list [file join $cases fatal.sv]]
} -returnCodes error -match glob -result {fatal: vvp failed*}

test simulate-missing {a missing source fails} -body {
    logic::simulate $folder missing missing [list [file join $cases missing.sv]]
} -returnCodes error -match glob -result {missing: iverilog failed*}

file delete -force $folder
cleanupTests

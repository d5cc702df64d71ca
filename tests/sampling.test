package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sampling_fit.tcl]

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# A record of 16 samples at 2 MS/s of 7 cycles, held at the instant given, with errors
# added to the listed samples.
set tone [dict create amplitude 1.0695 frequency 875e3 phase 0.3 offset 0.0]
proc record {instant planted} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set k 0} {$k < 16} {incr k} {
        set time [expr {$k * 500e-9}]
        lappend times $time
        set value [expr {1.0695 * sin(2 * $pi * 875e3 * ($time + $instant) + 0.3)}]
        if {[dict exists $planted $k]} {
            set value [expr {$value + [dict get $planted $k]}]
        }
        lappend values $value
    }
    list $times $values
}
proc fit_record {instant planted} {
    lassign [record $instant $planted] times values
    sampling::fit $times $values $::tone
}

# KNOWN ANSWER
test clean-instant {a clean record gives back its instant and no error} -body {
    set result [fit_record 3.7e-9 {}]
    list [near [dict get $result instant] 3.7e-9 1e-13] [near [dict get $result worst] 0 1e-9]
} -result {1 1}

test negative-instant {an instant before the nominal time keeps its sign} -body {
    set result [fit_record -2.2e-9 {}]
    near [dict get $result instant] -2.2e-9 1e-13
} -result 1

# One sample 2 mV off moves a least-squares instant only a little. The fit must stay
# within 0.05 ns of the true 1.5 ns, and the planted sample must read about 2 mV with
# its sign, where the others read a small fraction of that.
test planted-error {a planted error comes back as the worst, with its sign} -body {
    set result [fit_record 1.5e-9 {5 -2e-3}]
    list [near [dict get $result instant] 1.5e-9 0.05e-9] [dict get $result worst_index] \
        [near [dict get $result worst] -2e-3 0.3e-3]
} -result {1 5 1}

test worst-first {a worst error on the first sample is found} -body {
    set result [fit_record 0.8e-9 {0 1.4e-3 9 -0.9e-3}]
    list [dict get $result worst_index] [near [dict get $result worst] 1.4e-3 0.3e-3]
} -result {0 1}

test worst-last {a worst error on the last sample is found} -body {
    set result [fit_record 0.8e-9 {0 -0.9e-3 15 1.4e-3}]
    list [dict get $result worst_index] [near [dict get $result worst] 1.4e-3 0.3e-3]
} -result {15 1}

test instant-outside {an instant beyond the search fails instead of taking the edge} -body {
    fit_record 30e-9 {}
} -returnCodes error -match glob -result {*edge of the search*}

# RECORDS
test record-read {a log's held samples are read in order} -body {
    sampling::read_record "noise\nheld_1 = 0.25\nheld_0 = -1.5e-1\nother = 3\n" 2
} -result {-1.5e-1 0.25}

test record-missing {a record short of a sample fails} -body {
    sampling::read_record "held_0 = 0.1\nheld_2 = 0.3\n" 3
} -returnCodes error -match glob -result {*no held_1*}

test record-garbled {a garbled value fails} -body {
    sampling::read_record "held_0 = 0.1\nheld_1 = nan\n" 2
} -returnCodes error -match glob -result {*not a voltage*}

test record-twice {a sample given twice fails} -body {
    sampling::read_record "held_0 = 0.1\nheld_0 = 0.2\nheld_1 = 0.3\n" 2
} -returnCodes error -match glob -result {*twice*}

test record-empty {an empty log fails} -body {
    sampling::read_record "" 16
} -returnCodes error -match glob -result {*16 samples missing*}

test fit-short {a fit on fewer than four samples fails} -body {
    sampling::fit {0 1e-6} {0 0} $tone
} -returnCodes error -match glob -result {*four or more*}

cleanupTests

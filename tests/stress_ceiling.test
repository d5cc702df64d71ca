package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches blocks stress_ceiling.tcl]
set cases [file join $root tests cases]
source $script

proc compare {log {corner ff_hot} {ceilings stress_ceilings.txt}} {
    ceiling::compare [ceiling::read_ceilings [file join $::cases $ceilings] $corner] \
        [ceiling::read_misses [file join $::cases $log]]
}

# WITHIN AND ABOVE
test below {misses at or below their ceilings pass} -body {
    compare stress_judge_below.log
} -result {}

test above-figure-and-duration {a figure above its ceiling and a duration above its own fail} -body {
    compare stress_judge_above.log
} -result {{xmpx forward 117.1 mV is above its ceiling of 117.0 mV} {xmn11 vgd lasts 10.300 ns, above its ceiling of 10.200 ns}}

test new-miss {a miss without a ceiling fails} -body {
    compare stress_judge_new_miss.log
} -result {{xmn10 vgs 3000.0 mV for 0.100 ns has no ceiling}}

test other-corner {a corner reads only its own ceilings} -body {
    compare stress_judge_below.log ss_cold
} -result {{xmpx forward 110.0 mV is above its ceiling of 102.1 mV} {xmn11 vgd 2080.8 mV for 9.000 ns has no ceiling}}

test stale-ceiling {a corner that now passes leaves its ceilings stale} -body {
    ceiling::compare [ceiling::read_ceilings [file join $cases stress_ceilings.txt] ss_cold] {}
} -result {{xmpx forward has a ceiling but no miss: remove its line}}

# GARBLED OR MISSING INPUT
test garbled-ceiling {a garbled ceiling fails} -body {
    ceiling::read_ceilings [file join $cases stress_ceilings_garbled.txt] ff_hot
} -returnCodes error -match glob -result {*line 1 is not CORNER DEVICE QUANTITY MV NS*}

test garbled-miss {a miss line without its duration fails} -body {
    ceiling::read_misses [file join $cases stress_judge_garbled.log]
} -returnCodes error -match glob -result {*cannot read the miss in: broken = xmpx*}

test not-a-judge-log {a file that is no judge's output fails} -body {
    ceiling::read_misses [file join $cases stress_ceilings.txt]
} -returnCodes error -match glob -result {*not a stress judge's output*}

test missing-log {a missing judge log fails} -body {
    ceiling::read_misses [file join $cases no_such_judge.log]
} -returnCodes error -match glob -result {*no_such_judge.log*}

# COMMAND
proc run {log} {
    set command [list tclsh $::script [file join $::cases stress_ceilings.txt] ff_hot [file join $::cases $log]]
    set code [catch {exec {*}$command 2>@1} output options]
    list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

test command-codes {below exits 0, above 1, garbled 2} -body {
    list [lindex [run stress_judge_below.log] 0] [lindex [run stress_judge_above.log] 0] \
        [lindex [run stress_judge_garbled.log] 0] [lindex [run no_such_judge.log] 0]
} -result {0 1 2 2}

cleanupTests

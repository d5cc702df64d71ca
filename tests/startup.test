package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The start-up deck's measurement lines, run on ideal sources whose held differential
# takes a known value in each sample period.
set channel [open [file join $root benches startup.sp]]
set text [read $channel]
close $channel
if {![regexp {\n(\* FIRST SAMPLE AGAINST THE FIFTH AFTER IT\n.*?)\.endc} $text -> measurement]} {
    error "startup.test: no measurement section in benches/startup.sp"
}
set folder [file join $root build tests startup [pid]]
file mkdir $folder
set lsb [expr {2.4 / 1024}]

# Sample k rises at 20 ns + k 500 ns. held is a list of the differential by sample, in
# volts, which the P side takes from 1 ns after each rise to the next.
proc run {name held {ramp 1e-6} {stop 3.8e-6}} {
    global folder measurement
    set points {}
    foreach value $held k [lsearch -all $held *] {
        set rise [expr {20e-9 + $k * 500e-9}]
        lappend points [format %.6g $rise] [lindex $points end] [format %.6g [expr {$rise + 1e-9}]] \
            [expr {0.3 + $value}]
    }
    set points [lreplace $points 1 1 0.3]
    set deck [file join $folder $name.cir]
    set channel [open $deck w]
    puts $channel "* start-up measurement on ideal sources"
    puts $channel "vsupply vdd 0 pwl(0 0 [format %.6g $ramp] 1.8)"
    puts $channel "vp topp 0 pwl(0 0.3 [join $points])"
    puts $channel "vn topn 0 0.3"
    puts $channel ".control\nset num_threads=1"
    puts $channel [format "tran 1n %.6g" $stop]
    puts $channel $measurement
    puts $channel ".endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    if {![regexp -line {^first_sample_lsb = (\S+)\s*$} $output -> figure] || ![string is double -strict $figure]} {
        return missing
    }
    return $figure
}

proc near {value expected} {
    expr {$value ne "missing" && abs($value - $expected) < 0.01}
}

# KNOWN ANSWER
# Samples 1 and 8 lie just outside the pair, so a pair shifted by one either way reads
# tens of LSB.
test first-and-fifth {the first sample after the ramp is set against the fifth after it} -body {
    set figure [run known {0 10e-3 1e-3 0 0 0 0 2.5e-3 20e-3}]
    near $figure [expr {1.5e-3 / $lsb}]
} -result 1

test either-order {the figure is the same whichever of the two is larger} -body {
    set figure [run swapped {0 10e-3 2.5e-3 0 0 0 0 1e-3 20e-3}]
    near $figure [expr {1.5e-3 / $lsb}]
} -result 1

test negative-levels {a held differential below zero keeps its sign in the difference} -body {
    set figure [run negative {0 10e-3 -1e-3 0 0 0 0 2e-3 20e-3}]
    near $figure [expr {3e-3 / $lsb}]
} -result 1

# A ramp of 1.6 us settles at 1.584 us, so the first sample is the one rising at 2020 ns.
test later-ramp {the first sample follows the point at which vdd settles} -body {
    set figure [run slow {0 0 0 10e-3 4e-3 0 0 0 0 1e-3 20e-3} 1.6e-6 5.3e-6]
    near $figure [expr {3e-3 / $lsb}]
} -result 1

# MISSING INPUT
test short-record {a record that ends before the fifth sample prints no figure} -body {
    run short {0 10e-3 1e-3 0 0 0 0 2.5e-3 20e-3} 1e-6 3e-6
} -result missing

test still-ramping {a supply still ramping at the end leaves no pair inside the record} -body {
    run unsettled {0 10e-3 1e-3 0 0 0 0 2.5e-3 20e-3} 5e-6 3.8e-6
} -result missing

cleanupTests

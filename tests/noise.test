package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root trim noise.tcl]

# The noise bench on stand-ins whose input noise is a resistor's 4kTR, flat over the band,
# so that the integrated figure is sqrt(4kTR (1/(2 Tint) - 100 kHz)).
set folder [file join $root build tests noise [pid]]
file mkdir $folder
set header [spice::header [file join $folder header.spice] tt]
set stand_ins [file join $root tests cases noise_known.spice]

proc known_noise {name resistance} {
    global folder header stand_ins env
    set netlist [file join $folder $name.spice]
    set channel [open $netlist w]
    puts $channel ".include $stand_ins"
    puts $channel ".param rnoise=$resistance"
    puts $channel ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    set measured [noise::sigma_mv [file join $folder $name] $header $netlist]
    set log [open [file join $folder $name noise.log]]
    regexp {tint_ns\s*=\s*(\S+)} [read $log] -> tint_ns
    close $log
    set kt [expr {1.380649e-23 * (27 + 273.15)}]
    set band [expr {1 / (2 * $tint_ns * 1e-9) - 1e5}]
    set expected [expr {sqrt(4 * $kt * $resistance * $band) * 1e3}]
    list $measured $expected $tint_ns
}

test noise-known {a 100 kOhm series resistor reads its own 4kTR over the band} -body {
    lassign [known_noise r100k 100e3] measured expected tint_ns
    # An RC of 1 ns crosses half the supply 0.69 ns after a step; compclk's own edge adds
    # a few hundred picoseconds.
    list [expr {abs($measured / $expected - 1) < 0.02}] [expr {$tint_ns > 0.69 && $tint_ns < 1.4}]
} -result {1 1}

test noise-known-quadruple {four times the resistance doubles the noise} -body {
    lassign [known_noise r100k 100e3] low
    lassign [known_noise r400k 400e3] high expected
    list [expr {abs($high / $expected - 1) < 0.02}] [expr {abs($high / $low - 2) < 0.04}]
} -result {1 1}

test noise-missing-netlist {a missing netlist fails} -body {
    noise::sigma_mv [file join $folder missing] $header [file join $folder no_such.spice]
} -returnCodes error -match glob -result {*noise deck failed*}

cleanupTests

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/step_compare.tcl CORNER SEED STEP"
    exit 1
}
lassign $argv corner seed step
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim measure.tcl]

set folder [file join $root build step_compare ${corner}_${seed}_$step]
file mkdir $folder
set header [spice::header [file join $folder header.spice] $corner $seed]
set netlist [spice::netlist [file join $folder netlist.spice] {comparator trim_array}]
set vdd [dict get [dict get $spice::corners $corner] vdd]
set comparator_tester::step $step
set start [clock milliseconds]
comparator_tester::start [file join $folder tester] $header $netlist $vdd

# OFFSET RAMPS, THEN A TRIM-RANGE WINDOW
foreach code {0 15 16} {
    comparator_tester::set_code $code
    set trip [dict get [measure::offset_by_ramps comparator_tester 60.0] trip_mv]
    puts [format "%s seed %s step %s code %d trip_mv %.4f" $corner $seed $step $code $trip]
}
comparator_tester::set_code 17
set window [measure::trip_chunked comparator_tester up [expr {$trip - 1.0}] 0.1 50 5]
puts [format "%s seed %s step %s window_17_mv %.4f" $corner $seed $step $window]

set cycles $comparator_tester::cycle
comparator_tester::stop
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "%s seed %s step %s cycles %d seconds_per_cycle %.3f" $corner $seed $step $cycles [expr {$seconds / $cycles}]]

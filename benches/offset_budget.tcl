set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim measure.tcl]

set corners [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
# STAGES
# One device of each stage's pair takes a series source at its gate, which shifts its
# threshold by exactly the planted voltage. The later stages get larger shifts, so that
# their input-referred effect spans several 0.05 mV ramp steps. Own sigma is the budget's
# figure for the stage (Demitra architecture, Budgets).
set stages {
    input_pair    {devices {M1a M1b} planted_mv 10.0  own_sigma_mv 4.9}
    inverter_pair {devices {M5}  planted_mv 50.0  own_sigma_mv 12.0}
    output_latch  {devices {M13} planted_mv 200.0 own_sigma_mv 20.0}
}

# Comparator netlist with DEVICES' gates moved onto a node PLANTED_MV above their own.
proc planted_netlist {folder devices planted_mv} {
    global root env
    set source [open [file join $root build comparator.spice]]
    set lines [split [read $source] \n]
    close $source
    set found {}
    set output {}
    foreach line $lines {
        foreach device $devices {
            if {[regexp "^X$device (\\S+) (\\S+) (.*)$" $line -> drain gate rest]} {
                set line "X$device $drain planted_$device $rest"
                lappend output "vplanted_$device planted_$device $gate dc [expr {$planted_mv * 1e-3}]"
                lappend found $device
            }
        }
        if {[string match .ends* $line] && [llength $found] != [llength $devices]} {
            error "offset_budget: no device among [join $devices {, }] in build/comparator.spice"
        }
        lappend output $line
    }
    set path [file join $folder comparator.spice]
    set channel [open $path w]
    puts $channel [join $output \n]
    close $channel
    set netlist [file join $folder netlist.spice]
    set channel [open $netlist w]
    puts $channel ".include $path"
    puts $channel ".include [file join $root build trim_array.spice]"
    puts $channel ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    return $netlist
}

proc trip_point {folder header netlist vdd {save {}}} {
    comparator_tester::start [file join $folder tester] $header $netlist $vdd -save $save
    comparator_tester::set_code 0
    set trip [dict get [measure::offset_by_ramps comparator_tester 60.0] trip_mv]
    return $trip
}

set table {}
foreach corner $corners {
    set folder [file join $root build offset_budget $corner]
    file mkdir $folder
    set header [spice::header [file join $folder header.spice] $corner]
    set vdd [dict get [dict get $spice::corners $corner] vdd]

    # NO PLANT
    # The same run reads dip where dip_bar crosses vdd/2 on the last decision.
    set case [file join $folder none]
    file mkdir $case
    set base [trip_point $case $header [planted_netlist $case {} 0] $vdd \
        "v(xbench.dip) v(xbench.xcomparator.dip_bar)"]
    set reply [pipe::send $comparator_tester::session \
        "meas tran dip_at_switch find v(xbench.dip) when v(xbench.xcomparator.dip_bar)=[expr {$vdd / 2}] rise=last"]
    set dip_at_switch [pipe::value $reply dip_at_switch]
    comparator_tester::stop
    puts [format "%s trip_none_mv = %.3f" $corner $base]
    puts [format "%s dip_at_switch_v = %.3f" $corner $dip_at_switch]

    set total 0.0
    foreach {stage values} $stages {
        set case [file join $folder $stage]
        file mkdir $case
        set planted_mv [dict get $values planted_mv]
        set trip [trip_point $case $header [planted_netlist $case [dict get $values devices] $planted_mv] $vdd]
        comparator_tester::stop
        set shift [expr {$trip - $base}]
        if {abs($shift) < 0.2} {
            error "offset_budget: $stage moved the trip point by under four fine steps ($shift mV)"
        }
        set gain [expr {$planted_mv / abs($shift)}]
        set referred [expr {[dict get $values own_sigma_mv] / $gain}]
        set total [expr {$total + $referred ** 2}]
        puts [format "%s %s planted_mv = %.1f shift_mv = %.3f gain_ahead = %.2f referred_sigma_mv = %.2f" \
            $corner $stage $planted_mv $shift $gain $referred]
        lappend table [list $corner $stage $shift $gain $referred]
    }
    puts [format "%s total_sigma_mv = %.2f" $corner [expr {sqrt($total)}]]
}

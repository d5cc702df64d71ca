package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root model blocks.tcl]

set folder [file join $root build tests model_blocks [pid]]
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $folder

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# The top plate's own wiring as spice/cdac.spice types it, in fF.
proc top_wiring_ff {} {
    global root
    set channel [open [file join $root spice cdac.spice]]
    set total 0.0
    foreach {-> value} [regexp -all -inline -line {^cw_top_\w+ top vss ([0-9.]+)f$} [read $channel]] {
        set total [expr {$total + $value}]
    }
    close $channel
    return $total
}

test blocks-array-known {units of 20 fF and a known parasitic come back from the AC deck} -body {
    set header [file join $folder array_header.spice]
    set channel [open $header w]
    puts $channel ".param vdd=1.8 vref=1.2 vcm=0.9"
    close $channel
    set figures [blocks::array [file join $folder array] $header \
        [file join $root tests cases model_array_known.spice] 1.8]
    set parasitic [expr {[top_wiring_ff] + 2.0 + 6.0}]
    list [near [dict get $figures cap_p0_ff] 2560.0 0.01] [near [dict get $figures cap_n3_ff] 1280.0 0.01] \
        [near [dict get $figures cap_p14_ff] 20.0 0.001] [near [dict get $figures cap_n16_ff] 20.0 0.001] \
        [near [dict get $figures cp_p_ff] $parasitic 0.01] [near [dict get $figures cp_n_ff] $parasitic 0.01]
} -result {1 1 1 1 1 1}

test blocks-parasitics-known {the converter's unit and parasitic come from the same deck at the starting state} -body {
    set header [file join $folder parasitics_header.spice]
    set channel [open $header w]
    puts $channel ".param vdd=1.8 vref=1.2 vcm=0.9"
    close $channel
    set figures [blocks::top_plate_parasitics [file join $folder parasitics] $header \
        [file join $root tests cases model_array_known.spice] 1.8]
    set parasitic [expr {[top_wiring_ff] + 2.0 + 6.0}]
    list [near [dict get $figures unit_cap_ff] 20.0 0.001] [near [dict get $figures cp_p_ff] $parasitic 0.01] \
        [near [dict get $figures cp_n_ff] $parasitic 0.01]
} -result {1 1 1}

test blocks-switch-known {a resistance that rises 50 ohm a volt from 100 ohm at vcm comes back} -body {
    set header [spice::header [file join $folder switch_header.spice] tt]
    set netlist [file join $folder switch_netlist.spice]
    set channel [open $netlist w]
    puts $channel ".include [file join $root tests cases model_switch_known.spice]"
    close $channel
    set measured [blocks::switch [file join $folder switch] $header $netlist 0.9]
    set figures [fit::switch_resistance [dict get $measured levels] [dict get $measured ron_ohm] 0.9]
    list [near [dict get $figures ron0_ohm] 100.0 0.5] [near [dict get $figures ron1_ohm_per_v] 50.0 1.0] \
        [near [dict get $figures ron2_ohm_per_v2] 0.0 2.0]
} -result {1 1 1}

test blocks-switch-missing {a netlist without the switch fails} -body {
    set header [spice::header [file join $folder missing_header.spice] tt]
    set netlist [file join $folder empty.spice]
    close [open $netlist w]
    blocks::switch [file join $folder missing] $header $netlist 0.9
} -returnCodes error -match glob -result {*switch.cir failed*}

# The stand-in opens 6.93 + 2 (v - 0.9) ns after sample falls, and its 10 fF from a copy of
# sample that falls 0.8 to 1.0 V after it opens leaves about -1 mV on 10.3 pF. Its load is
# tests/cases/model_sampling_load.spice, whose drivers move the held value by 0.61 ns of
# the slope, or the same with ideal drivers. The load's own cells stand in for
# spice/cdac.spice's units.
proc sampling_netlist {name case {load model_sampling_load.spice}} {
    global folder root
    set netlist [file join $folder $name.spice]
    set channel [open $netlist w]
    puts $channel ".include [file join $root tests cases $case]"
    puts $channel ".include [file join $root tests cases $load]"
    close $channel
    return $netlist
}

proc sampling_run {name case {load model_sampling_load.spice}} {
    global folder root
    set header [spice::header [file join $folder ${name}_header.spice] tt]
    blocks::sampling_instant [file join $folder $name] $header [sampling_netlist $name $case $load] 0.9 \
        [list [file join $root spice cdac.spice]]
}

# Both sides' openings (instant plus lag) at the five levels
proc openings {measured side} {
    lmap instant [dict get $measured $side instant_ns] lag [dict get $measured $side lag_ns] {
        expr {$instant + $lag}
    }
}

test blocks-sampling-known {each side's opening instant less the drivers' 0.61 ns, its lag and its step come back} -body {
    set measured [sampling_run sampling model_sampling_known.spice]
    set result {}
    foreach side {p n} {
        foreach level [dict get $measured levels] opening [openings $measured $side] \
                lag [dict get $measured $side lag_ns] {
            lappend result [near $opening [expr {6.931 + 2.0 * ($level - 0.9) - 0.61}] 0.1] [near $lag 3.08 0.15]
        }
        lassign [dict get $measured $side step_mv] low - - - high
        lappend result [expr {$low > -1.45 && $low < -1.0}] [expr {$high > -1.15 && $high < -0.7}] \
            [expr {$low < $high}]
    }
    lappend result [dict get $measured slope_mv_per_ns]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 3.0}

test blocks-sampling-drivers {ideal drivers open the switch 0.61 ns later on the held value} -body {
    set loaded [sampling_run loaded model_sampling_known.spice]
    set ideal [sampling_run ideal model_sampling_known.spice model_sampling_ideal_load.spice]
    lmap with [openings $loaded p] without [openings $ideal p] {
        near [expr {$without - $with}] 0.61 0.05
    }
} -result {1 1 1 1 1}

# The model's lag in track is 300 ohm times 10 pF on either side, 3 ns, whatever the deck's.
test blocks-sampling-parameters {each side's openings are its instants plus the model's own lag} -body {
    set model [dict create r_source_ohm 200.0 ron0_ohm 100.0 ron1_ohm_per_v 0.0 ron2_ohm_per_v2 0.0 \
        cp_p_ff 1500.0 cp_n_ff 1500.0]
    for {set node 0} {$node < 17} {incr node} {
        dict set model cap_p${node}_ff 500.0
        dict set model cap_n${node}_ff 500.0
    }
    set parameters [blocks::instant_parameters [dict create levels {0.3 0.6 0.9 1.2 1.5} \
        p {instant_ns {1 1 1 1 1} lag_ns {3.2 3.2 3.2 3.2 3.2}} n {instant_ns {2 2 2 2 2} lag_ns {9 9 9 9 9}}] \
        0.9 $model]
    lmap name {instant_p0_ns instant_n4_ns instant_level4_v} {format %.3f [dict get $parameters $name]}
} -result {4.000 5.000 0.600}

test blocks-sampling-stuck {a switch that never opens holds the ramp's end, which fails} -body {
    sampling_run stuck model_sampling_stuck.spice
} -returnCodes error -match glob -result {*outside its ramp*}

test blocks-sampling-unmeasured {a sample pin that never falls leaves measures that did not run, which fails} -body {
    sampling_run pinned model_sampling_pinned.spice
} -returnCodes error -match glob -result {*did not run*}

test blocks-sampling-missing {a netlist without the switch fails} -body {
    set header [spice::header [file join $folder sampling_missing_header.spice] tt]
    set netlist [file join $folder sampling_empty.spice]
    close [open $netlist w]
    blocks::sampling_instant [file join $folder sampling_missing] $header $netlist 0.9
} -returnCodes error -match glob -result {*sampling_instant.cir failed*}

cleanupTests

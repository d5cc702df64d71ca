package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]

set folder [file join $root build tests model_fit [pid]]
file mkdir $folder

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}
proc near_all {figures expected {tolerance 1e-9}} {
    dict for {name value} $expected {
        if {![dict exists $figures $name] || ![near [dict get $figures $name] $value $tolerance]} {
            return "$name: [expr {[dict exists $figures $name] ? [dict get $figures $name] : {missing}}] against $value"
        }
    }
    return ok
}

# POLYNOMIAL
test polynomial-known {a quadratic through five points comes back exactly} -body {
    set xs {-0.6 -0.3 0.0 0.3 0.6}
    set ys [lmap x $xs {expr {100.0 + 20.0 * $x + 50.0 * $x * $x}}]
    lassign [fit::polynomial $xs $ys 2] c0 c1 c2
    list [near $c0 100.0] [near $c1 20.0] [near $c2 50.0]
} -result {1 1 1}

test polynomial-least-squares {a line through three points off it takes their middle} -body {
    lassign [fit::polynomial {0.0 1.0 2.0} {0.0 2.0 1.0} 1] c0 c1
    list [near $c0 0.5] [near $c1 0.5]
} -result {1 1}

test polynomial-too-few {two points do not fix a quadratic} -body {
    fit::polynomial {0.0 1.0} {1.0 2.0} 2
} -returnCodes error -match glob -result {*at least 3*}

test polynomial-repeated {three points on two abscissae do not fix a quadratic} -body {
    fit::polynomial {0.0 1.0 1.0} {1.0 2.0 3.0} 2
} -returnCodes error -match glob -result {*distinct*}

test polynomial-garbled {a garbled value fails} -body {
    fit::polynomial {0.0 1.0 2.0} {1.0 two 3.0} 1
} -returnCodes error -match glob -result {*garbled*}

# DECISION TIME
proc latch_times {overdrives t0 tau vdd} {
    lmap overdrive $overdrives {expr {$t0 + $tau * log($vdd / ($overdrive * 1e-3))}}
}

test decision-known {t0 and tau_latch of an exact latch come back} -body {
    set overdrives {1.0 2.0 4.0 8.0 16.0}
    set figures [fit::decision_time $overdrives [latch_times $overdrives 1.1 0.2 1.8] 1.8]
    near_all $figures {t0_ns 1.1 tau_latch_ns 0.2}
} -result ok

test decision-order {the overdrives may come largest first} -body {
    set overdrives {16.0 8.0 4.0 2.0 1.0}
    set figures [fit::decision_time $overdrives [latch_times $overdrives 0.7 0.35 1.62] 1.62]
    near_all $figures {t0_ns 0.7 tau_latch_ns 0.35}
} -result ok

test decision-supply {the supply sets where t0 is read} -body {
    set overdrives {1.0 2.0 4.0 8.0}
    set times [latch_times $overdrives 1.0 0.2 1.8]
    # Read against 0.9 V, the same line has t0 larger by tau ln 2.
    near [dict get [fit::decision_time $overdrives $times 0.9] t0_ns] [expr {1.0 + 0.2 * log(2)}]
} -result 1

test decision-backwards {times that fall with the overdrive fail} -body {
    fit::decision_time {1.0 2.0 4.0 8.0} {1.0 1.2 1.4 1.6} 1.8
} -returnCodes error -match glob -result {*does not grow*}

test decision-three {three overdrives are too few} -body {
    fit::decision_time {1.0 2.0 4.0} {2.0 1.8 1.6} 1.8
} -returnCodes error -match glob -result {*at least 4*}

test decision-zero {an overdrive of zero fails} -body {
    fit::decision_time {0.0 2.0 4.0 8.0} {2.0 1.8 1.6 1.4} 1.8
} -returnCodes error -match glob -result {*not positive*}

test decision-missing {a missing time fails} -body {
    fit::decision_time {1.0 2.0 4.0 8.0} {2.0 1.8 1.6} 1.8
} -returnCodes error -match glob -result {*4 abscissae and 3 values*}

# SWITCH
test switch-known {R_on's polynomial about vcm comes back} -body {
    set levels {0.3 0.6 0.9 1.2 1.5}
    set resistances [lmap level $levels {expr {90.0 - 15.0 * ($level - 0.9) + 40.0 * ($level - 0.9) ** 2}}]
    near_all [fit::switch_resistance $levels $resistances 0.9] {ron0_ohm 90.0 ron1_ohm_per_v -15.0 ron2_ohm_per_v2 40.0}
} -result ok

test switch-centre {a level list read about another vcm moves the coefficients} -body {
    set levels {0.3 0.6 0.9 1.2 1.5}
    set resistances [lmap level $levels {expr {90.0 + 40.0 * ($level - 0.9) ** 2}}]
    near_all [fit::switch_resistance $levels $resistances 0.6] {ron0_ohm 93.6 ron1_ohm_per_v -24.0 ron2_ohm_per_v2 40.0}
} -result ok

test switch-four {four levels are too few} -body {
    fit::switch_resistance {0.3 0.6 0.9 1.2} {90 91 92 93} 0.9
} -returnCodes error -match glob -result {*at least 5*}

test switch-negative {a negative resistance fails} -body {
    fit::switch_resistance {0.3 0.6 0.9 1.2 1.5} {90 91 -92 93 94} 0.9
} -returnCodes error -match glob -result {*not positive*}

# SAMPLING INSTANT
test instant-known {each opening is the ramps' instant plus their lag, about vcm} -body {
    set figures [fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {8.5 7.9 5.1 -2.0 -2.3} {2.9 2.95 3.0 3.0 3.05} 0.9 p]
    near_all $figures {instant_level0_v -0.6 instant_level2_v 0.0 instant_level4_v 0.6
        instant_p0_ns 11.4 instant_p2_ns 8.1 instant_p3_ns 1.0 instant_p4_ns 0.75} 1e-9
} -result ok

test instant-side {the n side's figures carry its own name} -body {
    lsort [dict keys [fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {1 1 1 1 1} {3 3 3 3 3} 0.9 n]]
} -result {instant_level0_v instant_level1_v instant_level2_v instant_level3_v instant_level4_v instant_n0_ns instant_n1_ns instant_n2_ns instant_n3_ns instant_n4_ns}

test instant-no-side {a side other than p and n fails} -body {
    fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {1 1 1 1 1} {3 3 3 3 3} 0.9 both
} -returnCodes error -match glob -result {*no side 'both'*}

# 200 ohm and R_on of 100 + 10 x + 20 x^2 ohm into 17 nodes of 500 fF and 1.5 pF of Cp (10 pF)
proc lag_parameters {} {
    set parameters [dict create r_source_ohm 200.0 ron0_ohm 100.0 ron1_ohm_per_v 10.0 ron2_ohm_per_v2 20.0 \
        cp_p_ff 1500.0 cp_n_ff 3500.0]
    for {set node 0} {$node < 17} {incr node} {
        dict set parameters cap_p${node}_ff 500.0
        dict set parameters cap_n${node}_ff 500.0
    }
    return $parameters
}

test track-lags-known {the model's lag in track at each level of each side} -body {
    list [lmap lag [fit::track_lags [lag_parameters] {0.3 0.9 1.5} 0.9 p] {format %.4f $lag}] \
        [lmap lag [fit::track_lags [lag_parameters] {0.9} 0.9 n] {format %.4f $lag}]
} -result {{3.0120 3.0000 3.1320} 3.6000}

test track-lags-missing {a side without its parasitic fails} -body {
    fit::track_lags [dict remove [lag_parameters] cp_n_ff] {0.9} 0.9 n
} -returnCodes error -match glob -result {*no cp_n_ff*}

test instant-falling-levels {levels that do not rise fail} -body {
    fit::sampling_instant {1.5 1.2 0.9 0.6 0.3} {0 0 0 0 0} {3 3 3 3 3} 0.9 p
} -returnCodes error -match glob -result {*do not rise*}

test instant-late {an opening 30 ns after the fall fails} -body {
    fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {1 1 27.5 1 1} {3 3 3 3 3} 0.9 p
} -returnCodes error -match glob -result {*past the DAC's first step*}

test instant-lag {a lag that is not positive fails} -body {
    fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {1 1 1 1 1} {3 3 -3 3 3} 0.9 p
} -returnCodes error -match glob -result {*not positive*}

test instant-garbled {a garbled instant fails} -body {
    fit::sampling_instant {0.3 0.6 0.9 1.2 1.5} {1 1 nan 1 1} {3 3 3 3 3} 0.9 p
} -returnCodes error -match glob -result {*garbled*}

# TONE AT ONE INSTANT
# 32 conversions 500 ns apart of a 937.5 kHz tone of 1.07 V, LSB 2.34375 mV.
proc tone_codes {instant_ns offset_lsb} {
    set codes {}
    set falls {}
    for {set k 0} {$k < 32} {incr k} {
        set fall [expr {1.234e-6 + $k * 500e-9}]
        set tone [expr {1.07 * sin(2 * acos(-1) * 937.5e3 * ($fall + $instant_ns * 1e-9)) / 2.34375e-3}]
        lappend codes [expr {int(floor($tone + $offset_lsb)) + 512}]
        lappend falls $fall
    }
    list $codes $falls
}

test tone-known {the instant and offset of a quantized tone come back} -body {
    lassign [tone_codes 3.0 2.25] codes falls
    set figures [fit::tone_instant $codes $falls 1.07 937.5e3 2.34375e-3]
    list [near [dict get $figures instant_ns] 3.0 0.1] [near [dict get $figures offset_lsb] 2.25 0.2] \
        [expr {[dict get $figures worst_lsb] <= 0.6}] [llength [dict get $figures errors_lsb]]
} -result {1 1 1 32}

test tone-negative {an instant before the fall comes back with its sign} -body {
    lassign [tone_codes -7.5 0.0] codes falls
    near [dict get [fit::tone_instant $codes $falls 1.07 937.5e3 2.34375e-3] instant_ns] -7.5 0.1
} -result 1

test tone-worst-first {a code 4 LSB off is the worst when it comes first} -body {
    lassign [tone_codes 3.0 0.0] codes falls
    lset codes 0 [expr {[lindex $codes 0] + 4}]
    set figures [fit::tone_instant $codes $falls 1.07 937.5e3 2.34375e-3]
    list [expr {[dict get $figures worst_lsb] > 3.3 && [dict get $figures worst_lsb] < 4.5}] \
        [expr {abs([lindex [dict get $figures errors_lsb] 0]) == [dict get $figures worst_lsb]}]
} -result {1 1}

test tone-worst-last {a code 4 LSB low is the worst when it comes last} -body {
    lassign [tone_codes 3.0 0.0] codes falls
    lset codes 31 [expr {[lindex $codes 31] - 4}]
    set figures [fit::tone_instant $codes $falls 1.07 937.5e3 2.34375e-3]
    list [expr {[dict get $figures worst_lsb] > 3.3 && [dict get $figures worst_lsb] < 4.5}] \
        [expr {[lindex [dict get $figures errors_lsb] 31] < -3.3}]
} -result {1 1}

test tone-garbled {a garbled code fails} -body {
    lassign [tone_codes 3.0 0.0] codes falls
    fit::tone_instant [lreplace $codes 5 5 x] $falls 1.07 937.5e3 2.34375e-3
} -returnCodes error -match glob -result {*garbled code 'x'*}

test tone-missing {a missing sampling edge fails} -body {
    lassign [tone_codes 3.0 0.0] codes falls
    fit::tone_instant $codes [lrange $falls 1 end] 1.07 937.5e3 2.34375e-3
} -returnCodes error -match glob -result {*32 codes and 31 sampling edges*}

# CAPACITOR ARRAY
# Units of 20 fF as the array is built, Cp of 30 fF on P and 25 fF on N.
proc array_gains {unit parasitic} {
    set units {128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1 1}
    set total [expr {(511 * $unit + $parasitic) * 1e-15}]
    list $total [lmap count $units {expr {$count * $unit * 1e-15 / $total}}]
}

test array-known {node capacitances and Cp come back on each side} -body {
    lassign [array_gains 20.0 30.0] total_p gains_p
    lassign [array_gains 20.0 25.0] total_n gains_n
    set figures [fit::capacitances $total_p $total_n $gains_p $gains_n]
    near_all $figures {cap_p0_ff 2560.0 cap_p3_ff 1280.0 cap_p14_ff 20.0 cap_p16_ff 20.0 cp_p_ff 30.0
        cap_n1_ff 2560.0 cap_n12_ff 40.0 cp_n_ff 25.0} 1e-6
} -result ok

test array-node-order {a node's capacitance stays with its own node} -body {
    lassign [array_gains 20.0 30.0] total gains
    set swapped [lreplace $gains 2 2 [lindex $gains 4]]
    set swapped [lreplace $swapped 4 4 [lindex $gains 2]]
    set figures [fit::capacitances $total $total $swapped $gains]
    near_all $figures {cap_p2_ff 640.0 cap_p4_ff 1280.0 cap_n2_ff 1280.0 cap_n4_ff 640.0} 1e-6
} -result ok

test array-short {sixteen gains fail} -body {
    lassign [array_gains 20.0 30.0] total gains
    fit::capacitances $total $total [lrange $gains 0 15] $gains
} -returnCodes error -match glob -result {*16 coupling gains on side p*}

test array-gain-one {a gain of one fails} -body {
    lassign [array_gains 20.0 30.0] total gains
    fit::capacitances $total $total $gains [lreplace $gains 5 5 1.0]
} -returnCodes error -match glob -result {*node 5 on side n*}

test array-overfull {nodes that add up to more than the whole fail} -body {
    lassign [array_gains 20.0 30.0] total gains
    fit::capacitances $total $total [lmap gain $gains {expr {$gain * 1.01}}] $gains
} -returnCodes error -match glob -result {*more than the whole*}

test array-garbled {a garbled total fails} -body {
    lassign [array_gains 20.0 30.0] total gains
    fit::capacitances nan $total $gains $gains
} -returnCodes error -match glob -result {*garbled total*}

# TRIM
# A trip point of +3 mV at code 0, steps of 1.2 mV a unit up and 1.1 mV down.
proc planted_trips {zero up down} {
    set trips [dict create 0 $zero]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set trips [expr {1 << $bit}] [expr {$zero + $up * (1 << $bit)}]
        dict set trips [expr {-(1 << $bit)}] [expr {$zero - $down * (1 << $bit)}]
    }
    return $trips
}

test trim-known {offset and steps of a planted trim} -body {
    set figures [fit::trim_steps [planted_trips 3.0 1.2 1.1]]
    near_all $figures {offset0_mv -3.0 step_up0_mv 1.2 step_up4_mv 19.2 step_down0_mv 1.1 step_down3_mv 8.8}
} -result ok

test trim-negative {a trip point below zero gives a positive offset} -body {
    set figures [fit::trim_steps [planted_trips -14.0 1.0 1.3]]
    near_all $figures {offset0_mv 14.0 step_up2_mv 4.0 step_down2_mv 5.2}
} -result ok

test trim-missing {a missing code fails} -body {
    fit::trim_steps [dict remove [planted_trips 3.0 1.2 1.1] -16]
} -returnCodes error -match glob -result {*no trip point at code -16*}

test trim-garbled {a garbled trip point fails} -body {
    set trips [planted_trips 3.0 1.2 1.1]
    dict set trips 4 x
    fit::trim_steps $trips
} -returnCodes error -match glob -result {*garbled trip point*}

# AGREEMENT
test agreement-first {the largest difference is found when it comes first} -body {
    fit::agreement {975 51 767} {972 51 768}
} -result 3

test agreement-last {the largest difference is found when it comes last} -body {
    fit::agreement {972 51 767} {973 51 765}
} -result 2

test agreement-sign {a model code below the transistor's counts as much as one above} -body {
    list [fit::agreement {460 563} {462 563}] [fit::agreement {462 563} {460 563}]
} -result {2 2}

test agreement-missing {fewer model codes than transistor codes fail} -body {
    fit::agreement {972 51} {972 51 767}
} -returnCodes error -match glob -result {*2 model codes and 3 transistor codes*}

test agreement-garbled {a garbled code fails} -body {
    fit::agreement {972 x} {972 51}
} -returnCodes error -match glob -result {*garbled code 'x'*}

test agreement-range {a code beyond 1023 fails} -body {
    fit::agreement {972 1024} {972 51}
} -returnCodes error -match glob -result {*garbled code '1024'*}

# PARAMETER FILE
test parameters-written {names and values go one a line} -body {
    set file [file join $::folder written.params]
    fit::write_parameters $file {offset0_mv -3.0 cap_p0_ff 2560.0}
    set channel [open $file]
    set text [read $channel]
    close $channel
    file delete $file
    set text
} -result "offset0_mv -3.0\ncap_p0_ff 2560.0\n"

test parameters-garbled {a value that is not a number fails} -body {
    fit::write_parameters [file join $::folder garbled.params] {offset0_mv nan}
} -returnCodes error -match glob -result {*garbled parameter*}

cleanupTests

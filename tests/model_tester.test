package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root model tester.tcl]
source [file join $root model sndr.tcl]

set folder [file join $root build tests model_tester [pid]]
set lsb [expr {2.4 / 1024}]
set inputs {460.5 -460.5 255.5 -255.5 51.5 -51.5}

# Ideal units of 19.8 fF with Cp of one unit, so that a side holds exactly 512 units and
# the model's thresholds fall on whole LSB.
proc ideal {args} {
    dict merge {noise_mv 0.0 cp_p_ff 19.8 cp_n_ff 19.8} $args
}
proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}
proc volts {inputs} {
    lmap input $inputs {expr {$input * $::lsb}}
}

# SAMPLE SEED
test seed-nominal {nominal devices, with an empty seed, take seed 1} -body {
    list [model_tester::sample_seed {}] [model_tester::sample_seed 17]
} -result {1 17}

test seed-garbled {a seed that is not a whole number fails} -body {
    model_tester::sample_seed 3x
} -returnCodes error -match glob -result {*seed '3x' is not a whole number*}

test seed-bench {the model bench stops on a garbled seed before it simulates} -body {
    set bench [file join $folder seed_bench]
    file mkdir $bench
    set environment [list SIGNOFF_HEADER [file join $bench none.spice] SIGNOFF_NETLIST [file join $bench none.spice] \
        SIGNOFF_DIR $bench SIGNOFF_VDD 1.8 SIGNOFF_VREF 1.2 SIGNOFF_VCM 0.9 SIGNOFF_SEED 1.5]
    set failed [catch {exec env {*}[lmap {name value} $environment {string cat $name = $value}] \
        tclsh [file join $root benches model.tcl] 2>@1} output]
    list $failed [string match "*seed '1.5' is not a whole number*" $output] [glob -nocomplain -directory $bench *]
} -result {1 1 {}}

# TRIM PROCEDURE ON THE MODEL
test tester-positive-trip {a trip point of +9 mV takes code -7 at 1.2 mV a step} -body {
    model_tester::start $folder {offset0_mv -9.0}
    dict get [trim::search model_tester] code
} -result -7

test tester-negative-trip {a trip point of -14 mV takes code 12} -body {
    model_tester::start $folder {offset0_mv 14.0}
    dict get [trim::search model_tester] code
} -result 12

test tester-sides {the down steps set the negative codes, the up steps the positive ones} -body {
    # 0.9 mV a unit down and 1.5 mV up. A trip point of +9.3 mV is 0.3 mV from zero at
    # code -10 and -9.3 mV at code +6; the other side's steps would give -6 and +10.
    set steps {step_down0_mv 0.9 step_down1_mv 1.8 step_down2_mv 3.6 step_down3_mv 7.2 step_down4_mv 14.4
        step_up0_mv 1.5 step_up1_mv 3.0 step_up2_mv 6.0 step_up3_mv 12.0 step_up4_mv 24.0}
    model_tester::start $folder [dict merge $steps {offset0_mv -9.3 noise_mv 0.3}]
    set down [dict get [trim::search model_tester] code]
    model_tester::start $folder [dict merge $steps {offset0_mv 9.3 noise_mv 0.3}]
    list $down [dict get [trim::search model_tester] code]
} -result {-10 6}

test tester-beyond-range {an offset beyond the range fails the search} -body {
    model_tester::start $folder {offset0_mv 60.0}
    trim::search model_tester
} -returnCodes error -match glob -result {*beyond the trim range*}

# CONVERSIONS
test tester-codes {the six inputs at code centres read their ideal codes} -body {
    model_tester::start $folder [ideal]
    model_tester::convert [volts $::inputs]
} -result {972 51 767 256 563 460}

test tester-parasitic {Cp of zero raises the gain, and +-460.5 LSB read a code further out} -body {
    model_tester::start $folder [ideal cp_p_ff 0.0 cp_n_ff 0.0]
    model_tester::convert [volts $::inputs]
} -result {971 52 767 256 563 460}

test tester-offset {an offset of +3 LSB moves every code up by 3} -body {
    model_tester::start $folder [ideal offset0_mv [expr {3 * $::lsb * 1000}]]
    model_tester::convert [volts $::inputs]
} -result {975 54 770 259 566 463}

test tester-group {a 64-unit half short of 8 units moves the codes that its decision sets} -body {
    # Group 1 steps 120 LSB in place of 128 on both sides. +255.5 LSB leaves -0.5 LSB after
    # the first step, so group 1 adds 120 LSB back and the code reads 8 low. +51.5 LSB
    # meets it after a step down and reads 8 low, and -51.5 LSB reads 8 high.
    model_tester::start $folder [ideal cap_p2_ff [expr {56 * 19.8}] cap_n2_ff [expr {56 * 19.8}] \
        cp_p_ff [expr {9 * 19.8}] cp_n_ff [expr {9 * 19.8}]]
    model_tester::convert [volts {255.5 51.5 -51.5}]
} -result {759 555 468}

# DECISION TIME
test tester-late {a decision past the half cycle reaches the logic a cycle late} -body {
    model_tester::start $folder {offset0_mv 5.0 noise_mv 0.0 t0_ns 15.8 tau_latch_ns 0.01}
    model_tester::decisions 4
} -result {0 1 1 1}

test tester-lost {a decision past the comparator's reset is lost} -body {
    model_tester::start $folder {offset0_mv 5.0 noise_mv 0.0 t0_ns 20.0 tau_latch_ns 0.01}
    model_tester::decisions 4
} -result {0 0 0 0}

test tester-in-time {a decision within the half cycle is taken at once} -body {
    model_tester::start $folder {offset0_mv 5.0 noise_mv 0.0 t0_ns 15.5 tau_latch_ns 0.01}
    model_tester::decisions 4
} -result {1 1 1 1}

# NOISE
test tester-noise {decisions at the trip point split about evenly and repeat with the seed} -body {
    model_tester::start $folder {noise_mv 0.5 seed 11}
    set first [model_tester::decisions 200]
    model_tester::start $folder {noise_mv 0.5 seed 11}
    set again [model_tester::decisions 200]
    set ones [tcl::mathop::+ {*}$first]
    list [expr {$ones > 70 && $ones < 130}] [expr {$first eq $again}]
} -result {1 1}

# TONE
test tester-tone {an ideal model without noise gives an ideal quantizer's SNDR} -body {
    model_tester::start $folder [ideal]
    set codes [model_tester::tone 2048 1023 [expr {1.2 * pow(10, -1 / 20.0)}]]
    expr {abs([spectrum::sndr_db $codes 1023] - 60.96) < 0.5}
} -result 1

# SAMPLING INSTANT
# 32 conversions of a 937.5 kHz tone at -1 dBFS, read against the tone at one fitted
# instant after each of the model's falls of sample, 500 ns apart from the first.
proc fitted_instant {instants {instants_n {}}} {
    global folder
    if {![llength $instants_n]} {
        set instants_n $instants
    }
    set parameters [ideal]
    foreach level {-0.6 -0.3 0.0 0.3 0.6} instant $instants instant_n $instants_n index {0 1 2 3 4} {
        dict set parameters instant_level${index}_v $level
        dict set parameters instant_p${index}_ns $instant
        dict set parameters instant_n${index}_ns $instant_n
    }
    model_tester::start $folder $parameters
    set amplitude [expr {1.2 * pow(10, -1 / 20.0)}]
    set codes [model_tester::tone 32 15 $amplitude 0.7]
    set falls [lmap k [lsearch -all $codes *] {expr {$k * 500e-9 + 0.7 / (2 * acos(-1) * 937.5e3)}}]
    fit::tone_instant $codes $falls $amplitude 937.5e3 [expr {2.4 / 1024}]
}

test tester-instant-constant {a sampling instant 4 ns later moves the fitted instant by 4 ns} -body {
    set early [fitted_instant {0 0 0 0 0}]
    set late [fitted_instant {4 4 4 4 4}]
    list [near [expr {[dict get $late instant_ns] - [dict get $early instant_ns]}] 4.0 0.15] \
        [expr {[dict get $early worst_lsb] < 0.8 && [dict get $late worst_lsb] < 0.8}]
} -result {1 1}

test tester-instant-sides {a p side 4 ns late moves the differential instant by half of it} -body {
    set early [fitted_instant {0 0 0 0 0}]
    set late [fitted_instant {4 4 4 4 4} {0 0 0 0 0}]
    near [expr {[dict get $late instant_ns] - [dict get $early instant_ns]}] 2.0 0.15
} -result 1

test tester-instant-moving {an instant that moves by 6 ns across the range leaves codes LSBs off one instant} -body {
    set moving [fitted_instant {6 1.5 0 1.5 6}]
    expr {[dict get $moving worst_lsb] > 2.0}
} -result 1

test tester-instant-odd {an instant odd in the input cancels between the sides} -body {
    expr {[dict get [fitted_instant {-3 -1.5 0 1.5 3}] worst_lsb] < 0.8}
} -result 1

# FAILURES
test tester-unknown {an unknown parameter stops the model} -body {
    model_tester::start $folder {offset_mv 1.0}
    model_tester::decisions 4
} -returnCodes error -match glob -result {*unknown parameter 'offset_mv'*}

test tester-garbled {a garbled input fails before the model runs} -body {
    model_tester::start $folder [ideal]
    model_tester::convert {0.1 x}
} -returnCodes error -match glob -result {*garbled input 'x'*}

test tester-code {a code out of range fails} -body {
    model_tester::set_code 32
} -returnCodes error -match glob -result {*out of -31..31*}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model sndr.tcl]

proc near {a b {tolerance 1e-6}} {expr {abs($a - $b) <= $tolerance}}

# A record of COUNT samples: a tone of AMPLITUDE at BIN and a spur of SPUR at SPUR_BIN,
# about mid-scale.
proc record {count bin amplitude spur_bin spur} {
    set pi 3.141592653589793
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {512.0 + $amplitude * sin(2 * $pi * $bin * $n / $count + 0.3)
            + $spur * sin(2 * $pi * $spur_bin * $n / $count + 1.1)}]
    }
    return $samples
}

test sndr-spur-above {a spur a hundredth of the tone, above it, gives 40 dB} -body {
    near [spectrum::sndr_db [record 64 5 400.0 10 4.0] 5] 40.0
} -result 1

test sndr-spur-below {the same spur below the tone gives 40 dB too} -body {
    near [spectrum::sndr_db [record 64 9 400.0 3 4.0] 9] 40.0
} -result 1

test sndr-spur-double {a spur twice as large gives 6.02 dB less} -body {
    near [spectrum::sndr_db [record 64 9 400.0 3 8.0] 9] [expr {40.0 - 20 * log10(2)}]
} -result 1

test sndr-nyquist {a spur at Nyquist counts once, as its power is} -body {
    set count 64
    set samples {}
    foreach value [record $count 7 400.0 1 0.0] {
        lappend samples [expr {$value + ([llength $samples] % 2 ? -4.0 : 4.0)}]
    }
    # A sequence of +-4 carries the power of a sine of amplitude 4 * sqrt(2).
    near [spectrum::sndr_db $samples 7] [expr {20 * log10(400.0 / (4.0 * sqrt(2)))}]
} -result 1

test sndr-quantized {an ideal 10-bit quantizer at -1 dBFS near Nyquist gives about 61 dB} -body {
    set count 2048
    set bin [spectrum::near_nyquist_bin $count]
    set amplitude [expr {512 * pow(10, -1 / 20.0)}]
    set codes [lmap value [record $count $bin $amplitude 1 0.0] {expr {int(floor($value))}}]
    set sndr [spectrum::sndr_db $codes $bin]
    expr {abs($sndr - (6.02 * 10 + 1.76 - 1.0)) < 0.5}
} -result 1

test sndr-bin {the near-Nyquist bin of 2,048 samples is 1,023} -body {
    spectrum::near_nyquist_bin 2048
} -result 1023

test sndr-wrong-bin {a tone that is not at the bin given fails} -body {
    spectrum::sndr_db [record 64 5 400.0 10 4.0] 10
} -returnCodes error -match glob -result {*largest bin is 5*}

test sndr-length {a record whose length is not a power of two fails} -body {
    spectrum::sndr_db [lrange [record 64 5 400.0 10 4.0] 0 62] 5
} -returnCodes error -match glob -result {*63 samples*}

test sndr-garbled {a garbled sample fails} -body {
    spectrum::sndr_db [lreplace [record 64 5 400.0 10 4.0] 7 7 x] 5
} -returnCodes error -match glob -result {*garbled sample 'x'*}

test sndr-bin-range {a bin at Nyquist fails} -body {
    spectrum::sndr_db [record 64 5 400.0 10 4.0] 32
} -returnCodes error -match glob -result {*not between 1 and 31*}

cleanupTests

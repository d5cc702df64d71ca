package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim measure.tcl]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

# Units on b0 to b16, so that with Cp of one unit a side's whole top plate is 512.
proc units {} {
    list 128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1 1
}

proc with {node value} {
    lreplace [units] $node $node $value
}

proc figures {dnl} {
    list [format %.9f [dict get $dnl dnl_signed_lsb]] [dict get $dnl dnl_code]
}

# BINARY ARRAYS
test dnl-ideal {a binary array reads no DNL and an LSB of one unit} -body {
    set dnl [measure::array_dnl [units] 512 [units] 512]
    list [near [dict get $dnl dnl_lsb] 0.0 1e-12] [near [dict get $dnl lsb_vref] [expr {1.0 / 512}] 1e-15]
} -result {1 1}

test dnl-ideal-ff {units of 20 fF with 30 fF of parasitic read no DNL and an LSB of Cu over the whole} -body {
    set nodes [lmap count [units] {expr {20.0 * $count}}]
    set dnl [measure::array_dnl $nodes 10250.0 $nodes 10250.0]
    list [near [dict get $dnl dnl_lsb] 0.0] [near [dict get $dnl lsb_vref] [expr {20.0 / 10250}] 1e-15]
} -result {1 1}

test dnl-own-totals {each side's nodes are taken over its own top plate} -body {
    set nodes [lmap count [units] {expr {2 * $count}}]
    set dnl [measure::array_dnl $nodes 1024 [units] 512]
    list [near [dict get $dnl dnl_lsb] 0.0 1e-12] [near [dict get $dnl lsb_vref] [expr {1.0 / 512}] 1e-15]
} -result {1 1}

# ONE HALF-GROUP OFF
# Half a unit more on the 1-unit half that falls on a 1 (P's node 14 or N's node 15)
# leaves the codes that end in 111 half a unit wide and widens the top code's bin, so
# the LSB is 1022.5 / 1022 units. On the half that rises on a 0 (P's node 15 or N's
# node 14) the codes that end in 000 are the narrow ones, the first being code 8.
set narrow [format %.9f [expr {0.5 * 1022 / 1022.5 - 1}]]

test dnl-fall-p {P's node 14 half a unit over} -body {
    figures [measure::array_dnl [with 14 1.5] 512 [units] 512]
} -result [list $narrow 7]

test dnl-fall-n {N's node 15 half a unit over} -body {
    figures [measure::array_dnl [units] 512 [with 15 1.5] 512]
} -result [list $narrow 7]

test dnl-rise-p {P's node 15 half a unit over} -body {
    figures [measure::array_dnl [with 15 1.5] 512 [units] 512]
} -result [list $narrow 8]

test dnl-rise-n {N's node 14 half a unit over} -body {
    figures [measure::array_dnl [units] 512 [with 14 1.5] 512]
} -result [list $narrow 8]

# Half a unit more on P's single unit, which falls on a 1 in the ninth decision, leaves
# the codes that end in 11 half a unit wide, and on N's, which rises on a 0, those that
# end in 00, the first being code 4.
test dnl-single-p {P's single unit half a unit over} -body {
    figures [measure::array_dnl [with 16 1.5] 512 [units] 512]
} -result [list $narrow 3]

test dnl-single-n {N's single unit half a unit over} -body {
    figures [measure::array_dnl [units] 512 [with 16 1.5] 512]
} -result [list $narrow 4]

test dnl-magnitude {the largest magnitude is read without its sign} -body {
    near [dict get [measure::array_dnl [with 14 1.5] 512 [units] 512] dnl_lsb] [expr {-$narrow}]
} -result 1

# WORST OF TWO
# 0.6 unit more on the MSB's half that falls on a 1 widens code 512 to 1.6 units, and 0.3
# on its half that rises on a 0 widens code 511 to 1.3, over an LSB of 1022.9 / 1022.
set wide [format %.9f [expr {1.6 * 1022 / 1022.9 - 1}]]

test dnl-worst-last {the wider bin above mid-scale} -body {
    figures [measure::array_dnl [with 0 128.6] 512 [with 0 128.3] 512]
} -result [list $wide 512]

test dnl-worst-first {the wider bin below mid-scale} -body {
    figures [measure::array_dnl [with 0 128.3] 512 [with 0 128.6] 512]
} -result [list $wide 511]

# SMALL GROUPS SWAPPED
# P's 2-unit halves on nodes 14 and 15 and its 1-unit halves on 12 and 13: the steps of
# the seventh and eighth decisions are both 3 units, so code 3 is two units wide and
# code 6 empty.
test dnl-swapped-groups {the swapped 2-unit and 1-unit halves read a whole LSB} -body {
    set nodes {128 128 64 64 32 32 16 16 8 8 4 4 1 1 2 2 1}
    set dnl [measure::array_dnl $nodes 512 [units] 512]
    list {*}[figures $dnl] [expr {[dict get $dnl dnl_lsb] > 0.5}]
} -result {1.000000000 3 1}

test dnl-swapped-groups-ff {the same at 20 fF a unit and 30 fF of parasitic} -body {
    set nodes [lmap count {128 128 64 64 32 32 16 16 8 8 4 4 1 1 2 2 1} {expr {20.0 * $count}}]
    set ideal [lmap count [units] {expr {20.0 * $count}}]
    figures [measure::array_dnl $nodes 10250.0 $ideal 10250.0]
} -result {1.000000000 3}

# GARBLED INPUTS
test dnl-missing-node {sixteen nodes on P fail} -body {
    measure::array_dnl [lrange [units] 0 15] 512 [units] 512
} -returnCodes error -match glob -result {*16 bottom-plate nodes on side p*}

test dnl-extra-node {eighteen nodes on N fail} -body {
    measure::array_dnl [units] 512 [linsert [units] 0 128] 512
} -returnCodes error -match glob -result {*18 bottom-plate nodes on side n*}

test dnl-no-nodes {no nodes fail} -body {
    measure::array_dnl {} 512 [units] 512
} -returnCodes error -match glob -result {*0 bottom-plate nodes on side p*}

test dnl-garbled-node {a node that is not a number fails} -body {
    measure::array_dnl [units] 512 [with 9 8x] 512
} -returnCodes error -match glob -result {*garbled capacitance '8x' of node 9 on side n*}

test dnl-nan-node {a node of NaN fails} -body {
    measure::array_dnl [with 3 nan] 512 [units] 512
} -returnCodes error -match glob -result {*garbled capacitance 'nan' of node 3 on side p*}

test dnl-zero-node {a node of zero fails} -body {
    measure::array_dnl [with 16 0] 512 [units] 512
} -returnCodes error -match glob -result {*garbled capacitance '0' of node 16 on side p*}

test dnl-negative-node {a negative node fails} -body {
    measure::array_dnl [units] 512 [with 0 -128] 512
} -returnCodes error -match glob -result {*garbled capacitance '-128' of node 0 on side n*}

test dnl-zero-total {a top plate of zero fails} -body {
    measure::array_dnl [units] 0 [units] 512
} -returnCodes error -match glob -result {*garbled top-plate capacitance '0' on side p*}

test dnl-negative-total {a negative top plate fails} -body {
    measure::array_dnl [units] 512 [units] -512
} -returnCodes error -match glob -result {*garbled top-plate capacitance '-512' on side n*}

test dnl-garbled-total {a top plate that is not a number fails} -body {
    measure::array_dnl [units] 512 [units] {}
} -returnCodes error -match glob -result {*garbled top-plate capacitance '' on side n*}

test dnl-overfull {nodes that add up to more than the whole top plate fail} -body {
    measure::array_dnl [units] 510 [units] 512
} -returnCodes error -match glob -result {*add up to more than its whole top plate*}

cleanupTests

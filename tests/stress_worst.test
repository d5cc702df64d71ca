package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches blocks stress_worst.tcl]
set cases [file join $root tests cases]
source $script

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance}}

# Two devices of tests/cases/stress_pair.spice over three rows. Worked by hand:
# XMA (n): |Vgs| 2.1, |Vgd| 2.0, |Vds| 1.95, |Vgb| 2.5, |Vgb| with no channel 1.0,
# forward 0.05 (its source at -50 mV). XMB (p): 1.6, 1.6, 1.5, 1.6, 0.1, forward 0.
proc judge {waves} {
    lassign [stress::read_netlist [file join $::cases stress_pair.spice] pair] ports devices
    set columns [stress::read_waves [file join $::cases $waves]]
    stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 1.1
}
proc figures {result device} {
    set figures [dict get $result $device]
    lmap quantity {vgs vgd vds vgb vgb_off forward} {
        format %.3f [dict get $figures $quantity]
    }
}

# KNOWN ANSWER
test known-n {worst figures of the n-device} -body {
    figures [judge stress_pair.txt] XMA
} -result {2.100 2.000 1.950 2.500 1.000 0.050}

test known-p {worst figures of the p-device, through an internal node} -body {
    figures [judge stress_pair.txt] XMB
} -result {1.600 1.600 1.500 1.600 0.100 0.000}

test known-misses {the n-device breaks the rule, the p-device meets it at zero forward bias} -body {
    lmap miss [stress::misses [judge stress_pair.txt] 1.8] {
        lassign $miss name quantity value limit
        list $name $quantity [format %.3f $value] [format %.1f $limit]
    }
} -result {{XMA vgs 2.100 1.8} {XMA vgd 2.000 1.8} {XMA vds 1.950 1.8} {XMA forward 0.050 0.0}}

test known-threshold {a lower threshold counts the first row as on a channel} -body {
    lassign [stress::read_netlist [file join $cases stress_pair.spice] pair] ports devices
    set columns [stress::read_waves [file join $cases stress_pair.txt]]
    set result [stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 0.9]
    format %.3f [dict get $result XMA vgb_off]
} -result 0.000

# BOTH ORDERS
test rows-worst-first {the row with most worst figures first} -body {
    list [figures [judge stress_pair_worst_first.txt] XMA] [figures [judge stress_pair_worst_first.txt] XMB]
} -result {{2.100 2.000 1.950 2.500 1.000 0.050} {1.600 1.600 1.500 1.600 0.100 0.000}}

test rows-worst-last {the row with most worst figures last} -body {
    list [figures [judge stress_pair_worst_last.txt] XMA] [figures [judge stress_pair_worst_last.txt] XMB]
} -result {{2.100 2.000 1.950 2.500 1.000 0.050} {1.600 1.600 1.500 1.600 0.100 0.000}}

test devices-worst-first {the worst device first} -body {
    stress::worst_of [dict create XMA {vds 1.95} XMB {vds 1.5}] vds
} -result {XMA 1.95}

test devices-worst-last {the worst device last} -body {
    stress::worst_of [dict create XMB {vds 1.5} XMA {vds 1.95}] vds
} -result {XMA 1.95}

# GARBLED OR MISSING INPUT
test garbled-value {a value that is not a number fails} -body {
    judge stress_pair_garbled.txt
} -returnCodes error -match glob -result {*not a finite number*}

test short-row {a row with a value missing fails} -body {
    judge stress_pair_short_row.txt
} -returnCodes error -match glob -result {*row 2 has 6 values for 7 columns*}

test missing-wave {a node with no wave fails} -body {
    lassign [stress::read_netlist [file join $cases stress_pair.spice] pair] ports devices
    set columns [stress::read_waves [file join $cases stress_pair.txt]]
    dict unset columns v(x1.m)
    stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 1.1
} -returnCodes error -match glob -result {*no wave v(x1.m)*}

test missing-cell {a netlist without the cell fails} -body {
    stress::read_netlist [file join $cases stress_pair.spice] bootstrap_switch
} -returnCodes error -match glob -result {*no .subckt bootstrap_switch*}

test short-device {a MOS line with a terminal missing fails} -body {
    stress::read_netlist [file join $cases stress_pair_short_device.spice] pair
} -returnCodes error -match glob -result {*cannot read the MOS device in: XMA*}

test missing-file {a missing wave file fails} -body {
    stress::read_waves [file join $cases no_such_waves.txt]
} -returnCodes error -match glob -result {*no_such_waves.txt*}

# COMMAND
# The exit code tells a miss of the rule (1) from a run that could not be judged (2).
proc run {waves} {
    set command [list tclsh $::script [file join $::cases $waves] [file join $::cases stress_pair.spice] \
        pair x1 {na nb nc vdd vss} 1.1]
    set code [catch {exec {*}$command 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $status $output
}

test command-miss {a broken rule exits 1 and names the worst device} -body {
    lassign [run stress_pair.txt] status output
    list $status [regexp -line {^worst_forward_device = xma$} $output] \
        [regexp -line {^broken = xma forward 50.0 mV over 0.0 mV$} $output]
} -result {1 1 1}

test command-garbled {a garbled wave file exits 2} -body {
    lassign [run stress_pair_garbled.txt] status output
    list $status [string match "*could not judge*" $output]
} -result {2 1}

cleanupTests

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
    stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 1.1 1.8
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
    lmap miss [stress::misses [judge stress_pair.txt]] {
        lassign $miss name quantity value limit
        list $name $quantity [format %.3f $value] [format %.1f $limit]
    }
} -result {{XMA vgs 2.100 1.8} {XMA vgd 2.000 1.8} {XMA vds 1.950 1.8} {XMA forward 0.050 0.0}}

test known-threshold {a lower threshold counts the first row as on a channel} -body {
    lassign [stress::read_netlist [file join $cases stress_pair.spice] pair] ports devices
    set columns [stress::read_waves [file join $cases stress_pair.txt]]
    set result [stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 0.9 1.8]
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

# DEVICE KINDS
# tests/cases/stress_kinds.spice holds a thick nfet (XMT) and a thin one (XMN) on the
# same gate, which ramps 0, 1, 2, 3, 2, 1, 0 V at 1 ns a point; XMN's drain dips to
# -0.2 V at 4 and 5 ns. Worked by hand for XMN against 1.8 V: |Vgs| above it from 1.8 to
# 4.2 ns (2.4 ns), |Vgd| from 1.8 to 4.4 ns (2.6 ns), forward bias above 50 mV from 3.25
# to 5.75 ns (2.5 ns).
proc kinds {netlist waves} {
    lassign [stress::read_netlist [file join $::cases $netlist] kinds] ports devices
    set columns [stress::read_waves [file join $::cases $waves]]
    stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 1.1 1.8
}

test kind-ratings {each kind's limits} -body {
    list [stress::rating sky130_fd_pr__nfet_01v8 1.62] [stress::rating sky130_fd_pr__pfet_01v8_hvt 1.62] \
        [stress::rating sky130_fd_pr__pfet_g5v0d10v5 1.62]
} -result {{polarity n kind thin oxide 1.62 drain 1.62} {polarity p kind thin oxide 1.62 drain 1.62} {polarity p kind thick oxide 5.0 drain 10.5}}

test kind-thick-passes {a thick device with 3 V on its gate meets its rating} -body {
    set result [kinds stress_kinds.spice stress_kinds.txt]
    list [dict get $result XMT kind] [format %.3f [dict get $result XMT vgs]] \
        [lsearch -all -inline -index 0 [stress::misses $result] XMT]
} -result {thick 3.000 {}}

test kind-thin-fails {a thin device with 3 V on its gate breaks vdd, each miss with its duration} -body {
    lmap miss [lsearch -all -inline -index 0 [stress::misses [kinds stress_kinds.spice stress_kinds.txt]] XMN] {
        lassign $miss name quantity value limit seconds level
        list $quantity [format %.3f $value] [format %.2f $limit] [format %.3f [expr {$seconds * 1e9}]] \
            [format %.3f $level]
    }
} -result {{vgs 3.000 1.80 2.400 1.800} {vgd 3.000 1.80 2.600 1.800} {forward 0.200 0.00 2.500 0.050}}

test kind-durations-exact {the durations hold to a picosecond, far inside a factor of 2} -body {
    set result [kinds stress_kinds.spice stress_kinds.txt]
    list [near [dict get $result XMN vgs_over] 2.4e-9 1e-12] [near [dict get $result XMN vgd_over] 2.6e-9 1e-12] \
        [near [dict get $result XMN forward_over] 2.5e-9 1e-12]
} -result {1 1 1}

test kind-unrated {a device kind without a rating fails} -body {
    kinds stress_kinds_unrated.spice stress_kinds.txt
} -returnCodes error -match glob -result {*no voltage rating for sky130_fd_pr__nfet_05v0_nvt*}

test kind-wrong-kit {a device of another kit fails} -body {
    stress::rating nokit__nfet_01v8 1.8
} -returnCodes error -match glob -result {*no MOS kind in nokit__nfet_01v8*}

test time-not-rising {a time column that does not rise fails} -body {
    kinds stress_kinds.spice stress_kinds_time.txt
} -returnCodes error -match glob -result {*does not rise*}

# LONGEST STRETCH
# Two stretches above 1 V, 1 ns and 3 ns long, in both orders; a wave that starts or ends
# above the level counts from or to its end.
test longest-first {the longer stretch first} -body {
    near [stress::longest {0 1 2 3 4 5 6 7 8} {0 2 2 2 2 0 2 0 0} 1.0] 4.0 1e-12
} -result 1

test longest-last {the longer stretch last} -body {
    near [stress::longest {0 1 2 3 4 5 6 7 8} {0 2 0 0 2 2 2 2 0} 1.0] 4.0 1e-12
} -result 1

test longest-ends {stretches at the ends of the wave} -body {
    list [stress::longest {0 1 2 3} {2 2 0 0} 1.0] [stress::longest {0 1 2 3} {0 0 2 2} 1.0] \
        [stress::longest {0 1 2 3} {0 0 0 0} 1.0]
} -result {1.5 1.5 0.0}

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
    stress::worst $columns $ports {na nb nc vdd vss} x1 $devices 1.1 1.8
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
    list $status [regexp -line {^worst_thin_forward_device = xma$} $output] \
        [regexp -line {^broken = xma forward 50.0 mV over 0.0 mV, 0.000 ns above 50.0 mV$} $output]
} -result {1 1 1}

test command-kinds {the command passes the thick device and names the thin one's misses} -body {
    set command [list tclsh $::script [file join $::cases stress_kinds.txt] [file join $::cases stress_kinds.spice] \
        kinds x1 {na nb nc vdd vss} 1.1]
    catch {exec {*}$command 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [regexp -all -line {^broken = xmt } $output] \
        [regexp -line {^broken = xmn vgs 3000.0 mV over 1800.0 mV, 2.400 ns above 1800.0 mV$} $output] \
        [regexp -line {^xmt_kind = thick$} $output]
} -result {1 0 1 1}

test command-garbled {a garbled wave file exits 2} -body {
    lassign [run stress_pair_garbled.txt] status output
    list $status [string match "*could not judge*" $output]
} -result {2 1}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice switch_copy.tcl]

set folder [file join $root build tests switch_copy [pid]]
file mkdir $folder

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc area {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line {^X8 \S+ \S+ \S+ l=(\S+) w=(\S+)} $text -> length width
    expr {$length * $width}
}

set switch {.subckt bootstrap_switch in out sample vdd vss
X2 d1 vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 x kd sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X24 ct cb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends
.subckt other x kd
X8 x kd sky130_fd_pr__cap_mim_m3_1 l=11 w=11
.ends}

# KNOWN ANSWER
test area-factor {the kick capacitor takes 0.7 of its area, the others keep theirs} -body {
    set netlist [write flat.spice $switch]
    set copy [switch_copy::shrink_ck $netlist [file join $::folder flat_small.spice] 0.7]
    set channel [open $copy]
    set text [read $channel]
    close $channel
    list [expr {abs([area $copy] - 0.7 * 121) < 0.05}] \
        [regexp {X2 d1 vss \S+ l=5 w=5} $text] [regexp {X24 ct cb \S+ l=22 w=22} $text] \
        [regexp {\.subckt other x kd\nX8 x kd \S+ l=11 w=11} $text]
} -result {1 1 1 1}

test nodes-either-order {a capacitor written kd first is found too} -body {
    set netlist [write swapped.spice [string map {"X8 x kd" "X8 kd x"} $switch]]
    set copy [switch_copy::shrink_ck $netlist [file join $::folder swapped_small.spice] 0.5]
    set channel [open $copy]
    regexp -line {^X8 kd x \S+ l=(\S+) w=(\S+)} [read $channel] -> length width
    close $channel
    expr {abs($length * $width - 60.5) < 0.05}
} -result 1

test through-include {a switch behind an .include is copied with its capacitor scaled} -body {
    write inner.spice $switch
    set netlist [write cells.spice ".include inner.spice\n.include /dev/null"]
    set copy [switch_copy::shrink_ck $netlist [file join $::folder cells_small.spice] 0.7]
    set channel [open $copy]
    set text [read $channel]
    close $channel
    set inner [lindex [regexp -inline -line {^\.include (\S+inner\S*|\S+cells_small\.0\.spice)$} $text] 1]
    list [string match *cells_small.0.spice $inner] [expr {abs([area $inner] - 0.7 * 121) < 0.05}] \
        [regexp -line {^\.include /dev/null$} $text]
} -result {1 1 1}

# MISSING OR GARBLED INPUT
test no-capacitor {a switch with no capacitor between x and kd is refused} -body {
    set netlist [write none.spice [string map {"X8 x kd" "X8 x ct"} $switch]]
    switch_copy::shrink_ck $netlist [file join $::folder none_small.spice] 0.7
} -returnCodes error -match glob -result {*0 kick capacitors*}

test two-capacitors {two capacitors between x and kd are refused} -body {
    set netlist [write two.spice [string map {"X24 ct cb" "X24 x kd"} $switch]]
    switch_copy::shrink_ck $netlist [file join $::folder two_small.spice] 0.7
} -returnCodes error -match glob -result {*2 kick capacitors*}

test no-size {a kick capacitor with no width is refused} -body {
    set netlist [write nosize.spice [string map {"l=11 w=11" "l=11"} $switch]]
    switch_copy::shrink_ck $netlist [file join $::folder nosize_small.spice] 0.7
} -returnCodes error -match glob -result {*no width and length*}

test missing-file {a netlist that does not exist is refused} -body {
    switch_copy::shrink_ck [file join $::folder absent.spice] [file join $::folder absent_small.spice] 0.7
} -returnCodes error -match glob -result {*couldn't open*}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice well_diodes.tcl]
set case [file join $root tests cases well_diodes.spice]

test both-paths {each diode of the switch, and only of the switch, for each path} -body {
    well_diodes::altermods $case {xcore.xswitch_p XSW}
} -result [list \
    {altermod xcore.xswitch_p.xdpw:diodeint rs=0} \
    {altermod xsw.xdpw:diodeint rs=0} \
    {altermod xcore.xswitch_p.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0} \
    {altermod xsw.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0}]

test no-diode {a cell with no well diode needs no line} -body {
    well_diodes::altermods $case {x1} bare
} -result {}

test no-cell {a netlist without the cell needs no line} -body {
    well_diodes::altermods $case {x1} missing
} -result {}

test through-include {diodes in an included file are found} -body {
    set top [makeFile ".include $case\n" well_diodes_top.spice]
    llength [well_diodes::altermods $top {x1 x2}]
} -result 4

test no-file {a missing netlist fails} -body {
    well_diodes::altermods [file join $root tests cases no_such.spice] {x1}
} -returnCodes error -match glob -result {*no_such.spice*}

cleanupTests

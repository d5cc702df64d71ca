package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout switch_extraction.tcl]
set cases [file join $root tests cases]
set schematic [file join $cases switch_schematic.spice]

proc case {name} {
    file join $::cases switch_extracted$name.spice
}

proc near {a b} {expr {abs($a - $b) <= 1e-9}}

test well-match {fingers in either strip order and a swapped drain match the schematic} -body {
    switch_extraction::net_differences $schematic [case ""] switch well
} -result {}

test well-tap-on-vss {bodies on vss in place of the well leave the schematic's devices unmatched} -body {
    set found [switch_extraction::net_differences $schematic [case _tap_on_vss] switch well]
    list [llength $found] [lindex $found 0]
} -result {2 {the layout lacks {sky130_fd_pr__nfet_01v8 g {in out} well} on well}}

test well-extra {a device on the well that the schematic lacks fails} -body {
    switch_extraction::net_differences $schematic [case _extra] switch well
} -result {{the layout has {sky130_fd_pr__nfet_01v8 g {cb well} well} on well, which the schematic lacks}}

test well-port {a well drawn as a port fails} -body {
    switch_extraction::net_differences $schematic [case _well_port] switch well
} -result {{well is a port of the layout}}

test well-unknown-net {a net that no schematic transistor touches fails} -body {
    switch_extraction::net_differences $schematic [case ""] switch nowhere
} -returnCodes error -match glob -result {*no transistor of the schematic touches nowhere*}

test well-garbled {a transistor with three nets fails} -body {
    switch_extraction::net_differences $schematic [case _garbled] switch well
} -returnCodes error -match glob -result {*garbled transistor X2*}

test well-cut {a netlist without .ends fails} -body {
    switch_extraction::net_differences $schematic [case _cut] switch well
} -returnCodes error -match glob -result {*no complete .subckt switch*}

test well-missing {a missing netlist fails} -body {
    switch_extraction::net_differences $schematic [case _none] switch well
} -returnCodes error -match glob -result {*switch_extracted_none*}

test wiring-known {capacitance per net in fF, from either node and any unit} -body {
    set totals [switch_extraction::wiring_ff [case ""] switch {out g well ct nowhere}]
    lmap {net value} {out 2.0 g 1.75 well 2.0 ct 40.0 nowhere 0.0} {near [dict get $totals $net] $value}
} -result {1 1 1 1 1}

test wiring-garbled {an unknown unit fails} -body {
    switch_extraction::wiring_ff [case _garbled_cap] switch {out}
} -returnCodes error -match glob -result {*garbled capacitor 'C1 in out 250z'*}

test wiring-missing {a missing netlist fails} -body {
    switch_extraction::wiring_ff [case _none] switch {out}
} -returnCodes error -match glob -result {*switch_extracted_none*}

cleanupTests

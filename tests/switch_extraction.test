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

# WELL NODES
# Classes as in the kit's extract style: pwell first, dnwell second
set classes {pwell 0 dnwell 1}

proc wells {name} {
    switch_extraction::well_nodes [file join $::cases switch_wells$name.case] $::classes
}

proc rounded {entry} {
    lassign $entry node area perimeter
    list $node [format %.4g $area] [format %.4g $perimeter]
}

test wells-on-vdd {the deep n-well on vdd and the p-well on well, in um2 and um} -body {
    set found [wells ""]
    list [dict get $found substrate] [rounded [switch_extraction::only_node $found dnwell]] \
        [rounded [switch_extraction::only_node $found pwell]]
} -result {vss {vdd 105.9 43.17} {well 65.68 34.93}}

test wells-floating {a deep n-well without its tap is a node of its own} -body {
    lindex [switch_extraction::only_node [wells _floating] dnwell] 0
} -result {dw_4094_n492#}

test wells-other-net {a deep n-well on another net names that net} -body {
    lindex [switch_extraction::only_node [wells _on_ct] dnwell] 0
} -result ct

test wells-split {a deep n-well on two nodes fails} -body {
    switch_extraction::only_node [wells _split] dnwell
} -returnCodes error -match glob -result {*2 nodes hold dnwell, not one*}

test wells-garbled {a node line short of a perimeter fails} -body {
    wells _garbled
} -returnCodes error -match glob -result {*garbled node line 'node "ct"*}

test wells-no-scale {a file without its scale line fails} -body {
    wells _no_scale
} -returnCodes error -match glob -result {*before its scale*}

test wells-no-class {a class past the file's last fails} -body {
    switch_extraction::well_nodes [file join $cases switch_wells.case] {pwell 0 dnwell 3}
} -returnCodes error -match glob -result {*no resistance class 3 for dnwell*}

test wells-missing {a missing file fails} -body {
    wells _none
} -returnCodes error -match glob -result {*switch_wells_none.case*}

# JUNCTION CAPACITANCE
proc capacitors {} {
    set channel [open [file join $::cases switch_capacitors.spice]]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test less-known {the junction comes off the one capacitor between the nodes, named in either order} -body {
    set lines [switch_extraction::less_capacitance [capacitors] well vdd 7.88134]
    set lines [switch_extraction::less_capacitance $lines vdd vss 12.7079]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 2]
} -result {{C0 vdd well 1.85067f} {C2 vss vdd 25.0008f} {C1 well out 0.1369f}}

test less-units {a capacitor in aF is read in aF} -body {
    lindex [switch_extraction::less_capacitance [capacitors] out in 0.05] 4
} -result {C3 in out 0.2f}

test less-too-much {more than the capacitor holds fails} -body {
    switch_extraction::less_capacitance [capacitors] well vdd 10.0
} -returnCodes error -match glob -result {*well to vdd has 9.732 fF, less than the 10 fF*}

test less-absent {a pair with no capacitor fails} -body {
    switch_extraction::less_capacitance [capacitors] well vss 1.0
} -returnCodes error -match glob -result {*0 capacitors between well and vss, not one*}

test less-twice {a pair with two capacitors fails} -body {
    switch_extraction::less_capacitance [capacitors] in well 0.1
} -returnCodes error -match glob -result {*2 capacitors between in and well, not one*}

cleanupTests

# Types cells/comparator.sch: tclsh cells/comparator.tcl

source [file join [file dirname [info script]] schematic.tcl]

schematic::begin cells/comparator.tcl
schematic::pins ipin {inp inn clk}
schematic::pins opin {outp outn}
schematic::pins iopin {dip din vdd vss}

# INPUT PAIR
# Each side is two fingers of W 1.4, drawn as a common-centroid quad.
schematic::mos nfet_01v8 M1a 1.4 0.5 {dip inp tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M1b 1.4 0.5 {dip inp tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M2a 1.4 0.5 {din inn tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M2b 1.4 0.5 {din inn tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M0 2 0.15 {tail clk vss vss} "tail, sets the Di slew"
schematic::mos pfet_01v8 M3 1 0.15 {dip clk vdd vdd} "Di precharge"
schematic::mos pfet_01v8 M4 1 0.15 {din clk vdd vdd} "Di precharge"

# INVERTER PAIR
schematic::mos pfet_01v8 M5 1.5 0.3 {dip_bar dip vdd vdd} "long L keeps the pfet shape factor low"
schematic::mos nfet_01v8 M6 0.5 0.3 {dip_bar dip vss vss} "weak pull-down, trip point near vdd"
schematic::mos pfet_01v8 M7 1.5 0.3 {din_bar din vdd vdd} "long L keeps the pfet shape factor low"
schematic::mos nfet_01v8 M8 0.5 0.3 {din_bar din vss vss} "weak pull-down, trip point near vdd"

# OUTPUT LATCH
schematic::mos pfet_01v8 M9 1 0.15 {latp dip_bar vdd vdd} "latch reset while Di' is low"
schematic::mos pfet_01v8 M10 1 0.15 {latn din_bar vdd vdd} "latch reset while Di' is low"
schematic::mos pfet_01v8 M11 1 0.15 {latp latn vdd vdd} "latch pull-up"
schematic::mos pfet_01v8 M12 1 0.15 {latn latp vdd vdd} "latch pull-up"
schematic::mos nfet_01v8 M13 1 0.15 {latp latn swp vss} "latch pull-down"
schematic::mos nfet_01v8 M14 1 0.15 {latn latp swn vss} "latch pull-down"
schematic::mos nfet_01v8 M15 2 0.15 {swp dip_bar vss vss} "latch input, driven by Di'"
schematic::mos nfet_01v8 M16 2 0.15 {swn din_bar vss vss} "latch input, driven by Di'"

# OUTPUT BUFFERS
# Two inverters a side keep the SR latch off the latch nodes: a nand2 input loads its node
# more when its output is about to flip, so a bare SR latch load depends on the last decision
# and gave 0.7 mV of hysteresis at tt. Each latch node now sees one inverter input, the same
# whatever the SR latch holds.
schematic::mos pfet_01v8 M17 1 0.15 {bufp latp vdd vdd} "rising edge carries the decision"
schematic::mos nfet_01v8 M18 0.42 0.15 {bufp latp vss vss} "small: a light, equal latch load"
schematic::mos pfet_01v8 M19 1 0.15 {bufn latn vdd vdd} "rising edge carries the decision"
schematic::mos nfet_01v8 M20 0.42 0.15 {bufn latn vss vss} "small: a light, equal latch load"
schematic::mos pfet_01v8 M21 1 0.15 {outp bufp vdd vdd} "restores outp high in reset"
schematic::mos nfet_01v8 M22 1 0.15 {outp bufp vss vss} "falling edge carries the decision"
schematic::mos pfet_01v8 M23 1 0.15 {outn bufn vdd vdd} "restores outn high in reset"
schematic::mos nfet_01v8 M24 1 0.15 {outn bufn vss vss} "falling edge carries the decision"

schematic::write [file join [file dirname [info script]] comparator.sch]

# Types cells/comparator.sch: tclsh cells/comparator.tcl

source [file join [file dirname [info script]] schematic.tcl]

schematic::begin cells/comparator.tcl
schematic::pins ipin {inp inn clk}
schematic::pins opin {outp outn}
schematic::pins iopin {dip din vdd vss}

# INPUT PAIR
schematic::mos nfet_01v8 M1 2.8 0.5 {dip inp tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M2 2.8 0.5 {din inn tail vss} "input pair, W L for 4.9 mV sigma"
schematic::mos nfet_01v8 M0 2 0.15 {tail clk vss vss} "tail, sets the Di slew"
schematic::mos pfet_01v8 M3 1 0.15 {dip clk vdd vdd} "Di precharge"
schematic::mos pfet_01v8 M4 1 0.15 {din clk vdd vdd} "Di precharge"

# INVERTER PAIR
schematic::mos pfet_01v8 M5 1.5 0.3 {dip_bar dip vdd vdd} "long L keeps the pfet shape factor low"
schematic::mos nfet_01v8 M6 0.5 0.3 {dip_bar dip vss vss} "weak pull-down, trip point near vdd"
schematic::mos pfet_01v8 M7 1.5 0.3 {din_bar din vdd vdd} "long L keeps the pfet shape factor low"
schematic::mos nfet_01v8 M8 0.5 0.3 {din_bar din vss vss} "weak pull-down, trip point near vdd"

# OUTPUT LATCH
schematic::mos pfet_01v8 M9 1 0.15 {outp dip_bar vdd vdd} "output reset while Di' is low"
schematic::mos pfet_01v8 M10 1 0.15 {outn din_bar vdd vdd} "output reset while Di' is low"
schematic::mos pfet_01v8 M11 1 0.15 {outp outn vdd vdd} "latch pull-up"
schematic::mos pfet_01v8 M12 1 0.15 {outn outp vdd vdd} "latch pull-up"
schematic::mos nfet_01v8 M13 1 0.15 {outp outn swp vss} "latch pull-down"
schematic::mos nfet_01v8 M14 1 0.15 {outn outp swn vss} "latch pull-down"
schematic::mos nfet_01v8 M15 2 0.15 {swp dip_bar vss vss} "latch input, driven by Di'"
schematic::mos nfet_01v8 M16 2 0.15 {swn din_bar vss vss} "latch input, driven by Di'"

# WIRE ESTIMATES
schematic::wire_load cw_dip 2f dip vss "Di route to the trim array"
schematic::wire_load cw_din 2f din vss "Di route to the trim array"
schematic::wire_load cw_outp 1f outp vss "output route to the SR latch"
schematic::wire_load cw_outn 1f outn vss "output route to the SR latch"

schematic::write [file join [file dirname [info script]] comparator.sch]

# Types cells/bootstrap_switch.sch: tclsh cells/bootstrap_switch.tcl

source [file join [file dirname [info script]] schematic.tcl]

set thick 0.5 ;# diffusion length of a g5v0d10v5 device

schematic::begin cells/bootstrap_switch.tcl
schematic::pins iopin {in out}
schematic::pins ipin {sample}
schematic::pins iopin {vdd vss}

# PHASE CHAIN
# sampleb moves first, sd two slow stages later and sd2 two more. Track starts with
# sampleb and nb, releasing the bottom plate and the gate pull-down, and sd joins C1 to
# the gate. Track ends with sampleb pulling the bottom plate down, sd lifting x so that
# C1 leaves the gate, and nb pulling the gate down last.
schematic::mos pfet_01v8 MP1 1 0.15 {sampleb sample vdd vdd} "sampleb, first phase"
schematic::mos nfet_01v8 MN2 0.5 0.15 {sampleb sample vss vss} "balanced against MP1"
schematic::mos pfet_01v8 MP14 0.42 0.15 {s1 sampleb vdd vdd} "buffer into the slow stages"
schematic::mos nfet_01v8 MN15 0.42 0.15 {s1 sampleb vss vss} "buffer into the slow stages"
schematic::mos pfet_01v8 MP16 0.42 0.15 {s1b s1 vdd vdd} "weak into cd1: the bottom plate's fall"
schematic::mos nfet_01v8 MN17 0.42 0.15 {s1b s1 vss vss} "weak into cd1: the bottom plate's fall"
schematic::mos pfet_01v8 MP18 1 0.15 {sd s1b vdd vdd} "drives MP4 and MN5"
schematic::mos nfet_01v8 MN19 0.5 0.15 {sd s1b vss vss} "drives MP4 and MN5"
schematic::mos pfet_01v8 MP20 0.42 0.15 {sdb sd vdd vdd} "weak into cd2: x rises before the pull-down"
schematic::mos nfet_01v8 MN21 0.42 0.15 {sdb sd vss vss} "weak into cd2: x rises before the pull-down"
schematic::mos pfet_01v8 MP22 0.42 0.15 {sd2 sdb vdd vdd} "into the nor"
schematic::mos nfet_01v8 MN23 0.42 0.15 {sd2 sdb vss vss} "into the nor"
schematic::mos pfet_01v8 MP24 1 0.15 {nor_mid sample vdd vdd} "nor of sample and sd2"
schematic::mos pfet_01v8 MP25 1 0.15 {nb sd2 nor_mid vdd} "nor of sample and sd2"
schematic::mos nfet_01v8 MN26 0.5 0.15 {nb sample vss vss} "nb falls with sample"
schematic::mos nfet_01v8 MN27 0.5 0.15 {nb sd2 vss vss} "nb falls with sample"

# BOOST CAPACITOR CHARGE
schematic::mos pfet_01v8 MP28 0.42 0.5 {early s1b vdd vdd} "weak: trips low on the s1b ramp"
schematic::mos nfet_01v8 MN29 2 0.15 {early s1b vss vss} "so MN1 is on before x rises"
schematic::mos pfet_01v8 MP30 1 0.15 {hold early vdd vdd} "nand of early and sd2"
schematic::mos pfet_01v8 MP31 1 0.15 {hold sd2 vdd vdd} "nand of early and sd2"
schematic::mos nfet_01v8 MN32 1 0.15 {hold early hold_mid vss} "hold falls with sd2, after the join"
schematic::mos nfet_01v8 MN33 1 0.15 {hold_mid sd2 vss vss} "hold falls with sd2, after the join"

# BOOST CAPACITOR CHARGE
schematic::mos nfet_01v8 MN6 0.42 1 {cb sampleb vss vss} "weak: the gate follows ct down through MP8"
schematic::mos nfet_01v8 MN1 2 0.15 {cb hold vss vss} "holds cb while C1 joins or leaves the gate"
schematic::mos pfet_g5v0d10v5 MP3 2 0.5 {ct g vdd ct} "thick: n-well rides on ct" $thick
schematic::mos pfet_01v8 MP4 0.42 0.3 {x sd vdd vdd} "weak: x rises while MP8 still returns its charge to ct"
schematic::mos nfet_01v8 MN5 0.42 1 {x sd cb vss} "joins C1 to the gate after na is high"
schematic::mos nfet_01v8 MN11 0.42 8 {x g cb vss} "weak: holds x on cb, yields to MP4"

# BOOSTED GATE
schematic::mos pfet_g5v0d10v5 MP8 8 0.5 {g x ct ct} "thick and wide: the gate follows ct" $thick
schematic::mos nfet_01v8 MN9 0.42 8 {in g cb vss} "long: cb rises no faster than the top plate"
schematic::mos nfet_01v8 MN10 10 0.15 {in g out vss} "sampling switch, thin oxide"

# GATE PULL-DOWN
schematic::mos nfet_g5v0d10v5 MN13 2 0.5 {g vdd na vss} "thick cascode over MN7" $thick
schematic::mos nfet_01v8 MN7 2 0.15 {na nb vss vss} "pulls the gate down last"
schematic::mos pfet_01v8 MP13 0.42 0.15 {na nb vdd vdd} "weak: na and the gate behind MN13 rise gently"

# BOOST CAPACITOR AND WIRES
schematic::mim C1 22 22 ct cb "about 1 pF, met3 plate on cb"
schematic::mim cd1 12 12 s1b vss "delay of the bottom plate's fall, about 290 fF"
schematic::mim cd2 14 14 sdb vss "delay of the gate pull-down, about 390 fF"
schematic::mim cs1 4 4 s1 vss "slows s1 so the sampleb edge kicks it less"
schematic::mim chold_mid 3 3 hold_mid vss "holds the stack node of the nand"
schematic::mim cnor_mid 3 3 nor_mid vss "holds the stack node of the nor"
schematic::wire_load cw_g 4f g vss "gate route"
schematic::wire_load cw_ct 3f ct vss "top plate route"
schematic::wire_load cw_cb 3f cb vss "bottom plate route"
schematic::wire_load cw_out 2f out vss "output route"

schematic::write [file join [file dirname [info script]] bootstrap_switch.sch]

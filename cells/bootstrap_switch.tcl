source [file join [file dirname [info script]] schematic.tcl]

set thick 0.5 ;# diffusion length of a g5v0d10v5 device

schematic::begin cells/bootstrap_switch.tcl
schematic::pins iopin {in out}
schematic::pins ipin {sample}
schematic::pins iopin {vdd vss}

# PHASE CHAIN
# The edges are ordered by delay, never overlapped. Track starts as sample rises: MN6 lets
# go of the bottom plate and nb lets go of the gate, then sd joins C1 to the gate through
# x, and only then does hold release the bottom plate, so that cb never floats while C1
# charges the gate. Track ends as sample falls: MN6 walks the bottom plate down slowly
# enough for the gate to follow ct through MP8, hold then pins cb at vss, sd lifts x so
# that C1 leaves the gate, and nb pulls the gate down last.
schematic::mos pfet_01v8 MP1 1 0.15 {sampleb sample vdd vdd} "first phase"
schematic::mos nfet_01v8 MN2 0.5 0.15 {sampleb sample vss vss} "balanced against MP1"
schematic::mos pfet_01v8 MP14 0.42 0.15 {s1 sampleb vdd vdd} "small load on sampleb"
schematic::mos nfet_01v8 MN15 0.42 0.15 {s1 sampleb vss vss} "small load on sampleb"
schematic::mos pfet_01v8 MP16 0.42 0.15 {s1b s1 vdd vdd} "weak into cd1, first delay"
schematic::mos nfet_01v8 MN17 0.42 0.15 {s1b s1 vss vss} "weak into cd1, first delay"
schematic::mos pfet_01v8 MP18 1 0.15 {sd s1b vdd vdd} "drives MP4 and MN5"
schematic::mos nfet_01v8 MN19 0.5 0.15 {sd s1b vss vss} "drives MP4 and MN5"
schematic::mos pfet_01v8 MP20 0.42 0.15 {sdb sd vdd vdd} "weak into cd2, second delay"
schematic::mos nfet_01v8 MN21 0.42 0.15 {sdb sd vss vss} "weak into cd2, second delay"
schematic::mos pfet_01v8 MP22 0.42 0.15 {sd2 sdb vdd vdd} "restores the sdb ramp"
schematic::mos nfet_01v8 MN23 0.42 0.15 {sd2 sdb vss vss} "restores the sdb ramp"
schematic::mos pfet_01v8 MP24 1 0.15 {nor_mid sample vdd vdd} "nb = nor of sample and sd2"
schematic::mos pfet_01v8 MP25 1 0.15 {nb sd2 nor_mid vdd} "nb = nor of sample and sd2"
schematic::mos nfet_01v8 MN26 0.5 0.15 {nb sample vss vss} "nb falls with sample"
schematic::mos nfet_01v8 MN27 0.5 0.15 {nb sd2 vss vss} "nb rises after sd2"

# BOTTOM PLATE PHASES
# early trips low on the rising s1b ramp well before sd does, so MN1 is on before x rises
# at the end of track. At the start of track hold waits for sd2, after the join.
schematic::mos pfet_01v8 MP28 0.42 0.5 {early s1b vdd vdd} "weak pull-up, low trip point"
schematic::mos nfet_01v8 MN29 2 0.15 {early s1b vss vss} "strong pull-down, low trip point"
schematic::mos pfet_01v8 MP30 1 0.15 {hold early vdd vdd} "hold = nand of early and sd2"
schematic::mos pfet_01v8 MP31 1 0.15 {hold sd2 vdd vdd} "hold = nand of early and sd2"
schematic::mos nfet_01v8 MN32 1 0.15 {hold early hold_mid vss} "hold = nand of early and sd2"
schematic::mos nfet_01v8 MN33 1 0.15 {hold_mid sd2 vss vss} "hold = nand of early and sd2"

# BOOST CAPACITOR CHARGE
schematic::mos nfet_01v8 MN6 0.42 1 {cb sampleb vss vss} "weak: the gate follows ct down through MP8"
schematic::mos nfet_01v8 MN1 2 0.15 {cb hold vss vss} "holds cb while C1 charges the gate"
schematic::mos pfet_g5v0d10v5 MP3 2 0.5 {ct g vdd ct} "thick, n-well on ct; recharges C1 in hold" $thick
schematic::mos pfet_01v8 MP4 0.42 0.3 {x sd vdd vdd} "weak: x rises while MP8 still returns its charge to ct"
schematic::mos nfet_01v8 MN5 0.42 1 {x sd cb vss} "weak: spreads the join so that MN1 holds cb"
schematic::mos nfet_01v8 MN11 0.42 8 {x g cb vss} "weak: keeps x on cb in track, yields to MP4"

# BOOSTED GATE
schematic::mos pfet_g5v0d10v5 MP8 8 0.5 {g x ct ct} "thick, wide: the gate follows ct within 0.1 V" $thick
schematic::mos nfet_01v8 MN9 0.42 8 {in g cb vss} "long: cb rises no faster than the top plate, and little drag on in at the end of track"
schematic::mos nfet_01v8 MN10 10 0.15 {in g out vss} "sampling switch, thin oxide, near 110 ohm at ss_cold"

# GATE PULL-DOWN
schematic::mos nfet_g5v0d10v5 MN13 2 0.5 {g vdd na vss} "thick cascode, keeps the boosted gate off MN7" $thick
schematic::mos nfet_01v8 MN7 2 0.15 {na nb vss vss} "pulls the gate down last"
schematic::mos pfet_01v8 MP13 0.42 0.15 {na nb vdd vdd} "small: the gate, led up by MN13, kicks x less"

# CAPACITORS AND WIRES
schematic::mim C1 22 22 ct cb "about 1 pF, ten times the gate-side load; met3 plate on cb, driven from the pin"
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

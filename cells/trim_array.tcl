source [file join [file dirname [info script]] schematic.tcl]
source [file join [file dirname [info script]] trim_sizes.tcl]

schematic::begin cells/trim_array.tcl
schematic::pins iopin {dip din}
schematic::pins ipin {sign mag4 mag3 mag2 mag1 mag0}
schematic::pins iopin {vdd vss}

# SIGN INVERTER
schematic::mos pfet_01v8 Msign_p $sign_pfet_width 0.15 {sign_bar sign vdd vdd} "decode, static"
schematic::mos nfet_01v8 Msign_n $sign_nfet_width 0.15 {sign_bar sign vss vss} "decode, static"

# BIT DECODE
# A unit is enabled when its control node is low. The nand stack carries the channel
# charge of every unit of its bit, so the upper bits get wider nfets.
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set stack [expr {$bit >= 3 ? $stack_width_high : $stack_width_low}]
    foreach side {p n} select {sign sign_bar} {
        set control enable_${side}$bit
        schematic::mos pfet_01v8 Mpull_${side}${bit}a $pull_width 0.15 [list $control $select vdd vdd] "decode, static"
        schematic::mos pfet_01v8 Mpull_${side}${bit}b $pull_width 0.15 [list $control mag$bit vdd vdd] "decode, static"
        schematic::mos nfet_01v8 Mstack_${side}${bit}a $stack 0.15 [list $control $select stack_${side}$bit vss] "carries unit channel charge"
        schematic::mos nfet_01v8 Mstack_${side}${bit}b $stack 0.15 [list stack_${side}$bit mag$bit vss vss] "carries unit channel charge"
    }
}

# UNIT CAPACITORS
# Gate on the Di node, source and drain on the control node. A low control node inverts
# the channel (full gate capacitance), a high one leaves only overlap and depletion load.
# The unit is a native device, whose channel holds until Di is a few tenths of a volt
# above vss at every corner. A 1.8 V unit loses its channel at its own threshold, earliest
# at ss_cold, and its steps at ff_hot were twice those at ss_cold.
for {set bit 4} {$bit >= 0} {incr bit -1} {
    foreach side {p n} node {dip din} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            schematic::mos $unit_model Mcap_${side}${bit}_$unit $unit_width $unit_length \
                [list enable_${side}$bit $node enable_${side}$bit vss] "unit, sets the trim step"
        }
    }
}

schematic::write [file join [file dirname [info script]] trim_array.sch]

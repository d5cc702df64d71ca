source [file join [file dirname [info script]] .. cells trim_sizes.tcl]
source [file join [file dirname [info script]] painting.tcl]

# GRID
set track_pitch 0.6
set device_gap 0.8
set out_dir [file join [pwd] build gds]
file mkdir $out_dir

# BALANCE AND MIRRORS
# Two nets pinned to mirror spans, for equal routes on either side of the axis
proc balance {channel net mirror} {
    lassign $::extent($channel,$net) a b
    lassign $::extent($channel,$mirror) c d
    set low [expr {min($a, -$d)}]
    set high [expr {max($b, -$c)}]
    set ::extent($channel,$net) [list $low $high]
    set ::extent($channel,$mirror) [list [expr {-$high}] [expr {-$low}]]
}

# The left device at -x and its mirror image at +x, with the p and n nets exchanged
proc mirrored {left_name right_name model width length x y facing gate left right sd_channel gate_channel} {
    mos $left_name $model $width $length [expr {-$x}] $y $facing $gate $left $right $sd_channel $gate_channel
    mos $right_name $model $width $length $x $y $facing [mirror $gate] [mirror $right] [mirror $left] \
        $sd_channel $gate_channel
}

proc mirror {net} {
    return [string map $::mirror_map $net]
}

# COMPARATOR
start comparator
set mirror_map {dip_bar din_bar din_bar dip_bar dip din din dip latp latn latn latp swp swn swn swp
    bufp bufn bufn bufp outp outn outn outp}

channel bottom -1.7 -$track_pitch {tail dip {swp swn} din latp latn {dip_bar din_bar} {bufp bufn} {outp outn}}
rail bottom vss -7.1
channel middle 4.0 $track_pitch {inp inn clk {dip din} {dip_bar din_bar} latp latn {bufp bufn}}
channel top 11.5 $track_pitch {{dip din} {dip_bar din_bar} latp latn {bufp bufn} {outp outn}}
rail top vdd 15.1

# Input pair as a common-centroid row: dummy, M1, M2, tail, M2, M1, dummy
lassign [centres 0.365 {0.5 0.5 0.5}] pair_inner pair_outer dummy_x
mos M0 nfet_01v8 2 0.15 0 0 up clk tail vss bottom middle
mos M2a nfet_01v8 1.4 0.5 -$pair_inner 0 up inn din tail bottom middle
mos M2b nfet_01v8 1.4 0.5 $pair_inner 0 up inn tail din bottom middle
mos M1a nfet_01v8 1.4 0.5 -$pair_outer 0 up inp dip tail bottom middle
mos M1b nfet_01v8 1.4 0.5 $pair_outer 0 up inp tail dip bottom middle
mirrored Mdummy_l Mdummy_r nfet_01v8 1.4 0.5 $dummy_x 0 up tie vss vss bottom middle
set ring_x [expr {$dummy_x + 0.54 + 0.5}]
ring -$ring_x -0.63 $ring_x 2.95
tap_contact [expr {-$ring_x - 0.25}] -0.88
stub bottom vss [expr {-$ring_x - 0.25}] -0.88

# Inverter pair, latch pull-downs and buffer pull-downs, outward from the ring
lassign [centres [expr {$ring_x + 0.5}] {0.3 0.15 0.15 0.15 0.15}] x6 x15 x13 x18 x22
mirrored M6 M8 nfet_01v8 0.5 0.3 $x6 0 up dip vss dip_bar bottom middle
mirrored M15 M16 nfet_01v8 2 0.15 $x15 0 up dip_bar swp vss bottom middle
mirrored M13 M14 nfet_01v8 1 0.15 $x13 0 up latn latp swp bottom middle
mirrored M18 M20 nfet_01v8 0.42 0.15 $x18 0 up latp bufp vss bottom middle
mirrored M22 M24 nfet_01v8 1 0.15 $x22 0 up bufp outp vss bottom middle

# Precharge, inverter pull-ups, latch and buffer pull-ups
set p_edge 10.7
lassign [centres 0 {0.15 0.3 0.15 0.15 0.15 0.15}] x3 x5 x9 x11 x17 x21
mirrored M3 M4 pfet_01v8 1 0.15 $x3 $p_edge down clk vdd dip top middle
mirrored M5 M7 pfet_01v8 1.5 0.3 $x5 $p_edge down dip dip_bar vdd top middle
mirrored M9 M10 pfet_01v8 1 0.15 $x9 $p_edge down dip_bar vdd latp top middle
mirrored M11 M12 pfet_01v8 1 0.15 $x11 $p_edge down latn latp vdd top middle
mirrored M17 M19 pfet_01v8 1 0.15 $x17 $p_edge down latp vdd bufp top middle
mirrored M21 M23 pfet_01v8 1 0.15 $x21 $p_edge down bufp outp vdd top middle

# Trunks between the channels
foreach {net x} {dip 2.2 dip_bar 6.0 latp 9.0 bufp 12.0 outp 13.5} {
    set joined [expr {$net eq "outp" ? {bottom top} : {bottom middle top}}]
    trunk $net -$x $joined
    trunk [mirror $net] $x $joined
}
foreach {net mirror} {dip din dip_bar din_bar bufp bufn outp outn} {
    foreach channel {bottom middle top} {
        if {[info exists ::extent($channel,$net)]} {
            balance $channel $net $mirror
        }
    }
}

# Rails, well and taps
set half_width 16.0
tap p -$half_width $half_width -7.1 1
tap n -$half_width $half_width 15.1 1
rect nwell -[expr {$half_width + 0.5}] 8.6 [expr {$half_width + 0.5}] 15.8
finish

foreach {net channel} {inp middle inn middle clk middle outp top outn top dip bottom din bottom} {
    lassign $::extent($channel,$net) low high
    pin $net metal2 [expr {$low - 0.18}] $::level($channel,$net)
}
pin vdd metal1 0 15.3
pin vss metal1 0 -6.9

# TRIM ARRAY
start trim_array
set mirror_map {sign_bar sign sign sign_bar dip din din dip}
foreach bit {0 1 2 3 4} {
    lappend mirror_map enable_p$bit enable_n$bit enable_n$bit enable_p$bit stack_p$bit stack_n$bit stack_n$bit stack_p$bit
}

set enables {}
foreach bit {4 3 2 1 0} {
    lappend enables enable_p$bit enable_n$bit
}
set stacks {}
foreach bit {4 3 2 1 0} {
    lappend stacks stack_p$bit stack_n$bit
}
# The Di tracks are set well apart, since their coupling counts twice in the
# differential load.
set di_gap 1.8
set upper_edge [expr {1.3 + $di_gap + 0.88 + $unit_width}]
set above_base [expr {$upper_edge + 0.8}]
set decode_base [expr {$above_base + 10 * $track_pitch}]
set n_edge [expr {$decode_base + 8.4}]
set gates_base [expr {$n_edge + 2.1}]
set p_edge [expr {$gates_base + 5.1}]
set pulls_base [expr {$p_edge + 0.8}]
set vdd_rail [expr {$pulls_base + 6.6}]

channel below -0.8 -$track_pitch $enables
rail below vss -6.8
channel di 1.3 $di_gap {dip din}
channel above $above_base $track_pitch $enables
channel decode $decode_base $track_pitch [concat $enables [list $stacks vss sign_bar]]
channel gates $gates_base $track_pitch {sign sign_bar mag4 mag3 mag2 mag1 mag0}
channel pulls $pulls_base $track_pitch [concat $enables sign_bar]
rail pulls vdd $vdd_rail

# Unit capacitors
# dip units fill the row below the Di channel and din units the row above, so that each
# bit faces its mirror image. The bits interleave along the rows, each split evenly about
# the axis, with bit 0 on the axis. Units of the two nodes are never interleaved in one
# row, because their gate stubs would then run side by side across the channel.
set unit_pitch 1.4                 ;# thick-oxide diffusion spacing of the native unit
set bits {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set places [list 0 0]
set index 0
foreach bit $bits {
    incr index
    lappend places [expr {-$index * $unit_pitch}] $bit [expr {$index * $unit_pitch}] $bit
}
set index 0
foreach {x bit} $places {
    mos Mcap_p$index $unit_model $unit_width $unit_length $x 0 up dip enable_p$bit enable_p$bit below di
    mos Mcap_n$index $unit_model $unit_width $unit_length $x $upper_edge down din enable_n$bit enable_n$bit above di
    incr index
}

# Decode
# Each bit and side has a nand of its select and mag bit: the stack below, the pull-ups
# above, at the same places so that facing gates carry the same net.
mos Msign_n nfet_01v8 $sign_nfet_width 0.15 0 $n_edge up sign sign_bar vss decode gates
mos Msign_p pfet_01v8 $sign_pfet_width 0.15 0 $p_edge down sign sign_bar vdd pulls gates
set places [centres 0.365 [lrepeat 10 0.15]]
foreach bit {4 3 2 1 0} {
    set places [lassign $places inner outer]
    set stack_width [expr {$bit >= 3 ? $stack_width_high : $stack_width_low}]
    mirrored Mstack_p${bit}a Mstack_n${bit}a nfet_01v8 $stack_width 0.15 $inner $n_edge up \
        sign stack_p$bit enable_p$bit decode gates
    mirrored Mstack_p${bit}b Mstack_n${bit}b nfet_01v8 $stack_width 0.15 $outer $n_edge up \
        mag$bit vss stack_p$bit decode gates
    mirrored Mpull_p${bit}a Mpull_n${bit}a pfet_01v8 $pull_width 0.15 $inner $p_edge down \
        sign vdd enable_p$bit pulls gates
    mirrored Mpull_p${bit}b Mpull_n${bit}b pfet_01v8 $pull_width 0.15 $outer $p_edge down \
        mag$bit enable_p$bit vdd pulls gates
    set middle [expr {($inner + $outer) / 2.0}]
    trunk enable_p$bit -$middle {below above decode pulls}
    trunk enable_n$bit $middle {below above decode pulls}
}
set decode_end [expr {$outer + 1.0}]

# Trunks, balance, taps and well
trunk sign_bar 0.765 {decode gates pulls}
trunk vss [expr {-$decode_end - 1.5}] {below decode}
foreach bit {4 3 2 1 0} {
    foreach channel {below above} {
        balance $channel enable_p$bit enable_n$bit
    }
}
balance di dip din
set half_width 23.0
set tap_y [expr {$n_edge - 0.7}]
tap p -$half_width $half_width -6.8 1
tap n -$half_width $half_width $vdd_rail 1
tap p -$decode_end $decode_end $tap_y
tap_contact [expr {-$decode_end + 0.3}] $tap_y
stub decode vss [expr {-$decode_end + 0.3}] $tap_y
rect nwell -[expr {$half_width + 0.5}] [expr {$p_edge - 1.7}] [expr {$half_width + 0.5}] [expr {$vdd_rail + 0.7}]
finish

foreach {net channel} {dip di din di sign gates mag4 gates mag3 gates mag2 gates mag1 gates mag0 gates} {
    lassign $::extent($channel,$net) low high
    pin $net metal2 [expr {$low - 0.18}] $::level($channel,$net)
}
pin vdd metal1 0 [expr {$vdd_rail + 0.2}]
pin vss metal1 0 -6.6

# GDS AND DRC
# Written only once both cells are complete, and removed again if either has a DRC error,
# so that an error leaves no GDS at all.
set written {}
foreach name {comparator trim_array} {
    load $name
    lappend written [file join $out_dir $name.gds]
    gds write [lindex $written end]
}
foreach name {comparator trim_array} {
    drc_clean $name $written
}
quit -noprompt

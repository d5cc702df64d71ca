source [file join [file dirname [info script]] painting.tcl]
source [file join [file dirname [info script]] switch_extraction.tcl]

# SIZES
# Widths, lengths and nets as in cells/bootstrap_switch.sch
set sampling_width 2.5             ;# MN10, each of four fingers
set sampling_length 0.15

# Phase logic, a column for each gate net: {gate nfet width length drain source pfet
# width length drain source}, "-" where a column has no device of that kind
set logic {
    {sample MN21 1 0.15 kd vss MP20 4 0.15 kd vdd}
    {kd MN23 0.42 0.15 d1 vss MP22 0.42 0.15 d1 vdd}
    {d1 MN25 1 0.15 hold vss MP24 1 0.15 hold vdd}
}

# Thick pfets on the ct well, all 0.5 um long: {name width gate left right}
set thick {
    {MP3 0.5 g vdd ct}
    {MPx 3 g x ct}
    {MP8 2 x g ct}
}

# Nfets on the substrate, the thick ones nearest the ct well: {name model width length
# gate left right}
set substrate {
    {MNx nfet_g5v0d10v5 2 0.5 sample x cb}
    {MNg nfet_g5v0d10v5 0.42 1 hold g cb}
    {MN1 nfet_01v8 0.42 2 hold vss cb}
    {MNw nfet_01v8 1 0.15 hold vss well}
}

# Nfets in the isolated well, left of MN10
set isolated {
    {MN11 nfet_01v8 0.42 0.2 g cb x}
    {MNd nfet_01v8 2 0.15 x cb g}
    {MN9 nfet_01v8 1 0.15 g cb in}
    {MNws nfet_01v8 0.84 0.3 g cb well}
}

# MIMs, {name size}: a row above the core, and a column right of it from the bottom up
set mim_row {{Cd 5} {C1 22} {Ccb 22}}
set mim_column {{Cw 7} {Ck 8}}

# Channel levels from the rows outward; nets on one level must not meet. The boosted
# gate g and the kicked node x keep a quieter track between them and kd. sample runs from
# the logic to MNx across g's span, so it has the outer level to itself.
set bottom_levels {in cb {kd x} well {d1 g} hold}
set middle_levels {g hold {d1 x} kd sample}
set top_levels {{d1 g} {kd ct} {hold x}}

# GRID
set track_pitch 0.6
set device_gap 0.8
set out_dir [file join [pwd] build gds]
file mkdir $out_dir

# PAINTING
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc widest {rows index} {
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [lindex $row $index])}]
    }
    return $widest
}

# A row of nfets from their table outward from the edge at start; returns the centres
# and the row's right edge
proc nfet_row {devices start} {
    set lengths [lmap device $devices {lindex $device 3}]
    set centres [centres $start $lengths]
    foreach device $devices x $centres {
        lassign $device name model width length gate left right
        mos $name $model $width $length $x 0 up $gate $left $right bottom middle
    }
    list $centres [expr {[lindex $centres end] + [lindex $lengths end] / 2.0 + 0.29}]
}

# A kit MIM with its capm's lower left corner on x y
proc mim {name size x y} {
    load $::cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx 1 ny 1
    select clear
    lassign [placed_box $name mimcap] x0 y0
    move_instance $name [expr {[internal $x] - $x0}] [expr {[internal $y] - $y0}]
}

# The sampling device: four fingers with out on the two inner strips, so that the top
# plate sees the smaller diffusion. The generator puts the gate contacts of fingers 0 and
# 2 below the diffusion and of 1 and 3 above; both bars join on the left.
proc sampler {x width length} {
    device MN10 nfet_01v8 $width $length $x 0 up 4
    set pitch [expr {$length + 0.33}]
    set strips {}
    for {set i 0} {$i < 5} {incr i} {
        lappend strips [expr {$x + ($i - 2) * $pitch}]
    }
    set left [expr {[lindex $strips 0] - 0.55}]
    rect metal1 $left -0.39 [expr {[lindex $strips 2] + $pitch / 2 + 0.145}] -0.16
    rect metal1 $left [expr {$width + 0.16}] [expr {[lindex $strips 3] + $pitch / 2 + 0.145}] [expr {$width + 0.39}]
    rect metal1 $left -0.39 [expr {$left + 0.23}] [expr {$width + 0.39}]
    stub middle g [expr {$left + 0.115}] [expr {$width + 0.28}]

    # Straps: in low on the strips, out high, two vias a strip
    set in_y [expr {$width * 0.25}]
    set out_y [expr {$width * 0.75}]
    foreach i {0 1 2 3 4} {
        set x [lindex $strips $i]
        set y [expr {$i % 2 ? $out_y : $in_y}]
        via1 $x [expr {$y - 0.2}]
        via1 $x [expr {$y + 0.2}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.36}] [expr {$x + 0.16}] [expr {$y + 0.36}]
    }
    set right [expr {[lindex $strips 4] + 0.45}]
    rect metal2 [expr {[lindex $strips 0] - 0.2}] [expr {$in_y - 0.36}] $right [expr {$in_y + 0.36}]
    rect metal2 [expr {[lindex $strips 1] - 0.2}] [expr {$out_y - 0.36}] [expr {[lindex $strips 3] + 0.2}] \
        [expr {$out_y + 0.36}]

    # in drops to its track on met2 beside the device
    set in_track $::level(bottom,in)
    rect metal2 [expr {$right - 0.3}] [expr {$in_track - 0.16}] $right [expr {$in_y + 0.36}]
    extend bottom in [expr {$right - 0.15}]
    set ::sampler_pins [list in [lindex $strips 0] $in_y out [lindex $strips 2] $out_y]
    incr ::placed
}

# FLOORPLAN
# Left to right: the phase logic, the thick pfets on their ct well, the substrate nfets
# (thick MNx and MNg, then MN1 and MNw), and the deep n-well with the isolated nfets and
# MN10, at least the 4.5 um that nwell.7 asks from the ct well. The MIMs sit above and to
# the right.
start bootstrap_switch

set n_widest [expr {max([widest $logic 2], [widest $substrate 2], [widest $isolated 2], $sampling_width)}]
set p_widest [expr {max([widest $logic 7], [widest $thick 1])}]
set middle_base [expr {$n_widest + 1.1}]
set middle_top [expr {$middle_base + ([llength $middle_levels] - 1) * $track_pitch}]
set p_edge [expr {$middle_top + 1.2 + $p_widest}]
set top_base [expr {$p_edge + 0.8}]
set top_top [expr {$top_base + ([llength $top_levels] - 1) * $track_pitch}]
set ct_tap_y [expr {$top_top + 0.75}]
set vdd_rail [expr {$ct_tap_y + 1.0}]
set bottom_base -1.7
set vss_rail [expr {$bottom_base - [llength $bottom_levels] * $track_pitch}]

channel bottom $bottom_base -$track_pitch $bottom_levels
rail bottom vss $vss_rail
channel middle $middle_base $track_pitch $middle_levels
channel top $top_base $track_pitch $top_levels
rail top vdd $vdd_rail

# PHASE LOGIC
set lengths {}
foreach column $logic {
    lappend lengths [expr {max([lindex $column 3], [lindex $column 8])}]
}
set logic_x [centres 0 $lengths]
foreach column $logic x $logic_x {
    lassign $column gate n_name n_width n_length n_drain n_source p_name p_width p_length p_drain p_source
    if {$n_name ne "-"} {
        mos $n_name nfet_01v8 $n_width $n_length $x 0 up $gate $n_source $n_drain bottom middle
    }
    if {$p_name ne "-"} {
        mos $p_name pfet_01v8 $p_width $p_length $x $p_edge down $gate $p_source $p_drain top middle
    }
}
set logic_end [expr {[lindex $logic_x end] + [lindex $lengths end] / 2.0 + 0.29}]
set vdd_well_right [expr {$logic_end + 0.6}]

# THICK PFETS AND SUBSTRATE NFETS
# The substrate nfets start beyond the ct well, so that no gate stub of theirs meets a
# thick pfet's in the middle channel.
set ct_well_left [expr {$vdd_well_right + 2.1}]
set thick_x [centres [expr {$ct_well_left - 0.2}] [lrepeat [llength $thick] 0.5]]
foreach device $thick x $thick_x {
    lassign $device name width gate left right
    mos $name pfet_g5v0d10v5 $width 0.5 $x $p_edge down $gate $left $right top middle
    set thick_at($name) $x
}
set ct_well_right [expr {[lindex $thick_x end] + 0.25 + 0.29 + 0.6}]

lassign [nfet_row $substrate [expr {$ct_well_right - 0.5}]] substrate_x substrate_end

# DEEP N-WELL
# The p-well tap ring sits 0.5 um outside the devices and 0.3 um inside the well ring.
set deep_left [expr {max($ct_well_right + 4.6, $substrate_end + 1.2)}]
set ring_left [expr {$deep_left + 1.03 + 0.3 + 0.5}]
lassign [nfet_row $isolated [expr {$ring_left - 0.3}]] isolated_x isolated_end
set sampling_pitch [expr {$sampling_length + 0.33}]
set sampling_x [expr {$isolated_end + 1.3 + 2 * $sampling_pitch}]
sampler $sampling_x $sampling_width $sampling_length
set ring_right [expr {$sampling_x + 2 * $sampling_pitch + 0.145 + 0.5}]
set ring_bottom -0.63
set ring_top [expr {$n_widest + 0.75}]
ring $ring_left $ring_bottom $ring_right $ring_top
tap_contact [expr {$ring_left - 0.25}] [expr {$ring_bottom - 0.25}]
stub bottom well [expr {$ring_left - 0.25}] [expr {$ring_bottom - 0.25}]

set margin [expr {0.5 + 0.3 + 1.03}]
set deep_right [expr {$ring_right + $margin}]
set deep_bottom [expr {$ring_bottom - $margin}]
set deep_top [expr {$ring_top + $margin}]
box values [internal $deep_left] [internal $deep_bottom] [internal $deep_right] [internal $deep_top]
sky130::deep_nwell_draw
load $::cell

# WELLS, TAPS AND RAILS
# The n-well over the deep n-well's top side carries vdd to its ring from the rail.
set right_edge [expr {$deep_right + 0.4}]
set p_logic [widest $logic 7]
rect nwell 0 [expr {$p_edge - $p_logic - 0.6}] $vdd_well_right [expr {$vdd_rail + 0.7}]
rect nwell [expr {$deep_left - 0.4}] [expr {$deep_top - 1.03}] $right_edge [expr {$vdd_rail + 0.7}]
tap n 0.4 [expr {$vdd_well_right - 0.4}] $vdd_rail 1
tap n [expr {$deep_left - 0.1}] [expr {$right_edge - 0.4}] $vdd_rail 1
rect metal1 0 [expr {$vdd_rail - 0.25}] $right_edge [expr {$vdd_rail + 0.25}]
tap p 0 $right_edge $vss_rail 1

set p_thick [widest $thick 1]
rect nwell $ct_well_left [expr {$p_edge - $p_thick - 0.6}] $ct_well_right [expr {$ct_tap_y + 0.6}]
tap mvn [expr {$ct_well_left + 0.4}] [expr {$ct_well_right - 0.4}] $ct_tap_y
set ct_strip [expr {$thick_at(MP3) + 0.395}]
tap_contact $ct_strip $ct_tap_y
stub top ct $ct_strip $ct_tap_y

# MIMS
# A plate of another net keeps 1.34 um of metal3 from a capm (capm.11). The kit's cell
# reaches its bottom plate on metal4 too, by a strap 1.16 um beyond the capm's right edge.
# The row's plates are reached from below, a bottom plate by its trunk on metal3 and a
# top plate through a via3 pad and metal4. The column's top plates are reached from the
# left and its bottom plates from the right, through pads and metal4.
set column_x [expr {$right_edge + 3.2}]
set y [expr {$vss_rail + 0.8}]
foreach entry $mim_column {
    lassign $entry name size
    mim $name $size $column_x $y
    set mim_at($name) [list $column_x $y $size]
    set y [expr {$y + $size + 2.0}]
}
set mim_y [expr {max($vdd_rail + 2.5, $y)}]
set pad_y [expr {$mim_y - 1.6}]
set x 0.5
foreach entry $mim_row {
    lassign $entry name size
    mim $name $size $x $mim_y
    set mim_at($name) [list $x $mim_y $size]
    set x [expr {$x + $size + 3.1}]
}

# A trunk carried on to y, where it ends in a bottom plate, or in a via3 pad with metal4
# on to a point in a plate
proc link {net x channels y {target {}}} {
    trunk $net $x $channels
    lassign [lindex $::trunks end] x low high
    set low [expr {min($low, $y)}]
    set high [expr {max($high, $y)}]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {[llength $target]} {
        lassign $target to_x to_y
        via3 $x $y
        rect metal4 [expr {min($x, $to_x) - 0.2}] [expr {min($y, $to_y) - 0.2}] \
            [expr {max($x, $to_x) + 0.2}] [expr {max($y, $to_y) + 0.2}]
    }
    lset ::trunks end [list $x $low $high $net]
}

# Places under a row MIM, and beside a column MIM: left of its capm or right of its strap
proc under {name offset} {
    lassign $::mim_at($name) x y size
    return [expr {$x + $offset}]
}

proc beside {name side order} {
    lassign $::mim_at($name) x y size
    set middle [expr {$y + $size / 2.0}]
    if {$side eq "left"} {
        return [list [expr {$x - 1.6 - 0.75 * $order}] $middle [expr {$x + 1.0}]]
    }
    return [list [expr {$x + $size + 2.3 + 0.75 * $order}] $middle [expr {$x + $size + 1.4}]]
}

proc top_of {name} {
    lassign $::mim_at($name) x y size
    return [expr {$y + 1.0}]
}

# TRUNKS AND PLATES
set cd_top [lindex $logic_x 1]
trunk kd [lindex $logic_x 0] {bottom middle top}
link d1 $cd_top {bottom middle top} $pad_y [list $cd_top [top_of Cd]]
trunk hold [lindex $logic_x 2] {bottom middle top}
link vss [under Cd -0.15] {bottom} [top_of Cd]
trunk g $thick_at(MPx) {bottom middle top}
trunk x $thick_at(MP8) {bottom middle top}
link cb [expr {$deep_left - 0.6}] {bottom} [top_of C1]
set ct_pad [expr {$thick_at(MP8) + 0.8}]
link ct $ct_pad {top} $pad_y [list $ct_pad [top_of C1]]

lassign [beside Cw left 0] link_x link_y plate_x
link well $link_x {bottom} $link_y [list $plate_x $link_y]
lassign [beside Cw right 0] link_x link_y plate_x
link vss $link_x {bottom} $link_y [list $plate_x $link_y]
lassign [beside Ck left 1] link_x link_y plate_x
link x $link_x {middle} $link_y [list $plate_x $link_y]
lassign [beside Ck right 1] link_x link_y plate_x
link kd $link_x {middle} $link_y [list $plate_x $link_y]

# Ccb's links rise right of the column.
set ccb_top [expr {$column_x + [widest $mim_column 1] + 4.0}]
link cb $ccb_top {bottom} $pad_y [list $ccb_top [top_of Ccb]]
link vss [expr {$ccb_top + 0.75}] {bottom} [top_of Ccb]
lassign $mim_at(Ccb) x y size
set cell_right [expr {$x + $size + 1.66}]
rect metal1 [expr {$right_edge - 0.5}] [expr {$vss_rail - 0.25}] $cell_right [expr {$vss_rail + 0.25}]
finish

# PINS
lassign $sampler_pins in_net in_x in_y out_net out_x out_y
pin in metal2 $in_x $in_y
pin out metal2 $out_x $out_y
lassign $::extent(middle,sample) low high
pin sample metal2 [expr {$low - 0.18}] $::level(middle,sample)
pin vdd metal1 1.0 [expr {$vdd_rail + 0.2}]
pin vss metal1 1.0 [expr {$vss_rail + 0.2}]

# One label for each inner net, at the left end of its first track, so that benches can
# probe it by its schematic name. A second label of one name would join two pieces by
# name alone in the extracted netlist and hide an open.
foreach net {kd d1 hold ct cb g x well} {
    foreach channel {bottom middle top} {
        if {[info exists ::extent($channel,$net)]} {
            lassign $::extent($channel,$net) low high
            box values [internal [expr {$low - 0.18}]] [internal $::level($channel,$net)] \
                [internal [expr {$low - 0.18}]] [internal $::level($channel,$net)]
            label $net c metal2
            break
        }
    }
}

# GDS AND DRC
set gds_path [file join $out_dir bootstrap_switch.gds]
gds write $gds_path
drc_clean bootstrap_switch [list $gds_path]

# EXTRACTION
flatten bootstrap_switch_flat
load bootstrap_switch_flat
select top cell
cd $out_dir
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
set flat_path [file join $out_dir bootstrap_switch_flat.spice]
ext2spice -o $flat_path

proc stop {message} {
    puts stderr "layout of bootstrap_switch: $message"
    exit 1
}

# DEEP N-WELL
# No device touches the deep n-well, so LVS would pass it floating. Its node in the
# extraction must be vdd and hold the whole drawn well. The p-well's node is checked
# against the schematic's transistors further down.
if {[catch {
    set wells [switch_extraction::well_nodes [file join $out_dir bootstrap_switch_flat.ext] {pwell 0 dnwell 1}]
    lassign [switch_extraction::only_node $wells dnwell] deep_node deep_area deep_perimeter
    lassign [switch_extraction::only_node $wells pwell] well_node well_area well_perimeter
} message]} {
    stop $message
}
if {$deep_node ne "vdd"} {
    stop "the deep n-well is on $deep_node, not vdd"
}
set drawn_deep [expr {($deep_right - $deep_left) * ($deep_top - $deep_bottom)}]
set drawn_well [expr {($deep_right - $deep_left - 2 * 1.03) * ($deep_top - $deep_bottom - 2 * 1.03)}]
if {abs($deep_area - $drawn_deep) > 1e-3 * $drawn_deep || abs($well_area - $drawn_well) > 1e-3 * $drawn_well} {
    stop "the extraction's wells ([format %.4g $deep_area] and [format %.4g $well_area] um2) are not the drawn\
        ones ([format %.4g $drawn_deep] and [format %.4g $drawn_well] um2)"
}

# WELL JUNCTIONS
# Magic extracts the two junctions as capacitance at 120 aF/um2 of area, with no device:
# the p-well's overlap of the deep n-well as a coupling between their nodes, and the deep
# n-well's area in its node's capacitance to the substrate. The netlist that the benches
# simulate takes both off and has the kit's diodes in their place, sized and connected as
# extracted.
set junction_ff_per_um2 0.12
set substrate [dict get $wells substrate]
set diodes [list \
    [format "XDpw %s %s sky130_fd_pr__model__parasitic__diode_pw2dn area=%.4g perim=%.4g" \
        $well_node $deep_node $well_area $well_perimeter] \
    [format "XDps %s %s sky130_fd_pr__model__parasitic__diode_ps2dn area=%.4g perim=%.4g" \
        $substrate $deep_node $deep_area $deep_perimeter]]
puts "bootstrap_switch: [join $diodes {; }]"

set channel [open $flat_path]
set lines [split [read $channel] \n]
close $channel
set ends [lsearch -glob $lines .ends*]
set top [lsearch -glob $lines ".subckt bootstrap_switch_flat *"]
if {$ends < 0 || $top < 0} {
    stop "the extracted netlist has no .subckt bootstrap_switch_flat or no .ends"
}
lset lines $top [string map {bootstrap_switch_flat bootstrap_switch} [lindex $lines $top]]
set lines [linsert $lines $ends {*}$diodes]
set well_junction [expr {$junction_ff_per_um2 * $well_area}]
set deep_junction [expr {$junction_ff_per_um2 * $deep_area}]
if {[catch {
    set lines [switch_extraction::less_capacitance $lines $well_node $deep_node $well_junction]
    set lines [switch_extraction::less_capacitance $lines $deep_node $substrate $deep_junction]
} message]} {
    stop $message
}
puts [format "bootstrap_switch: junction capacitance taken off (fF): %s to %s %.2f, %s to %s %.2f" \
    $well_node $deep_node $well_junction $deep_node $substrate $deep_junction]

set extracted [file join $out_dir bootstrap_switch.spice]
set channel [open $extracted w]
puts $channel "* bootstrap_switch, Magic's extraction of layout/bootstrap_switch.tcl with its well diodes"
puts -nonewline $channel [join $lines \n]
close $channel

# WELL
# The transistors on the isolated well must be the schematic's, and the well must be a
# node of its own.
set schematic [file join [file dirname $out_dir] bootstrap_switch.spice]
if {[catch {switch_extraction::net_differences $schematic $extracted bootstrap_switch well} differences]} {
    stop $differences
}
if {[llength $differences]} {
    stop "the well differs from the schematic: [join $differences {; }]"
}
set wiring [switch_extraction::wiring_ff $extracted bootstrap_switch {out g ct cb x in well}]
puts "bootstrap_switch wiring (fF): [dict map {net value} $wiring {format %.2f $value}]"
quit -noprompt

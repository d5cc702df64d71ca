# FLOORPLAN
# One side's array in rows of 16 units, each half-group on rows of its own. Units of one
# bottom-plate node share one metal3 plate at the least capm spacing. Capm must keep
# 1.34 um from another node's metal3 (capm.11), so rows and runs of different nodes sit
# at a wider pitch, and their plates reach into the gap as far as that rule lets them.
set unit 3.0
set pitch 3.84                 ;# capm 0.84 um apart on a shared plate
set clearance 1.34             ;# capm to another node's metal3
set plate_gap 0.4              ;# metal3 beside a wide plate
set group_pitch [expr {$unit + 2 * $clearance - $plate_gap}]
set reach [expr {$group_pitch - $unit - $clearance}]
set outer_reach 2.0            ;# plate beyond capm at the array's edge
set contact_width 0.5          ;# capm contact, one strip along the row
set strap_width 0.6
set spine_width 0.8

# Rows from the bottom, each a list of node and unit count
set rows {}
foreach {node count} {0 8 1 8 2 4 3 4 4 2 5 2 6 1 7 1} {
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list b$node 16]
    }
}
lappend rows {b8 8 b9 8} {b10 4 b11 4 b12 2 b13 2 b14 1 b15 1 b16 1}

source [file join [file dirname [info script]] cdac_extraction.tcl]
source [file join [file dirname [info script]] painting.tcl]
set out_dir [file join [pwd] build cdac_array]
file mkdir $out_dir

# Magic crashed in about one run in three when drc_clean changed the style after the
# array was painted, so the array takes its style before the first unit.
drc style drc(full)
snap internal

# PAINTING
# The kit's generator puts a metal4 contact to the bottom plate beside every unit, which
# leaves no room at the shared-plate pitch, so the units are painted here. The capm contact
# is a strip under the row's strap, so that the top plate's metal4 stays well inside the
# plate, where metal3 shields it from the substrate.
proc unit {x y} {
    global unit contact_width
    set half [expr {$unit / 2.0}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcc [expr {$x - $half + 0.2}] [expr {$y - $contact_width / 2}] \
        [expr {$x + $half - 0.2}] [expr {$y + $contact_width / 2}]
}

# A row of one node next to a row of the same node shares its plate.
proc shared {row other} {
    expr {$row eq $other && [llength $row] == 2}
}

# UNITS AND PLATES
load cdac_array
set count [llength $rows]
set ys {}
set y 0.0
for {set index 0} {$index < $count} {incr index} {
    if {$index > 0} {
        set below [lindex $rows [expr {$index - 1}]]
        set y [expr {$y + ([shared [lindex $rows $index] $below] ? $pitch : $group_pitch)}]
    }
    lappend ys $y
}

set placed 0
set plates 0
set right_edge 0.0
set half [expr {$unit / 2.0}]
for {set index 0} {$index < $count} {incr index} {
    set row [lindex $rows $index]
    set y [lindex $ys $index]
    if {$index == 0} {
        set bottom [expr {$y - $half - $outer_reach}]
    } elseif {[shared $row [lindex $rows [expr {$index - 1}]]]} {
        set bottom [expr {[lindex $ys [expr {$index - 1}]] + $half}]
    } else {
        set bottom [expr {$y - $half - $reach}]
    }
    if {$index == $count - 1} {
        set top [expr {$y + $half + $outer_reach}]
    } elseif {[shared $row [lindex $rows [expr {$index + 1}]]]} {
        set top [expr {$y + $half}]
    } else {
        set top [expr {$y + $half + $reach}]
    }

    set x 0.0
    set segments [expr {[llength $row] / 2}]
    set segment 0
    foreach {node units} $row {
        if {$segment > 0} {
            set x [expr {$x + $group_pitch - $pitch}]
        }
        set start $x
        for {set i 0} {$i < $units} {incr i} {
            unit $x $y
            incr placed
            set x [expr {$x + $pitch}]
        }
        set end [expr {$x - $pitch}]
        set left [expr {$segment == 0 ? $outer_reach : $reach}]
        set right [expr {$segment == $segments - 1 ? $outer_reach : $reach}]
        rect metal3 [expr {$start - $half - $left}] $bottom [expr {$end + $half + $right}] $top
        set right_edge [expr {max($right_edge, $end + $half + $right)}]
        box values [internal $start] [internal $y] [internal $start] [internal $y]
        label $node c metal3
        incr plates
        incr segment
    }

    # Strap along the row
    rect metal4 [expr {0.2 - $half}] [expr {$y - $strap_width / 2}] [expr {$end + $half - 0.2}] \
        [expr {$y + $strap_width / 2}]
}
set width [expr {$right_edge + $half + $outer_reach}]
set height [expr {[lindex $ys end] - [lindex $ys 0] + $unit + 2 * $outer_reach}]

# SPINE
# Over the first column, where only the gaps between groups leave it above the substrate.
# The route on to the switch and the comparator leaves from its lower end and is not drawn.
rect metal4 [expr {-$spine_width / 2}] [lindex $ys 0] [expr {$spine_width / 2}] [lindex $ys end]
set label_y [expr {[lindex $ys 0] + $pitch / 2}]
box values 0 [internal $label_y] 0 [internal $label_y]
label top c metal4

if {$placed != 511} {
    puts stderr "cdac_array: $placed units drawn, expected 511"
    exit 1
}

# GDS AND DRC
set gds_path [file join $out_dir cdac_array.gds]
gds write $gds_path
drc_clean cdac_array [list $gds_path]

# EXTRACTION
extract path $out_dir
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $out_dir -o [file join $out_dir cdac_array.spice]

if {[catch {cdac_extraction::figures [file join $out_dir cdac_array.spice] $placed 17} figures]} {
    puts stderr "cdac_array: $figures"
    exit 1
}

puts [format "cdac_array: %d units on %d plates, %.1f um by %.1f um" $placed $plates $width $height]
set top_ground [dict get $figures top_to_ground_ff]
puts [format "top_to_ground_ff = %.3f" $top_ground]
puts [format "top_to_ground_unit_af = %.2f" [expr {$top_ground / $placed * 1000}]]
puts [format "top_to_bottom_ff = %.3f" [dict get $figures top_to_bottom_ff]]
puts [format "bottom_to_ground_unit_ff = %.3f" [expr {[dict get $figures bottom_to_ground_ff] / $placed}]]
quit -noprompt

drc off
units internal

# Magic keeps 200 internal units to the micron in this kit.
proc internal {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}

# Magic's gate layer of each kit device
set gate_layers {nfet_01v8 nfet pfet_01v8 pfet nfet_03v3_nvt nnfet nfet_g5v0d10v5 mvnfet
    pfet_g5v0d10v5 mvpfet}

# PAINTING
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    square metal3 $x $y 0.2
    square via2 $x $y 0.15
}

# Substrate or well tap strip (p, n, or mvn in a thick-oxide well) with its contacts on
# li; a rail adds met1 over it.
proc tap {kind x0 x1 y {rail 0}} {
    set diffusion [dict get {p psubdiff n nsubdiff mvn mvnsubdiff} $kind]
    set contact [dict get {p psubdiffcont n nsubdiffcont mvn mvnsubdiffcont} $kind]
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.165}] [expr {$x1 - 0.1}] [expr {$y + 0.165}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    if {$rail} {
        rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.25}]
        rect viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    }
}

# P-tap ring on li only, so that met1 stubs cross it freely
proc ring {x0 y0 x1 y1} {
    tap p [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y0 - 0.25}]
    tap p [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.25}]
    foreach x [list [expr {$x0 - 0.25}] [expr {$x1 + 0.25}]] {
        rect psubdiff [expr {$x - 0.25}] [expr {$y0 - 0.5}] [expr {$x + 0.25}] [expr {$y1 + 0.5}]
        rect locali [expr {$x - 0.165}] [expr {$y0 - 0.4}] [expr {$x + 0.165}] [expr {$y1 + 0.4}]
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y0 - 0.3}] [expr {$x + 0.085}] [expr {$y1 + 0.3}]
    }
}

# li to met1 at one point of a tap, for a stub to start from
proc tap_contact {x y} {
    square metal1 $x $y 0.145
    square viali $x $y 0.085
}

# CHANNELS
# A channel is a stack of met2 tracks, one level per entry, and entries may hold
# several nets whose spans never meet. A rail is a met1 strip that stubs reach directly.
proc channel {name base step levels} {
    set y $base
    foreach nets $levels {
        foreach net $nets {
            set ::level($name,$net) $y
            lappend ::sharing($name,$y) $net
        }
        set y [expr {$y + $step}]
    }
    lappend ::channels $name
}

proc rail {name net y} {
    set ::level($name,$net) $y
    set ::is_rail($name,$net) 1
}

proc extend {channel net x} {
    set key $channel,$net
    if {![info exists ::extent($key)]} {
        set ::extent($key) [list $x $x]
        return
    }
    lassign $::extent($key) low high
    set ::extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Vertical met1 from a device terminal to its net's track, with the via on the track
proc stub {channel net x y} {
    if {![info exists ::level($channel,$net)]} {
        error "net $net has no track in channel $channel"
    }
    set target $::level($channel,$net)

    # A short stub is as wide as its via pad, to leave no notch beside a gate contact.
    set half [expr {abs($y - $target) < 0.5 ? 0.16 : 0.115}]
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $target
    lappend ::stubs($channel) [list $x [expr {min($y, $target)}] [expr {max($y, $target)}] $net]
    if {[info exists ::is_rail($channel,$net)]} {
        return
    }
    via1 $x $target
    extend $channel $net $x
}

# Vertical met3 joining a net's tracks in several channels
proc trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set y $::level($channel,$net)
        lappend ys $y
        if {[info exists ::is_rail($channel,$net)]} {
            via1 $x $y
        } else {
            extend $channel $net $x
        }
        via2 $x $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
    lappend ::trunks [list $x [lindex $ys 0] [lindex $ys end] $net]
}


proc tracks {} {
    foreach channel $::channels {
        foreach key [array names ::extent $channel,*] {
            lassign $::extent($key) low high
            set y $::level($key)
            rect metal2 [expr {$low - 0.2}] [expr {$y - 0.16}] [expr {$high + 0.2}] [expr {$y + 0.16}]
        }
    }
}

# DEVICES
# A kit device with its channel centred on x and its diffusion edge on y: the bottom
# edge when the gate contact is on top (up), the top edge when it is below (down).
proc device {name model width length x y facing {fingers 1}} {
    load $::cell
    box values 0 0 0 0
    set top [expr {$facing eq "up"}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf $fingers guard 0 \
        topc $top botc [expr {!$top}]
    select clear

    # The generator puts the device's corner on the box. The new device is then moved by
    # its channel onto x and y.
    lassign [placed_box $name [dict get $::gate_layers $model]] x0 y0 x1 y1
    set edge [expr {$facing eq "up" ? $y0 : $y1}]
    move_instance $name [expr {[internal $x] - ($x0 + $x1) / 2}] [expr {[internal $y] - $edge}]
}

# Bounding box of one layer of a cell that gencell just placed, in the edit cell's internal
# units less the instance's offset. The edit cell is loaded again before anything else, or
# the next device can land outside it.
proc placed_box {name layer} {
    load $::cell
    set child [instance list celldef $name]
    load $child
    select top cell
    lassign [box values] left bottom
    select clear
    select area $layer
    lassign [select bbox] x0 y0 x1 y1
    select clear
    load $::cell
    list [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x1 - $left}] [expr {$y1 - $bottom}]
}

# Moves an instance of the edit cell by dx and dy internal units
proc move_instance {name dx dy} {
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]
    select clear
}

# A device with its gate and both diffusion strips stubbed to their channels. The gate
# net "tie" joins the gate to the left strip instead, for a dummy.
proc mos {name model width length x y facing gate left right sd_channel gate_channel} {
    device $name $model $width $length $x $y $facing
    set offset [expr {$length / 2.0 + 0.145}]
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set strip_start [expr {$y + 0.1 * $sign}]
    set left_x [expr {$x - $offset}]
    set right_x [expr {$x + $offset}]
    stub $sd_channel $left $left_x $strip_start
    stub $sd_channel $right $right_x $strip_start
    if {$left eq $right && ![info exists ::is_rail($sd_channel,$left)]} {
        set level $::level($sd_channel,$left)
        rect metal1 [expr {$left_x - 0.16}] [expr {$level - 0.16}] [expr {$right_x + 0.16}] [expr {$level + 0.16}]
    }
    set far_edge [expr {$y + $width * $sign}]
    if {$gate eq "tie"} {
        rect metal1 [expr {$left_x - 0.115}] [expr {$far_edge - 0.2 * $sign}] $x [expr {$far_edge + 0.39 * $sign}]
    } else {
        stub $gate_channel $gate $x [expr {$far_edge + 0.28 * $sign}]
    }
    incr ::placed
}



# Centres for a row of devices outward from an edge, given their lengths
proc centres {start lengths} {
    set result {}
    set edge $start
    foreach length $lengths {
        set half [expr {$length / 2.0 + 0.29}]
        lappend result [expr {$edge + $::device_gap + $half}]
        set edge [expr {$edge + $::device_gap + 2 * $half}]
    }
    return $result
}

# CHECKS
# Stubs of different nets in one channel must stay apart where their spans overlap,
# nets sharing a level must not meet, and trunks must clear each other.
proc check {} {
    set faults {}
    foreach channel $::channels {
        if {![info exists ::stubs($channel)]} continue
        set list $::stubs($channel)
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] x ya yb net
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] u va vb other
                if {$net eq $other} continue
                if {abs($x - $u) < 0.43 && $ya < $vb + 0.35 && $va < $yb + 0.35} {
                    lappend faults "$channel: stubs of $net and $other at x $x and $u"
                }
            }
        }
    }
    foreach key [array names ::sharing] {
        set spans {}
        foreach net $::sharing($key) {
            set channel [lindex [split $key ,] 0]
            if {[info exists ::extent($channel,$net)]} {
                lappend spans [concat $::extent($channel,$net) $net]
            }
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.6} {
                lappend faults "$key: tracks [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] meet"
            }
        }
    }
    set count [llength $::trunks]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::trunks $i] x ya yb net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::trunks $j] u va vb other
            if {abs($x - $u) < 0.75 && $ya <= $vb && $va <= $yb} {
                lappend faults "trunks of $net and $other at x $x and $u"
            }
        }
    }
    if {[llength $faults]} {
        puts stderr "layout of $::cell: [join $faults "\n  "]"
        exit 1
    }
}

proc pin {net layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    port make
}

proc start {name} {
    set ::cell $name
    foreach variable {level is_rail extent stubs sharing} {
        array unset ::$variable
    }
    set ::channels {}
    set ::trunks {}
    set ::placed 0
    load $name
}

# Magic's full rules on a cell, so that a failure names its rule and first place in the
# log. A count that is not a number fails too. The sign-off runs the rules again with the
# kit's KLayout deck. Call it after gds write, which then loses the files listed in
# written on a failure: a GDS written after a DRC check of the trim array lacked the
# hvntm layer of its nfet_03v3_nvt cells.
proc drc_clean {name {written {}}} {
    load $name
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {[string is integer -strict $count] && $count == 0} {
        return
    }
    file delete {*}$written
    puts stderr "layout of $name: $count DRC errors"
    foreach {reason boxes} [drc listall why] {
        set first [lmap value [lindex $boxes 0] {expr {$value / 200.0}}]
        puts stderr "  $reason: [llength $boxes], first at $first"
    }
    exit 1
}

proc finish {} {
    check
    tracks
    puts "$::cell: $::placed devices, [llength $::trunks] trunks"
}

namespace eval stress {}

# Devices of a netlist: name model drain gate source bulk, with the .subckt ports.
proc stress::read_netlist {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            break
        } elseif {$inside && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lappend devices [list [lindex $words 0] [lindex $words 5] {*}[lrange $words 1 4]]
        } elseif {$inside && ![string match {[*]*} $line] && [regexp -nocase {fet} $line]} {
            error "cannot read the MOS device in: $line"
        }
    }
    if {!$inside} {
        error "no .subckt $cell in $path"
    }
    if {![llength $devices]} {
        error "no MOS devices in $cell"
    }
    return [list $ports $devices]
}

# RATINGS
# The thin devices are held to the corner's vdd on every pair of terminals. A g5v0d10v5
# device is held to the rating in its name, 5.0 V across the gate oxide and 10.5 V from
# drain to source. A kind without a rating here stops the judge.
proc stress::rating {model vdd} {
    if {![regexp {^sky130_fd_pr__([np])fet_(\w+)$} $model -> polarity kind]} {
        error "no MOS kind in $model"
    }
    if {[regexp {^01v8(_lvt|_hvt|_mvt)?$} $kind]} {
        return [dict create polarity $polarity kind thin oxide $vdd drain $vdd]
    }
    if {$kind eq "g5v0d10v5"} {
        return [dict create polarity $polarity kind thick oxide 5.0 drain 10.5]
    }
    error "no voltage rating for $model"
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc stress::read_waves {path} {
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $handle
        error "$path has no wrdata header"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $handle
            error "$path: row [expr {$rows + 1}] has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e6}} finite]
                    || !$finite} {
                close $handle
                error "$path: $value in column $name is not a finite number"
            }
            dict lappend columns $name $value
        }
        incr rows
    }
    close $handle
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    set last -1e99
    foreach time [dict get $columns time] {
        if {$time <= $last} {
            error "$path: the time $time does not rise"
        }
        set last $time
    }
    return $columns
}

# Maps a node of the subcircuit to its wave: ports through the bench nets, others
# as v(INSTANCE.node).
proc stress::wave {columns ports nets instance node} {
    set index [lsearch -exact $ports $node]
    set name [expr {$index >= 0 ? "v([lindex $nets $index])" : "v($instance.$node)"}]
    if {![dict exists $columns $name]} {
        error "no wave $name for node $node"
    }
    return [dict get $columns $name]
}

# Longest stretch (s) over which a wave stays above a level, its crossings placed by
# straight lines between the points.
proc stress::longest {times values level} {
    set longest 0.0
    set start {}
    set last_time {}
    foreach time $times value $values {
        if {$last_time eq {}} {
            if {$value > $level} {
                set start $time
            }
        } elseif {$value > $level && $last_value <= $level} {
            set start [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
        } elseif {$value <= $level && $last_value > $level} {
            set end [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
            set longest [expr {max($longest, $end - $start)}]
            set start {}
        }
        set last_time $time
        set last_value $value
    }
    if {$start ne {}} {
        set longest [expr {max($longest, $last_time - $start)}]
    }
    return $longest
}

# A forward-biased junction's duration is counted above this level.
set stress::forward_level 0.05

# Per device: worst |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vgb| with no channel and junction
# forward bias, in volts, each with its limit, the level that its duration is counted
# above and that duration. For a p-device the well-to-substrate junction counts as well.
# The channel is taken as formed only while the gate is beyond the nearer of drain and
# source by more than threshold, so a high threshold judges more points as channel-free.
proc stress::worst {columns ports nets instance devices threshold vdd {substrate vss}} {
    variable forward_level
    set times [dict get $columns time]
    set ground [stress::wave $columns $ports $nets $instance $substrate]
    set result [dict create]
    foreach device $devices {
        lassign $device name model drain gate source bulk
        set rating [stress::rating $model $vdd]
        foreach terminal {drain gate source bulk} {
            set $terminal [stress::wave $columns $ports $nets $instance [set $terminal]]
        }
        foreach quantity {vgs vgd vds vgb vgb_off forward} {
            set series($quantity) {}
        }
        foreach d $drain g $gate s $source b $bulk v0 $ground {
            lappend series(vgs) [expr {abs($g - $s)}]
            lappend series(vgd) [expr {abs($g - $d)}]
            lappend series(vds) [expr {abs($d - $s)}]
            lappend series(vgb) [expr {abs($g - $b)}]
            if {[dict get $rating polarity] eq "n"} {
                set channel [expr {$g - min($d, $s) > $threshold}]
                lappend series(forward) [expr {max($b - $d, $b - $s)}]
            } else {
                set channel [expr {max($d, $s) - $g > $threshold}]
                lappend series(forward) [expr {max($d - $b, $s - $b, $v0 - $b)}]
            }
            lappend series(vgb_off) [expr {$channel ? 0.0 : abs($g - $b)}]
        }
        set figures [dict create model $model kind [dict get $rating kind]]
        foreach quantity {vgs vgd vds vgb vgb_off forward} {
            set limit [dict get $rating [expr {$quantity eq "vds" ? "drain" : "oxide"}]]
            set level $limit
            if {$quantity eq "forward"} {
                set limit 0.0
                set level $forward_level
            }
            dict set figures $quantity [tcl::mathfunc::max {*}$series($quantity)]
            dict set figures ${quantity}_limit $limit
            dict set figures ${quantity}_level $level
            dict set figures ${quantity}_over [stress::longest $times $series($quantity) $level]
        }
        dict set result $name $figures
    }
    return $result
}

# Largest value of one quantity over all devices, and the device that has it.
proc stress::worst_of {result quantity} {
    set best {}
    set value -1e9
    dict for {name figures} $result {
        if {[dict get $figures $quantity] > $value} {
            set value [dict get $figures $quantity]
            set best $name
        }
    }
    return [list $best $value]
}

# Misses of the rule, one {device quantity value limit seconds level} each: |Vgs|, |Vgd|,
# |Vds| and |Vgb| with no channel within the device's rating, and no junction
# forward-biased at all. Seconds is the longest stretch above level.
proc stress::misses {result} {
    set misses {}
    dict for {name figures} $result {
        foreach quantity {vgs vgd vds vgb_off forward} {
            set value [dict get $figures $quantity]
            set limit [dict get $figures ${quantity}_limit]
            if {$value > $limit} {
                lappend misses [list $name $quantity $value $limit \
                    [dict get $figures ${quantity}_over] [dict get $figures ${quantity}_level]]
            }
        }
    }
    return $misses
}

# Exits 0 when the rule holds, 1 on a miss of the rule, and 2 when the waves or the
# netlist cannot be read, so that a run that could not be judged is never taken for a miss.
if {[info script] eq $argv0} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh benches/blocks/stress_worst.tcl WAVES NETLIST CELL INSTANCE {bench nets of the ports} THRESHOLD"
        exit 2
    }
    lassign $argv waves netlist cell instance nets threshold
    if {[catch {
        if {![string is double -strict $threshold] || $threshold <= 0} {
            error "threshold $threshold is not a positive voltage"
        }
        lassign [stress::read_netlist $netlist $cell] ports devices
        if {[llength $nets] != [llength $ports]} {
            error "[llength $nets] bench nets for the [llength $ports] ports $ports"
        }
        set columns [stress::read_waves $waves]
        set vdd [lindex [lsort -real [stress::wave $columns $ports $nets $instance vdd]] end]
        set result [stress::worst $columns $ports $nets $instance $devices $threshold $vdd]
        set misses [stress::misses $result]

        # EVERY DEVICE
        puts [format "vdd_mv = %.1f" [expr {1000*$vdd}]]
        dict for {name figures} $result {
            set device [string tolower $name]
            puts "${device}_kind = [dict get $figures kind]"
            foreach quantity {vgs vgd vds vgb vgb_off forward} {
                puts [format "%s_%s_mv = %.1f" $device $quantity [expr {1000*[dict get $figures $quantity]}]]
            }
            puts [format "%s_forward_over_%.0f_mv_ns = %.3f" $device [expr {1000*$stress::forward_level}] \
                [expr {1e9*[dict get $figures forward_over]}]]
        }

        # WORST OF EACH KIND AND MISSES
        foreach kind {thin thick} {
            set own [dict filter $result script {name figures} {expr {[dict get $figures kind] eq $kind}}]
            if {![dict size $own]} continue
            foreach quantity {vgs vgd vds vgb vgb_off forward} {
                lassign [stress::worst_of $own $quantity] name value
                puts [format "worst_%s_%s_mv = %.1f" $kind $quantity [expr {1000*$value}]]
                puts "worst_${kind}_${quantity}_device = [string tolower $name]"
            }
        }
        foreach miss $misses {
            lassign $miss name quantity value limit seconds level
            puts [format "broken = %s %s %.1f mV over %.1f mV, %.3f ns above %.1f mV" [string tolower $name] \
                $quantity [expr {1000*$value}] [expr {1000*$limit}] [expr {1e9*$seconds}] [expr {1000*$level}]]
        }
    } message]} {
        puts stderr "stress_worst: could not judge: $message"
        exit 2
    }
    exit [expr {[llength $misses] > 0}]
}

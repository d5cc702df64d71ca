namespace eval stress {}

# Devices of a netlist: name kind drain gate source bulk, with the .subckt ports.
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
        } elseif {$inside && [regexp {sky130_fd_pr__([np])fet_} [lindex $words 5] -> kind]} {
            lappend devices [list [lindex $words 0] $kind {*}[lrange $words 1 4]]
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

# Per device: worst |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vgb| with no channel and junction
# forward bias, in volts. For a p-device the well-to-substrate junction counts as well.
# The channel is taken as formed only while the gate is beyond the nearer of drain and
# source by more than threshold, so a high threshold judges more points as channel-free.
proc stress::worst {columns ports nets instance devices threshold {substrate vss}} {
    set ground [stress::wave $columns $ports $nets $instance $substrate]
    set result [dict create]
    foreach device $devices {
        lassign $device name kind drain gate source bulk
        foreach terminal {drain gate source bulk} {
            set $terminal [stress::wave $columns $ports $nets $instance [set $terminal]]
        }
        set vgs 0.0; set vgd 0.0; set vds 0.0; set vgb 0.0; set vgb_off 0.0; set forward -1e9
        foreach d $drain g $gate s $source b $bulk v0 $ground {
            set vgs [expr {max($vgs, abs($g - $s))}]
            set vgd [expr {max($vgd, abs($g - $d))}]
            set vds [expr {max($vds, abs($d - $s))}]
            set vgb [expr {max($vgb, abs($g - $b))}]
            if {$kind eq "n"} {
                set channel [expr {$g - min($d, $s) > $threshold}]
                set forward [expr {max($forward, $b - $d, $b - $s)}]
            } else {
                set channel [expr {max($d, $s) - $g > $threshold}]
                set forward [expr {max($forward, $d - $b, $s - $b, $v0 - $b)}]
            }
            if {!$channel} {
                set vgb_off [expr {max($vgb_off, abs($g - $b))}]
            }
        }
        dict set result $name [dict create vgs $vgs vgd $vgd vds $vds vgb $vgb vgb_off $vgb_off \
            forward $forward]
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

# Misses of the rule, one {device quantity value limit} each: |Vgs|, |Vgd|, |Vds| and
# |Vgb| with no channel within vdd, and no junction forward-biased at all.
proc stress::misses {result vdd} {
    set misses {}
    dict for {name figures} $result {
        foreach quantity {vgs vgd vds vgb_off forward} {
            set limit [expr {$quantity eq "forward" ? 0.0 : $vdd}]
            set value [dict get $figures $quantity]
            if {$value > $limit} {
                lappend misses [list $name $quantity $value $limit]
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
        set result [stress::worst $columns $ports $nets $instance $devices $threshold]
        set vdd [lindex [lsort -real [stress::wave $columns $ports $nets $instance vdd]] end]
        set misses [stress::misses $result $vdd]

        # EVERY DEVICE
        puts [format "vdd_mv = %.1f" [expr {1000*$vdd}]]
        dict for {name figures} $result {
            set device [string tolower $name]
            foreach quantity {vgs vgd vds vgb vgb_off forward} {
                puts [format "%s_%s_mv = %.1f" $device $quantity [expr {1000*[dict get $figures $quantity]}]]
            }
        }

        # WORST AND MISSES
        foreach quantity {vgs vgd vds vgb vgb_off forward} {
            lassign [stress::worst_of $result $quantity] name value
            puts [format "worst_%s_mv = %.1f" $quantity [expr {1000*$value}]]
            puts "worst_${quantity}_device = [string tolower $name]"
        }
        foreach miss $misses {
            lassign $miss name quantity value limit
            puts [format "broken = %s %s %.1f mV over %.1f mV" [string tolower $name] $quantity \
                [expr {1000*$value}] [expr {1000*$limit}]]
        }
    } message]} {
        puts stderr "stress_worst: could not judge: $message"
        exit 2
    }
    exit [expr {[llength $misses] > 0}]
}

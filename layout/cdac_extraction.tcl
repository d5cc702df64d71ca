namespace eval cdac_extraction {}

# Capacitances of the top plate and the bottom plates b0, b1, ... in fF, from Magic's
# extracted netlist of the array. Every other node counts as the substrate. The units
# must each join the top plate to one bottom plate, so a broken spine or plate fails.
proc cdac_extraction::figures {path units nodes} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set top_ground 0.0
    set top_bottom 0.0
    set bottom_ground 0.0
    set caps 0
    set found 0
    set plates [dict create]
    foreach line $lines {
        if {[regexp {^X\S*\s+top\s+(b[0-9]+)\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> node]} {
            incr found
            dict set plates $node 1
            continue
        }
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-z]*)(\s|$)} $line \
                -> one two value suffix]} {
            error "cdac_extraction: garbled capacitor '$line'"
        }
        set scales {f 1.0 a 1e-3 p 1e3 n 1e6 "" 1e15}
        set suffix [string tolower $suffix]
        if {![dict exists $scales $suffix] || ![string is double -strict $value]} {
            error "cdac_extraction: garbled capacitor '$line'"
        }
        set femto [expr {$value * [dict get $scales $suffix]}]
        set on_top [expr {($one eq "top") + ($two eq "top")}]
        set on_plate [expr {[regexp {^b[0-9]+$} $one] + [regexp {^b[0-9]+$} $two]}]
        if {$on_top && $on_plate} {
            set top_bottom [expr {$top_bottom + $femto}]
        } elseif {$on_top} {
            set top_ground [expr {$top_ground + $femto}]
        } elseif {$on_plate == 1} {
            set bottom_ground [expr {$bottom_ground + $femto}]
        }
        incr caps
    }

    if {$caps == 0} {
        error "cdac_extraction: no parasitic capacitors in $path"
    }
    if {$found != $units || [dict size $plates] != $nodes} {
        error "cdac_extraction: $found units between top and [dict size $plates] bottom plates,\
            expected $units and $nodes"
    }
    dict create top_to_ground_ff $top_ground top_to_bottom_ff $top_bottom bottom_to_ground_ff $bottom_ground
}

namespace eval switch_extraction {}

# Elements of one .subckt as {name nets model values}, with continuation lines joined
proc switch_extraction::elements {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            return [list $ports $result]
        }
        if {![string match x* $first]} continue
        set model [lsearch -inline -regexp $words {^sky130_}]
        if {$model eq ""} {
            error "switch_extraction: garbled element '$line' in $path"
        }
        set at [lsearch -exact $words $model]
        lappend result [list [lindex $words 0] [lrange $words 1 [expr {$at - 1}]] $model]
    }
    error "switch_extraction: no complete .subckt $cell in $path"
}

# Every transistor that touches the net, as {model gate {drain source} body} with the
# diffusions sorted, so that fingers and swapped strips compare equal
proc switch_extraction::touching {elements net} {
    set found {}
    foreach element $elements {
        lassign $element name nets model
        if {![string match *fet* $model]} continue
        if {[llength $nets] != 4} {
            error "switch_extraction: garbled transistor $name ([llength $nets] nets)"
        }
        lassign $nets drain gate source body
        if {$net in $nets} {
            lappend found [list $model $gate [lsort [list $drain $source]] $body]
        }
    }
    return [lsort -unique $found]
}

# What differs between the schematic and the extracted layout at one net: the transistors
# on it, and whether it stands apart from the ports. An empty list is a match.
proc switch_extraction::net_differences {schematic extracted cell net} {
    lassign [elements $schematic $cell] wanted_ports wanted
    lassign [elements $extracted $cell] drawn_ports drawn
    set want [touching $wanted $net]
    if {![llength $want]} {
        error "switch_extraction: no transistor of the schematic touches $net"
    }
    set have [touching $drawn $net]
    set result {}
    if {$net in $drawn_ports && $net ni $wanted_ports} {
        lappend result "$net is a port of the layout"
    }
    foreach device $want {
        if {$device ni $have} {
            lappend result "the layout lacks {$device} on $net"
        }
    }
    foreach device $have {
        if {$device ni $want} {
            lappend result "the layout has {$device} on $net, which the schematic lacks"
        }
    }
    return $result
}

# Extracted wiring capacitance on each of the nets, in fF
proc switch_extraction::wiring_ff {extracted cell nets} {
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set scales {f 1.0 a 1e-3 p 1e3 n 1e6 "" 1e15}
    set inside 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside || ![regexp -nocase {^C} $line]} continue
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-z]*)\s*(\$.*)?$} $line \
                -> one two value suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
            error "switch_extraction: garbled capacitor '$line'"
        }
        set femto [expr {$value * [dict get $scales [string tolower $suffix]]}]
        foreach net $nets {
            if {$one eq $net || $two eq $net} {
                dict set totals $net [expr {[dict get $totals $net] + $femto}]
            }
        }
        incr count
    }
    if {!$count} {
        error "switch_extraction: no wiring capacitance in $extracted"
    }
    return $totals
}

# Well areas of every node in Magic's .ext file, in um2 and um: a dict with the substrate's
# name, and under pwell and dnwell a list of {node area perimeter} for each node that holds
# that layer. classes gives each layer's index among the file's resistance classes. Magic
# writes lengths in units of lscale (the scale line's third figure) times 1e-8 um.
proc switch_extraction::well_nodes {path classes} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set unit ""
    set count ""
    set result [dict create substrate "" pwell {} dnwell {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            scale {
                set lscale [lindex $words 3]
                if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                    error "switch_extraction: garbled scale line '$line' in $path"
                }
                set unit [expr {$lscale * 1e-8}]
            }
            resistclasses {
                set count [expr {[llength $words] - 1}]
            }
            node - substrate {
                if {$unit eq "" || $count eq ""} {
                    error "switch_extraction: $path has a node before its scale and resistance classes"
                }
                if {[llength $words] != 7 + 2 * $count} {
                    error "switch_extraction: garbled node line '$line' in $path"
                }
                set name [string trim [lindex $words 1] \"]
                if {[lindex $words 0] eq "substrate"} {
                    dict set result substrate $name
                }
                dict for {layer index} $classes {
                    if {$index >= $count} {
                        error "switch_extraction: $path has no resistance class $index for $layer"
                    }
                    lassign [lrange $words [expr {7 + 2 * $index}] [expr {8 + 2 * $index}]] area perimeter
                    if {![string is integer -strict $area] || ![string is integer -strict $perimeter]} {
                        error "switch_extraction: garbled node line '$line' in $path"
                    }
                    if {$area > 0} {
                        dict lappend result $layer [list $name [expr {$area * $unit * $unit}] \
                            [expr {$perimeter * $unit}]]
                    }
                }
            }
        }
    }
    if {$unit eq "" || $count eq "" || [dict get $result substrate] eq ""} {
        error "switch_extraction: $path lacks its scale, resistance classes or substrate"
    }
    return $result
}

# The one node that holds a layer, as {node area perimeter}
proc switch_extraction::only_node {wells layer} {
    set nodes [dict get $wells $layer]
    if {[llength $nodes] != 1} {
        error "switch_extraction: [llength $nodes] nodes hold $layer, not one"
    }
    return [lindex $nodes 0]
}

# The netlist's lines with femto fF taken off the one capacitor between nodes one and two
proc switch_extraction::less_capacitance {lines one two femto} {
    set scales {f 1.0 a 1e-3 p 1e3 n 1e6 "" 1e15}
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-z]*)\s*(\$.*)?$} $line \
                -> name a b value suffix comment]
                && [lsort [list $a $b]] eq [lsort [list $one $two]]} {
            if {![dict exists $scales [string tolower $suffix]]} {
                error "switch_extraction: garbled capacitor '$line'"
            }
            lappend found $index [expr {$value * [dict get $scales [string tolower $suffix]]}] $name $a $b
        }
        incr index
    }
    if {[llength $found] != 5} {
        error "switch_extraction: [expr {[llength $found] / 5}] capacitors between $one and $two, not one"
    }
    lassign $found index value name a b
    set left [expr {$value - $femto}]
    if {$left < 0} {
        error "switch_extraction: $one to $two has [format %.4g $value] fF, less than the [format %.4g $femto] fF to take off"
    }
    lset lines $index [format "%s %s %s %.6gf" $name $a $b $left]
    return $lines
}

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

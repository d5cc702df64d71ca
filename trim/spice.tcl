namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        tt      {process tt vdd 1.8  temp 27}
        ss_cold {process ss vdd 1.62 temp -40}
        ff_hot  {process ff vdd 1.98 temp 85}
    }
}

# Header for one corner of the locked limits, with mismatch when a seed is given.
# Resistor and capacitor corners stay nominal here; sign-off sets its own.
proc spice::header {file corner {seed {}}} {
    variable corners
    global env
    if {![dict exists $corners $corner]} {
        error "spice: unknown corner '$corner'"
    }
    set values [dict get $corners $corner]
    set section [dict get $values process]
    if {$seed ne {}} {
        append section _mm
    }
    set channel [open $file w]
    puts $channel "* [file tail $file]: $corner"
    puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    if {$seed ne {}} {
        puts $channel ".option seed=$seed"
    }
    puts $channel ".temp [dict get $values temp]"
    puts $channel ".param vdd=[dict get $values vdd] vref=1.2 vcm=0.9"
    close $channel
    return $file
}

# Netlist of our leaf cells and the kit's standard cells. The drawn cells are taken as
# extracted, as the sign-off simulates them, because their schematics carry no wire load.
proc spice::netlist {file cells} {
    variable root
    global env
    set channel [open $file w]
    foreach cell $cells {
        if {$cell in {comparator trim_array}} {
            set path [file join $root build extracted $cell.spice]
        } elseif {$cell eq "bootstrap_switch"} {
            set path [file join $root build gds $cell.spice]
        } else {
            set path [file join $root build $cell.spice]
        }
        if {![file exists $path]} {
            close $channel
            error "spice: no netlist $path (run make all)"
        }
        puts $channel ".include $path"
    }
    puts $channel ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    return $file
}

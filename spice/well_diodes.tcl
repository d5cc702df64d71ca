namespace eval well_diodes {}

# The kit's well diodes scale their series resistance by an area in square metres, while
# ngspice reads the area in square microns, so about 1e-11 ohm is left. That node stops a
# transient with a time step too small. These altermod lines set the resistance to zero
# in every well diode of the switch, for each instance path given (xcore.xswitch_p). A
# netlist with no such diode needs none, and one without the cell is left to fail in
# ngspice.
proc well_diodes::altermods {netlist paths {cell bootstrap_switch}} {
    set models [dict create \
        sky130_fd_pr__model__parasitic__diode_pw2dn diodeint \
        sky130_fd_pr__model__parasitic__diode_ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn_diode]
    set lines {}
    foreach name [well_diodes::instances $netlist $cell $models] {
        lassign $name instance model
        foreach path $paths {
            lappend lines [string tolower "altermod $path.$instance:[dict get $models $model] rs=0"]
        }
    }
    return $lines
}

# Diode instances of the cell with their subcircuit, following .include lines.
proc well_diodes::instances {netlist cell models} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            if {[file pathtype $path] eq "relative"} {
                set path [file join [file dirname $netlist] $path]
            }
            lappend found {*}[well_diodes::instances $path $cell $models]
        } elseif {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [string match .ends* $first]} {
            set inside 0
        } elseif {$inside && [dict exists $models [lindex $words 3]]} {
            lappend found [list [lindex $words 0] [lindex $words 3]]
        }
    }
    return $found
}

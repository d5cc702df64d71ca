set library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.ref sky130_fd_sc_hd lib]

# CORNERS
# ff_hot runs at 85 C and 1.98 V, between the kit's fast tables, so it takes the 100 C ones.
set corners {
    tt      sky130_fd_sc_hd__tt_025C_1v80.lib
    ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
    ff_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}

# LOADS AND EDGES, ns and pF
set clock_edge 0.1        ;# the bench's clk edge into the input buffer
set input_load 0.0043     ;# a flip-flop pin and its wire
set dac_load 0.050        ;# a size-8 dac_driver (44.5 fF at tt) and its wire
set control_load 0.0060   ;# a bootstrap_switch or nor2 input and its wire

# The group that opens with KEYWORD ("NAME"), or KEYWORD () for no name, in TEXT.
proc group {text keyword name} {
    set opening [expr {$name eq "" ? "$keyword ()" : "$keyword (\"$name\")"}]
    set start [string first $opening $text]
    if {$start < 0} {
        error "logic_timing: no $keyword $name"
    }
    set open [string first "\{" $text $start]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {if {[incr depth -1] == 0} {return [string range $text $open $i]}}
        }
    }
    error "logic_timing: $keyword $name never closes"
}

proc numbers {text} {
    regsub -all {[\\"\s]+} $text " " text
    lmap value [split [string trim $text " ,"] ","] {string trim $value}
}

# Bilinear interpolation in a table of TIMING, by input transition X and load Y.
proc lookup {timing table x y} {
    set start [string first "$table (" $timing]
    if {$start < 0} {
        error "logic_timing: no $table table"
    }
    set body [string range $timing $start end]
    if {![regexp {index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);} \
            $body -> first second values]} {
        error "logic_timing: garbled $table table"
    }
    set xs [numbers $first]
    set ys [numbers $second]
    set rows {}
    foreach row [regexp -all -inline {"[^"]*"} $values] {
        lappend rows [numbers $row]
    }
    if {[llength $rows] != [llength $xs] || [llength $xs] < 2 || [llength $ys] < 2} {
        error "logic_timing: $table has [llength $rows] rows for [llength $xs] transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $ys]} {
            error "logic_timing: a row of $table has [llength $row] values for [llength $ys] loads"
        }
        foreach value [concat $xs $ys $row] {
            if {![string is double -strict $value]} {
                error "logic_timing: garbled value '$value' in $table"
            }
        }
    }
    set i [bracket $xs $x]
    set j [bracket $ys $y]
    set u [expr {($x - [lindex $xs $i]) / ([lindex $xs $i+1] - [lindex $xs $i])}]
    set v [expr {($y - [lindex $ys $j]) / ([lindex $ys $j+1] - [lindex $ys $j])}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i $j+1]
    set c [lindex $rows $i+1 $j]
    set d [lindex $rows $i+1 $j+1]
    expr {(1-$u)*(1-$v)*$a + (1-$u)*$v*$b + $u*(1-$v)*$c + $u*$v*$d}
}

proc bracket {axis value} {
    for {set i 0} {$i < [llength $axis] - 2} {incr i} {
        if {$value < [lindex $axis $i+1]} break
    }
    return $i
}

proc arc {text cell pin} {
    group [group [group $text cell $cell] pin $pin] timing ""
}

# Liberty gives 20 to 80% transitions, and a bridge edge is the whole ramp.
proc ramp {transition} {expr {$transition / 0.6}}

# TYPING
# Only when run as a script, so that the tests can source the procedures.
if {[info script] eq $::argv0} {
    puts "* Typed by spice/logic_timing.tcl from the kit's sky130_fd_sc_hd Liberty:"
    puts "* tclsh spice/logic_timing.tcl > spice/logic_timing.lib. Do not edit."
    foreach {corner file} $corners {
        set channel [open [file join $library $file]]
        set text [read $channel]
        close $channel

        set buffer [arc $text sky130_fd_sc_hd__buf_2 X]
        set flop [arc $text sky130_fd_sc_hd__dfxtp_1 Q]
        set in_rise [lookup $buffer cell_rise $clock_edge $input_load]
        set in_fall [lookup $buffer cell_fall $clock_edge $input_load]
        set clock_slew [expr {max([lookup $buffer rise_transition $clock_edge $input_load], \
            [lookup $buffer fall_transition $clock_edge $input_load])}]
        set clock_to_q [expr {max([lookup $flop cell_rise $clock_slew $dac_load], \
            [lookup $flop cell_fall $clock_slew $dac_load])}]

        puts ""
        puts ".lib $corner"
        puts "* $file"
        puts [format ".param logic_in_rise=%.0fp logic_in_fall=%.0fp logic_clock_to_q=%.0fp" \
            [expr {$in_rise * 1e3}] [expr {$in_fall * 1e3}] [expr {$clock_to_q * 1e3}]]
        puts [format ".param logic_dac_rise=%.0fp logic_dac_fall=%.0fp" \
            [expr {[ramp [lookup $flop rise_transition $clock_slew $dac_load]] * 1e3}] \
            [expr {[ramp [lookup $flop fall_transition $clock_slew $dac_load]] * 1e3}]]
        puts [format ".param logic_out_rise=%.0fp logic_out_fall=%.0fp" \
            [expr {[ramp [lookup $flop rise_transition $clock_slew $control_load]] * 1e3}] \
            [expr {[ramp [lookup $flop fall_transition $clock_slew $control_load]] * 1e3}]]
        puts ".endl $corner"
    }
}

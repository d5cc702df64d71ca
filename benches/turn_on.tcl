set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice well_diodes.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "turn_on: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

# The gate must stand this far above the input 5 ns after sample rises.
set required 1.0
set delay 5e-9
set levels {0.36 0.9 1.44}

# TURN-ON DECK
# One switch a level, DC through 200 ohm into 10 pF, sample at 2 MS/s through 500 ohm.
# The second rise is measured, so that C1 starts from a hold phase of its own.
proc turn_on_deck {path} {
    global env netlist levels delay
    set channel [open $path w]
    puts $channel "* turn-on of the bootstrapped switch at three input levels"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $netlist"
    puts $channel {
vdd vdd 0 {vdd}
vss vss 0 0
vsample sampledrive 0 pulse(0 {vdd} 20n 0.1n 0.1n 156n 500n)
rsample sampledrive sample 500}
    set instances {}
    foreach level $levels index {0 1 2} {
        puts $channel "vin$index src$index 0 $level"
        puts $channel "rsrc$index src$index in$index 200"
        puts $channel "xs$index in$index out$index sample vdd vss bootstrap_switch"
        puts $channel "cload$index out$index 0 10p"
        puts $channel ".ic v(out$index)=$level"
        lappend instances xs$index
    }
    puts $channel ".option reltol=1e-4"
    puts $channel ".control\nset num_threads=1"
    puts $channel [join [well_diodes::altermods $netlist $instances] \n]
    puts $channel "save v(sample) [join [lmap index {0 1 2} {string cat "v(xs$index.g) v(in$index)"}]]"
    puts $channel "tran 0.02n 540n"
    puts $channel "meas tran edge when v(sample)=[expr {$::vdd / 2}] rise=2"
    puts $channel "let at = edge + [format %g $delay]"
    foreach index {0 1 2} {
        puts $channel "meas tran gate_$index find v(xs$index.g) at=\$&at"
        puts $channel "meas tran input_$index find v(in$index) at=\$&at"
        puts $channel "let margin = gate_$index - input_$index"
        puts $channel "echo \"gate_over_input_$index = \$&margin\""
    }
    puts $channel ".endc\n.end"
    close $channel
}

# Each level's figure, or an error naming the first that is missing.
proc turn_on_figures {output} {
    global levels
    set figures {}
    foreach level $levels index {0 1 2} {
        if {![regexp -line "^gate_over_input_$index = (\\S+)\\s*$" $output -> value]
                || ![string is double -strict $value]} {
            error "turn_on: no gate figure at $level V"
        }
        lappend figures $value
    }
    return $figures
}

if {[catch {
    file mkdir $folder
    set deck [file join $folder turn_on.cir]
    turn_on_deck $deck
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set log [open [file join $folder turn_on.log] w]
    puts $log $output
    close $log
    if {[regexp -nocase -line {^.*(timestep too small|aborted|could not find|error).*$} $output line]} {
        error "turn_on: the deck failed: $line"
    }
    if {$status} {
        error "turn_on: ngspice stopped: [string range $output end-400 end]"
    }
    set figures [turn_on_figures $output]
} message]} {
    puts stderr $message
    exit 1
}

set late {}
foreach level $levels value $figures {
    puts [format "gate_over_input_v_at_%.0f_mv = %.3f" [expr {1000 * $level}] $value]
    if {$value < $required} {
        lappend late $level
    }
}
if {[llength $late] > 0} {
    puts stderr [format "turn_on: the gate is below the input plus %.1f V %.0f ns after sample rises at %s V" \
        $required [expr {$delay * 1e9}] [join $late {, }]]
    exit 1
}

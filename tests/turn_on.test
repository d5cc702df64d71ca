package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests turn_on [pid]]
file mkdir $folder

set header [file join $folder header.spice]
set channel [open $header w]
puts $channel "* stand-in corner\n.param vdd=1.8 vref=1.2 vcm=0.9"
close $channel

# A stand-in switch whose gate steps to the input plus (1.2 + 0.5 in) as sample crosses
# vdd/2 rising, through a time constant of tau ns, and falls back to the input in hold.
proc stand_in {name tau {node g}} {
    global folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel ".subckt bootstrap_switch in out sample vdd vss"
    puts $channel "bdrive drive 0 v = v(in) + (1.2 + 0.5 * v(in)) * (v(sample) > v(vdd) / 2)"
    puts $channel "rgate drive $node 1k"
    puts $channel "cgate $node 0 [expr {$tau}]p"
    puts $channel "rswitch in out 100"
    puts $channel ".ends"
    close $channel
    return $path
}

proc run {name netlist} {
    global root folder header env
    set work [file join $folder $name]
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$work SIGNOFF_VDD=1.8 \
            tclsh [file join $root benches turn_on.tcl] 2>@1
    } output]
    set figures {}
    foreach level {360 900 1440} {
        if {[regexp -line "^gate_over_input_v_at_${level}_mv = (\\S+)$" $output -> value]} {
            lappend figures $value
        }
    }
    list $status $figures $output
}

proc expected {tau level} {
    expr {(1.2 + 0.5 * $level) * (1 - exp(-5.0 / $tau))}
}

proc near {values tau} {
    set results {}
    foreach value $values level {0.36 0.9 1.44} {
        lappend results [expr {abs($value - [expected $tau $level]) < 0.01}]
    }
    return $results
}

# KNOWN ANSWER
# Each level gets its own figure, read 5 ns after the second rise of sample: a reading
# at 10 ns, at the fall or on another level's switch differs by more than 0.05 V.
test fast-gate {a gate with 2 ns to rise meets 1 V at every level and reads its own value} -body {
    lassign [run fast [stand_in fast 2]] status figures
    list $status {*}[near $figures 2]
} -result {0 1 1 1}

# With 6 ns the two lower levels miss 1 V and the highest meets it.
test slow-gate {a gate with 6 ns to rise is refused, with its figures and late levels printed} -body {
    lassign [run slow [stand_in slow 6]] status figures output
    list $status {*}[near $figures 6] [string match "*below the input plus 1.0 V*rises at 0.36, 0.9 V*" $output]
} -result {1 1 1 1 1}

# Only the lowest level is late when the step grows with the input.
test one-level-late {a gate late at one level alone is refused and that level named} -body {
    lassign [run mixed [stand_in mixed 4.5]] status figures output
    list $status [expr {[lindex $figures 0] < 1.0}] [expr {[lindex $figures 1] >= 1.0}] \
        [string match "*rises at 0.36 V\n*" $output]
} -result {1 1 1 1}

# MISSING INPUT
test no-gate-node {a switch with no node g fails} -body {
    lassign [run nonode [stand_in nonode 2 gg]] status figures
    list $status [llength $figures]
} -result {1 0}

test no-netlist {a netlist that does not exist fails} -body {
    lassign [run nofile [file join $folder absent.spice]] status figures
    list $status [llength $figures]
} -result {1 0}

cleanupTests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sampling_fit.tcl]
source [file join $root spice well_diodes.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCM} {
    if {![info exists env($name)]} {
        puts stderr "sampling: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set vcm $env(SIGNOFF_VCM)

# The array's cells are the bench's load, from their schematics.
set loads [lmap file {build/cdac_unit.spice build/dac_driver.spice build/vref_decap.spice spice/cdac.spice} {
    file join $root $file
}]

set lsb [expr {2.4 / 1024}]
set period 500e-9
set high 156e-9
set edge 0.1e-9
set first_rise 20e-9
set samples 16
set cycles 7
set frequency [expr {$cycles / ($samples * $period)}]
set amplitude [expr {1.2 * pow(10, -1.0 / 20)}]   ;# differential peak at -1 dBFS
set phase 0.3

proc run {deck} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set log [open [file rootname $deck].log w]
    puts $log $output
    close $log
    if {[regexp -nocase -line {^.*(timestep too small|aborted|could not find|error).*$} $output line]} {
        error "sampling: [file tail $deck] failed: $line"
    }
    if {$status} {
        error "sampling: ngspice stopped on [file tail $deck]: [string range $output end-400 end]"
    }
    return $output
}

# TONE DECK
# Both sides through 200 ohm into their own switch and array, the drivers at the starting
# state, sample at 2 MS/s through 500 ohm. One period ahead of the record lets the arrays
# leave their initial condition.
proc tone_deck {path} {
    global header netlist loads vdd vcm period high edge first_rise samples frequency amplitude phase
    set channel [open $path w]
    puts $channel "* tone through both bootstrapped switches"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach load $::loads {
        puts $channel ".include $load"
    }
    set side [expr {$amplitude / 2}]
    set degrees [expr {$phase * 180 / acos(-1)}]
    puts $channel [format {
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

vtone_p srcp 0 sin({vcm} %.6g %.6g 0 0 %.6g)
vtone_n srcn 0 sin({vcm} %.6g %.6g 0 0 %.6g)
rsrc_p srcp inp 200
rsrc_n srcn inn 200

vsample sampledrive 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)
rsample sampledrive sample 500

xswp inp topp sample vdd vss bootstrap_switch
xswn inn topn sample vdd vss bootstrap_switch
rlow da vss 1k
rhigh db vdd 1k} $side $frequency $degrees [expr {-$side}] $frequency $degrees \
        $first_rise $edge $edge $high $period]
    foreach top {topp topn} suffix {p n} {
        puts $channel "xarray_$suffix $top [join [lmap bit [lsearch -all [lrepeat 17 x] x] {string cat b$bit$suffix}]] vss cdac"
        puts $channel "xinput_$suffix vss $top vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0"
        foreach bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} size {8 8 4 4 2 2 1 1 1 1 1 1 1 1 1 1 1} {
            set level [expr {$bit % 2 ? "db" : "da"}]
            puts $channel "xd$bit$suffix $level b$bit$suffix vref vdd vss dac_driver size=$size"
        }
    }
    set start [expr {$vcm + $side * sin($phase)}]
    puts $channel ".ic v(topp)=$start v(topn)=[expr {2 * $vcm - $start}]"
    puts $channel ".option reltol=1e-4"
    puts $channel ".control\nset num_threads=1"
    puts $channel [join [well_diodes::altermods $netlist {xswp xswn}] \n]
    puts $channel "save v(topp) v(topn) v(sample) v(vdd)"
    set stop [expr {$first_rise + ($samples + 1) * $period}]
    puts $channel [format "tran 0.1n %.6g 0 0.1n" $stop]
    puts $channel "let held = v(topp) - v(topn)"
    for {set k 0} {$k < $samples} {incr k} {
        set fall [expr {$first_rise + ($k + 1) * $period + $edge + $high + $edge / 2}]
        puts $channel [format "meas tran held_%d find held at=%.6g" $k [expr {$fall + 100e-9}]]
    }
    puts $channel ".endc\n.end"
    close $channel
}

# INSTANT DECK
# One switch a level, each into a MIM of Ct through 200 ohm, on a ramp of 3 mV/ns that
# crosses its level as sample falls: rising in the first period, falling in the second.
# The held value gives the time at which the source had it, which counts the lag of the
# top plate in track. The mean of the two directions is the instant, and half their
# difference times the slope is the step that the opening switch leaves.
set levels [lmap offset {-0.6 -0.3 0.0 0.3 0.6} {expr {$vcm + $offset}}]
set slope 3e6
set before 30e-9
set after 25e-9

proc falls {} {
    global first_rise period edge high
    lmap k {0 1} {expr {$first_rise + $k * $period + $edge + $high + $edge / 2}}
}

proc instant_deck {path} {
    global header netlist levels slope before after period edge first_rise high
    lassign [falls] rise_fall fall_fall
    set channel [open $path w]
    puts $channel "* sampling instant of the bootstrapped switch at five levels"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [format {
vdd vdd 0 {vdd}
vss vss 0 0
vsample sampledrive 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)} $first_rise $edge $edge $high $period]
    set instances {}
    foreach level $levels index {0 1 2 3 4} {
        set points [list 0 [expr {$level - $slope * $before}] \
            [expr {$rise_fall - $before}] [expr {$level - $slope * $before}] \
            [expr {$rise_fall + $after}] [expr {$level + $slope * $after}] \
            [expr {$first_rise + $period + 10e-9}] [expr {$level + $slope * $after}] \
            [expr {$first_rise + $period + 20e-9}] [expr {$level + $slope * $before}] \
            [expr {$fall_fall - $before}] [expr {$level + $slope * $before}] \
            [expr {$fall_fall + $after}] [expr {$level - $slope * $after}]]
        puts $channel "vramp$index src$index 0 pwl([join [lmap value $points {format %.6g $value}]])"
        puts $channel "rsrc$index src$index in$index 200"
        puts $channel "rsample$index sampledrive sample$index 500"
        puts $channel "xs$index in$index top$index sample$index vdd vss bootstrap_switch"
        puts $channel "xload$index top$index vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1"
        puts $channel ".ic v(top$index)=[format %.6g [expr {$level - $slope * $before}]]"
        lappend instances xs$index
    }
    puts $channel ".option reltol=1e-6 vntol=1e-9"
    puts $channel ".control\nset num_threads=1"
    puts $channel [join [well_diodes::altermods $netlist $instances] \n]
    puts $channel [format "tran 0.05n %.6g 0 0.05n" [expr {$fall_fall + 100e-9}]]
    foreach index {0 1 2 3 4} {
        puts $channel [format "meas tran rise_%d find v(top%d) at=%.6g" $index $index [expr {$rise_fall + 80e-9}]]
        puts $channel [format "meas tran fall_%d find v(top%d) at=%.6g" $index $index [expr {$fall_fall + 80e-9}]]
    }
    puts $channel ".endc\n.end"
    close $channel
}

proc instants {output} {
    global levels slope before after
    set instants {}
    set steps {}
    foreach level $levels index {0 1 2 3 4} {
        set reached {}
        foreach direction {rise fall} sign {1 -1} {
            if {![regexp "(?n)^${direction}_$index\\s*=\\s*(\\S+)" $output -> held]
                    || ![string is double -strict $held]} {
                error "sampling: no ${direction}_$index in the instant deck's output"
            }
            set time [expr {($held - $level) / ($sign * $slope)}]
            if {$time < -$before + 2e-9 || $time > $after - 2e-9} {
                error [format "sampling: the held value %.4f V at level %.2f V lies outside its ramp" $held $level]
            }
            lappend reached $time
        }
        lassign $reached rising falling
        lappend instants [expr {($rising + $falling) / 2 * 1e9}]
        lappend steps [expr {($rising - $falling) / 2 * $slope * 1e3}]
    }
    dict create instant_ns $instants step_mv $steps
}

if {[catch {
    file mkdir $folder

    # RECORD AND FIT
    set deck [file join $folder tone.cir]
    tone_deck $deck
    set values [sampling::read_record [run $deck] $samples]
    set times {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend times [expr {$first_rise + ($k + 1) * $period + $edge + $high + $edge / 2}]
    }
    set tone [dict create amplitude $amplitude frequency $frequency phase $phase offset 0.0]
    set fit [sampling::fit $times $values $tone]
    set worst [expr {abs([dict get $fit worst]) / $lsb}]

    # INSTANT AT FIVE LEVELS
    set deck [file join $folder instant.cir]
    instant_deck $deck
    set instants [instants [run $deck]]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "tone_error_lsb = %.3f" $worst]
puts [format "tone_instant_ns = %.3f" [expr {[dict get $fit instant] * 1e9}]]
puts "tone_worst_sample = [dict get $fit worst_index]"
foreach level $levels instant [dict get $instants instant_ns] step [dict get $instants step_mv] {
    puts [format "instant_ns_at_%.0f_mv = %.3f" [expr {1000 * $level}] $instant]
    puts [format "hold_step_mv_at_%.0f_mv = %.3f" [expr {1000 * $level}] $step]
}

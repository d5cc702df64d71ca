set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sampling_fit.tcl]
source [file join $root model blocks.tcl]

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
    # The model's own deck, on the same switch and load
    set instants [blocks::sampling_instant [file join $folder instant] $header $netlist $vcm $loads]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "tone_error_lsb = %.3f" $worst]
puts [format "tone_instant_ns = %.3f" [expr {[dict get $fit instant] * 1e9}]]
puts "tone_worst_sample = [dict get $fit worst_index]"
# The held value's move after the sampling edge up to the first decision and after it,
# printed for the record only
blocks::print_sampling $instants

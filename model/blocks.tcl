source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] .. trim measure.tcl]
source [file join [file dirname [info script]] .. spice well_diodes.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 31.25e-9
}

# Runs a deck in batch and keeps its log beside it. A deck that stops before it prints
# EXPECTED fails.
proc blocks::run_deck {deck expected} {
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        if {![regexp "(?n)^\\s*$expected\\s*=" $output]} {
            error "blocks: [file tail $deck] failed: [string range $output end-600 end]"
        }
    }
    set log [open [file rootname $deck].log w]
    puts $log $output
    close $log
    return $output
}

proc blocks::figure {output name} {
    if {![regexp "(?n)^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![fit::finite $value]} {
        error "blocks: no $name in the deck's output"
    }
    return $value
}

# CAPACITOR ARRAYS
# An AC deck on the converter's own core, with the top plates brought out as ports and
# held near vcm through 1 TOhm, the switches open and the comparator in reset. A current
# probe gives each side's whole top-plate capacitance, and vref then carries the AC swing.
# The deck runs in two states of the DAC. At the starting state (the A halves and the
# single unit at vref) it gives the converter's top-plate figures: the whole capacitance
# and the share of the swing that the vref-side halves couple. With every bottom plate at
# vss it gives the model's: the whole capacitance again, and each node's share with that
# node alone at vref, which is its capacitance over the whole.
proc blocks::array_deck {folder header netlist vdd} {
    variable root
    file mkdir $folder
    set source [open [file join $root spice adc_core.spice]]
    set core [read $source]
    close $source
    if {![regsub {(?n)^\.subckt adc_core } $core {.subckt adc_core topp topn } core]} {
        error "blocks: no .subckt adc_core line in spice/adc_core.spice"
    }
    set channel [open [file join $folder adc_core_probed.spice] w]
    puts -nonewline $channel $core
    close $channel

    set pins {}
    for {set i 0} {$i < 17} {incr i} {lappend pins dac_p$i}
    for {set i 0} {$i < 17} {incr i} {lappend pins dac_n$i}
    set deck [file join $folder array.cir]
    set channel [open $deck w]
    puts $channel "* array capacitances"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include [file join $root spice cdac.spice]"
    puts $channel ".include [file join $folder adc_core_probed.spice]"
    puts $channel {
vsupply vdd 0 {vdd}
vreference vref 0 dc {vref} ac 0
vcommon vcm 0 {vcm}
vclock clk 0 {vdd}
vsample sample 0 0
venable conv_en_b 0 {vdd}
vtrim trim_sign 0 0
rhold_p topp vcm 1T
rhold_n topn vcm 1T
iprobe_p 0 topp dc 0 ac 0
iprobe_n 0 topn dc 0 ac 0
}
    # A driver's input at 0 puts its bottom plate at vref, so the even nodes start there.
    foreach pin $pins {
        regexp {(\d+)$} $pin -> bit
        puts $channel "v$pin $pin 0 [expr {$bit % 2 == 0 ? 0 : "{vdd}"}]"
    }
    puts $channel "xcore topp topn vcm vcm vref vdd 0 clk sample conv_en_b comp [join $pins] trim_sign 0 0 0 0 0 adc_core"
    puts $channel ".control\nset num_threads=1"

    # STARTING STATE
    foreach side {p n} {
        puts $channel "alter iprobe_$side acmag=1"
        puts $channel "ac lin 1 1meg 1meg"
        puts $channel "let start_total_$side = 1/(2*pi*1e6*mag(v(top$side)))"
        puts $channel "print start_total_$side"
        puts $channel "alter iprobe_$side acmag=0"
    }
    puts $channel "alter vreference acmag=1"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let start_gain_p = mag(v(topp))"
    puts $channel "let start_gain_n = mag(v(topn))"
    puts $channel "print start_gain_p start_gain_n"
    puts $channel "alter vreference acmag=0"

    # EVERY PLATE AT VSS, THEN EACH NODE ALONE AT VREF
    foreach pin $pins {
        puts $channel "alter v$pin dc=$vdd"
    }
    foreach side {p n} {
        puts $channel "alter iprobe_$side acmag=1"
        puts $channel "ac lin 1 1meg 1meg"
        puts $channel "let total_$side = 1/(2*pi*1e6*mag(v(top$side)))"
        puts $channel "print total_$side"
        puts $channel "alter iprobe_$side acmag=0"
    }
    puts $channel "alter vreference acmag=1"
    for {set node 0} {$node < 17} {incr node} {
        puts $channel "alter vdac_p$node dc=0"
        puts $channel "alter vdac_n$node dc=0"
        puts $channel "ac lin 1 1meg 1meg"
        puts $channel "let gain_p$node = mag(v(topp))"
        puts $channel "let gain_n$node = mag(v(topn))"
        puts $channel "print gain_p$node gain_n$node"
        puts $channel "alter vdac_p$node dc=$vdd"
        puts $channel "alter vdac_n$node dc=$vdd"
    }
    puts $channel ".endc\n.end"
    close $channel

    set output [run_deck $deck gain_n16]
    set figures [dict create]
    foreach name {start_total_p start_total_n start_gain_p start_gain_n total_p total_n} {
        dict set figures $name [figure $output $name]
    }
    foreach side {p n} {
        set gains {}
        for {set node 0} {$node < 17} {incr node} {
            lappend gains [figure $output gain_$side$node]
        }
        dict set figures gains_$side $gains
    }
    return $figures
}

# The model's capacitances from the deck
proc blocks::array {folder header netlist vdd} {
    set deck [blocks::array_deck $folder $header $netlist $vdd]
    fit::capacitances [dict get $deck total_p] [dict get $deck total_n] \
        [dict get $deck gains_p] [dict get $deck gains_n]
}

# The converter's top-plate parasitics from the deck. Cu comes from the charge that the
# vref-side halves couple to the top plate, so it carries the array's own mismatch.
proc blocks::top_plate_parasitics {folder header netlist vdd} {
    set deck [blocks::array_deck $folder $header $netlist $vdd]
    measure::top_plate_parasitics [dict get $deck start_total_p] [dict get $deck start_total_n] \
        [dict get $deck start_gain_p] [dict get $deck start_gain_n]
}

# SWITCH
# One bootstrapped switch tracks a 10 mV/ns ramp into a kit MIM of about Ct, after a hold
# phase that charges its boost capacitor. The ramp's current through the switch and the
# drop across it give R_on where the input crosses each level.
proc blocks::switch {folder header netlist vcm} {
    variable root
    file mkdir $folder
    set levels [lmap offset {-0.6 -0.3 0.0 0.3 0.6} {expr {$vcm + $offset}}]
    set low [expr {$vcm - 0.65}]
    set high [expr {$vcm + 0.65}]
    set deck [file join $folder switch.cir]
    set channel [open $deck w]
    puts $channel "* switch on-resistance"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [string map [list @LOW@ $low @HIGH@ $high] {
vsupply vdd 0 {vdd}
vinput source 0 pwl(0 @LOW@ 260n @LOW@ 390n @HIGH@ 420n @HIGH@)
rsource source in 200
vsample sample_drv 0 pwl(0 0 200n 0 200.1n {vdd} 430n {vdd} 430.1n 0)
rsample sample_drv sample 500
xswitch in switched sample vdd 0 bootstrap_switch
vsense switched top 0
xload top 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
.ic v(top)=@LOW@
}]
    puts $channel ".control\nset num_threads=1"
    # A drop of about 10 mV is read against levels near 1 V, so the tolerances are tight.
    puts $channel "option reltol=1e-6 vntol=1e-9 abstol=1e-14"
    puts $channel [join [well_diodes::altermods $netlist xswitch] \n]
    puts $channel "save v(in) v(top) i(vsense)"
    puts $channel "tran 0.1n 425n 0 0.1n"
    puts $channel "let drop = v(in) - v(top)"
    set index 0
    foreach level $levels {
        puts $channel "meas tran crossing_$index when v(in)=$level rise=1 from=260n"
        puts $channel "meas tran drop_$index find drop at=crossing_$index"
        puts $channel "meas tran current_$index find i(vsense) at=crossing_$index"
        puts $channel "let ron_$index = drop_$index / current_$index"
        puts $channel "print ron_$index"
        incr index
    }
    puts $channel ".endc\n.end"
    close $channel

    set output [run_deck $deck ron_4]
    set resistances {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend resistances [figure $output ron_$index]
    }
    dict create levels $levels ron_ohm $resistances
}

# SAMPLING INSTANT
# Both switches with the converter's load: each array with its DAC drivers at the starting
# state, the reference through its bond and decoupling, and the comparator's input gate.
# In track each driver's resistance carries its group's share of the charging current, and
# the bottom plates relax after the switch opens, which moves the held value by the slope
# times the sum of (C_g/C_total) R_g C_g; a bare MIM load leaves that out. Each side sees a
# slow ramp that crosses its level as sample falls, the n side mirrored about vcm, so ten
# transients give both sides five levels, rising and falling. Each transient samples
# twice, a conversion period apart, and the ramp crosses its level at the second fall: a
# track that starts from the operating point after only one hold can find the switch's
# boost not yet at its steady state, which on one ss_cold mismatch sample left the n
# switch about 36 ohm weaker at the upper levels. The held value, read in
# hold, gives the time at which the source ramp had it, taken from sample's fall at vdd/2
# on the switch pins. The mean of a level's rising and falling instants is its sampling
# instant, and half their difference times the slope is the step that the opening switch
# leaves on the top plate. The ramp's lag behind the source in track, (R_source + R_on) C,
# is read before sample falls and returned for the record, since the model's track holds
# its own. The held value's move from 2 ns after the fall to the first decision, half a cycle
# later, and from there to 150 ns after the fall, is returned as well.
proc blocks::sampling_instant {folder header netlist vcm {loads {}}} {
    variable root
    variable period
    file mkdir $folder
    if {![llength $loads]} {
        set loads [list [file join $root spice cdac.spice]]
    }
    set levels [lmap offset {-0.6 -0.3 0.0 0.3 0.6} {expr {$vcm + $offset}}]

    # About the steepest slope of a -1 dBFS tone near Nyquist on one side, so that a step
    # of 1 mV moves each ramp's reading by only 0.3 ns.
    set slope 3e6                      ;# V/s
    set before 30e-9                   ;# ramp start before sample falls
    set after 25e-9                    ;# ramp end after it
    # One track from the operating point, where the boost capacitor holds its full charge.
    # Against a second track after a conversion's hold it moved no instant by more than
    # 12 ps at ss_cold, and it takes a third of the time.
    set rise 20e-9
    set high 156e-9
    set edge 0.1e-9
    set crossing [expr {$rise + $edge + $high + $edge / 2}]
    set reading 80e-9                  ;# held value for the instant
    set early 2e-9
    set decision [expr {$period / 2}]
    set last 150e-9

    # RAMPS
    # Each ramp crosses its level at the middle of the source's falling edge. One long
    # transient through all ten stopped on a time step too small at a sample edge past
    # 2 us, where a step of 1e-21 s is a few units of the time's last digit.
    set ramps {}
    foreach level $levels {
        foreach direction {1 -1} {
            set ramp [dict create level $level direction $direction]
            foreach side {p n} sign {1 -1} {
                set centre [expr {$vcm + $sign * ($level - $vcm)}]
                set start [expr {$centre - $sign * $direction * $slope * $before}]
                set end [expr {$centre + $sign * $direction * $slope * $after}]
                set points [list 0 $start [expr {$crossing - $before}] $start [expr {$crossing + $after}] $end]
                dict set ramp points_$side [join [lmap value $points {format %.9g $value}]]
            }
            lappend ramps $ramp
        }
    }

    set deck [file join $folder sampling_instant.cir]
    set channel [open $deck w]
    puts $channel "* switch sampling instant with the converter's load"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach load $loads {
        puts $channel ".include $load"
    }
    puts $channel [string map [list @POINTS_P@ [dict get [lindex $ramps 0] points_p] \
        @POINTS_N@ [dict get [lindex $ramps 0] points_n] \
        @RISE@ $rise @TOP@ [expr {$rise + $edge}] @FALL@ [expr {$rise + $edge + $high}] \
        @LOW@ [expr {$rise + 2 * $edge + $high}]] {
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

vinput_p source_p 0 pwl(@POINTS_P@)
vinput_n source_n 0 pwl(@POINTS_N@)
rsource_p source_p in_p 200
rsource_n source_n in_n 200
vsample sample_drv 0 pwl(0 0 @RISE@ 0 @TOP@ {vdd} @FALL@ {vdd} @LOW@ 0)
rsample sample_drv sample 500
xswp in_p top_p sample vdd vss bootstrap_switch
xswn in_n top_n sample vdd vss bootstrap_switch

* The even nodes start at vref, the odd ones at vss.
rlow da vss 1k
rhigh db vdd 1k}]
    foreach side {p n} {
        puts $channel "xarray_$side top_$side [join [lmap bit [lsearch -all [lrepeat 17 x] x] {string cat b$bit$side}]] vss cdac"
        puts $channel "xinput_$side vss top_$side vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0"
        foreach bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} size {8 8 4 4 2 2 1 1 1 1 1 1 1 1 1 1 1} {
            puts $channel "xd$bit$side [expr {$bit % 2 ? "db" : "da"}] b$bit$side vref vdd vss dac_driver size=$size"
        }
    }
    puts $channel ".control\nset num_threads=1"
    # The held value is read to about 10 uV, so reltol is tight. An abstol of 1e-14 as in
    # the switch deck stopped a run on a time step too small at a sample edge.
    puts $channel "option reltol=1e-6 vntol=1e-9 abstol=1e-12"
    puts $channel [join [well_diodes::altermods $netlist {xswp xswn}] \n]
    puts $channel "save v(source_p) v(source_n) v(top_p) v(top_n) v(sample) v(vdd)"
    set index 0
    foreach ramp $ramps {
        foreach side {p n} {
            puts $channel "alter @vinput_$side\[pwl\] = \[ [dict get $ramp points_$side] \]"
        }
        puts $channel [format "tran 0.1n %.6g 0 0.1n" [expr {$crossing + $last + 10e-9}]]
        puts $channel "let sample_level = v(sample) - v(vdd) / 2"
        puts $channel "meas tran fall_$index when sample_level=0 fall=1"
        set names fall_$index
        foreach side {p n} {
            puts $channel "let drop_$side = v(source_$side) - v(top_$side)"
            foreach name {held early first last} at [list $reading $early $decision $last] {
                puts $channel [format "meas tran %s_%s_%d find v(top_%s) at=%.6g" $name $side $index $side \
                    [expr {$crossing + $at}]]
                lappend names ${name}_${side}_$index
            }
            puts $channel [format "meas tran drop_%s_%d find drop_%s at=%.6g" $side $index $side \
                [expr {$crossing - 10e-9}]]
            lappend names drop_${side}_$index
        }
        puts $channel "print [join $names]"
        puts $channel "destroy all"
        incr index
    }
    puts $channel ".endc\n.end"
    close $channel

    set output [run_deck $deck drop_n_[expr {[llength $ramps] - 1}]]
    if {[regexp -nocase -line {^.*(measure|meas).*(fail|out of interval|not found).*$} $output line]} {
        error "blocks: a measure of [file tail $deck] did not run: $line"
    }

    # INSTANTS
    # The n side's reading at level L comes from the ramp whose p side crossed 2 vcm - L.
    set readings [dict create]
    set index 0
    foreach ramp $ramps {
        set fall [figure $output fall_$index]
        if {abs($fall - $crossing) > 2e-9} {
            error [format "blocks: sample fell at %.3f ns in ramp %d, where %.3f ns was expected" \
                [expr {$fall * 1e9}] $index [expr {$crossing * 1e9}]]
        }
        foreach side {p n} sign {1 -1} {
            set level [expr {$vcm + $sign * ([dict get $ramp level] - $vcm)}]
            set direction [expr {$sign * [dict get $ramp direction]}]
            set held [figure $output held_${side}_$index]
            set reached [expr {$crossing + ($held - $level) / ($direction * $slope)}]
            # A switch that never opened holds the ramp's end, so the ends do not count.
            if {$reached < $crossing - $before + 2e-9 || $reached > $crossing + $after - 2e-9} {
                error [format "blocks: the held value %.4f V of side %s in ramp %d lies outside its ramp" \
                    $held $side $index]
            }
            set early_value [figure $output early_${side}_$index]
            set first_value [figure $output first_${side}_$index]
            set last_value [figure $output last_${side}_$index]
            dict set readings $side [format %.6f $level] $direction [dict create \
                instant [expr {($reached - $fall) * 1e9}] \
                lag [expr {[figure $output drop_${side}_$index] / ($direction * $slope) * 1e9}] \
                to_first [expr {($first_value - $early_value) * 1e3}] \
                after_first [expr {($last_value - $first_value) * 1e3}]]
        }
        incr index
    }
    set result [dict create levels $levels slope_mv_per_ns [expr {$slope * 1e-6}]]
    foreach side {p n} {
        set figures [dict create instant_ns {} step_mv {} lag_ns {} move_to_first_mv {} move_after_first_mv {}]
        foreach level $levels {
            set rising [dict get $readings $side [format %.6f $level] 1]
            set falling [dict get $readings $side [format %.6f $level] -1]
            dict lappend figures instant_ns [expr {([dict get $rising instant] + [dict get $falling instant]) / 2}]
            dict lappend figures step_mv \
                [expr {([dict get $rising instant] - [dict get $falling instant]) / 2 * 1e-9 * $slope * 1e3}]
            dict lappend figures lag_ns [expr {([dict get $rising lag] + [dict get $falling lag]) / 2}]
            foreach name {to_first after_first} {
                dict lappend figures move_${name}_mv \
                    [expr {([dict get $rising $name] + [dict get $falling $name]) / 2}]
            }
        }
        dict set result $side $figures
    }
    return $result
}

# Model parameters of both sides' instants, each opening the deck's instant plus the
# model's own lag in track from the fitted switch and array in PARAMETERS
proc blocks::instant_parameters {sampling vcm parameters} {
    set instants [dict create]
    foreach side {p n} {
        set lags [fit::track_lags $parameters [dict get $sampling levels] $vcm $side]
        set instants [dict merge $instants [fit::sampling_instant [dict get $sampling levels] \
            [dict get $sampling $side instant_ns] $lags $vcm $side]]
    }
    return $instants
}

# CONVERTER'S DC FIGURES
# The model of one converter netlist with noise off and the residual offset that its own
# process ramped, the array and the switch from decks on the same cells.
proc blocks::netlist_model {folder header netlist vdd vref vcm offset_mv} {
    set model [dict create vdd_v $vdd vref_v $vref vcm_v $vcm r_source_ohm 200.0 noise_mv 0.0 \
        offset0_mv [expr {-$offset_mv}]]
    set model [dict merge $model [blocks::array [file join $folder model_array] $header $netlist $vdd]]
    set switch [blocks::switch [file join $folder model_switch] $header $netlist $vcm]
    dict merge $model \
        [fit::switch_resistance [dict get $switch levels] [dict get $switch ron_ohm] $vcm]
}

# Figures of blocks::sampling_instant, one line each
proc blocks::print_sampling {sampling} {
    foreach side {p n} {
        set figures [dict get $sampling $side]
        foreach level [dict get $sampling levels] instant [dict get $figures instant_ns] \
                lag [dict get $figures lag_ns] step [dict get $figures step_mv] \
                to_first [dict get $figures move_to_first_mv] after_first [dict get $figures move_after_first_mv] {
            set name [expr {round($level * 1000)}]
            puts [format "sampling_%s_instant_at_%d_mv_ns = %.3f" $side $name $instant]
            puts [format "sampling_%s_lag_at_%d_mv_ns = %.3f" $side $name $lag]
            puts [format "sampling_%s_step_at_%d_mv_mv = %.3f" $side $name $step]
            puts [format "sampling_%s_move_to_first_decision_at_%d_mv_mv = %.3f" $side $name $to_first]
            puts [format "sampling_%s_move_after_first_decision_at_%d_mv_mv = %.3f" $side $name $after_first]
        }
    }
}

# COMPARATOR
# On the comparator tester, with the noise off: the trip point at code 0 by the offset
# ramps, the decision time at five overdrives about it, and the trip point at the codes
# that set one trim bit of either sign, each by a rising ramp of 0.1 mV a decision that
# starts just below the trip point that the last step predicts.
proc blocks::comparator {folder header netlist vdd} {
    variable period
    comparator_tester::start $folder $header $netlist $vdd -save v(xbench.clk)
    comparator_tester::set_code 0
    set offset [measure::offset_narrow_first comparator_tester 20.0 60.0]
    set zero [dict get $offset trip_mv]
    set trips [dict create 0 $zero]

    # DECISION TIME
    # Below, above and below the trip point, so that comp rises and falls from the opposite
    # state. Each decision's time runs from clk at vdd/2 to comp at vdd/2.
    set overdrives {1.0 2.0 4.0 8.0 16.0}
    set times {}
    set half [expr {$vdd / 2}]
    foreach overdrive $overdrives {
        set edges {}
        foreach sign {-1 1 -1} edge {{} rise fall} {
            set cycle $comparator_tester::cycle
            set decision [comparator_tester::ramp [expr {$zero + $sign * $overdrive}] 0.0 1]
            if {$decision != ($sign > 0 ? 1 : 0)} {
                error "blocks: decision $decision at [expr {$sign * $overdrive}] mV from the trip point"
            }
            if {$edge eq {}} continue
            set from [expr {($cycle + 0.25) * $period}]
            set name delay_[llength $times]_$edge
            set reply [pipe::send $comparator_tester::session \
                "meas tran $name trig v(xbench.clk) val=$half fall=1 td=$from targ v(comp) val=$half $edge=1 td=$from"]
            set delay [pipe::value $reply $name]
            if {$delay <= 0 || $delay >= $period / 2} {
                error "blocks: a decision time of $delay s at $overdrive mV"
            }
            lappend edges $delay
        }
        lappend times [expr {([lindex $edges 0] + [lindex $edges 1]) / 2 * 1e9}]
    }

    # TRIM BITS
    set window 50
    foreach sign {1 -1} {
        set step 1.2                   ;# tt's bit 0, only a start for the first window
        for {set bit 0} {$bit < 5} {incr bit} {
            set code [expr {$sign * (1 << $bit)}]
            comparator_tester::set_code $code
            set start [expr {$zero + $sign * $step - 0.8}]
            for {set try 0} {1} {incr try} {
                if {![catch {measure::trip_chunked comparator_tester up $start 0.1 $window 3} trip]} {
                    break
                }
                if {$try == 4 || ![string match "*starts already tripped*" $trip]} {
                    error "blocks: code $code: $trip"
                }
                set start [expr {$start - 2.0}]
            }
            dict set trips $code $trip
            set step [expr {2 * $sign * ($trip - $zero)}]
        }
    }
    set cycles $comparator_tester::cycle
    comparator_tester::stop
    dict create trips $trips overdrives_mv $overdrives times_ns $times \
        hysteresis_mv [dict get $offset hysteresis_mv] cycles $cycles
}

source [file join [file dirname [info script]] pipe.tcl]
source [file join [file dirname [info script]] testers.tcl]
source [file join [file dirname [info script]] .. spice well_diodes.tcl]

namespace eval converter_tester {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 31.25e-9
    variable session {}
    variable vdd 1.8
    variable noise 0.0                 ;# input noise sigma, V
    variable cycle 0                   ;# next clock cycle to run
    variable phase 0                   ;# a cycle whose frame count is 0 in trim mode
    variable code_cycle 0              ;# first cycle that decides with the current code
    variable mode trim                 ;# trim, or convert once trim mode is left
    variable recharge_cycles 11        ;# the logic's recharge frame after trim mode
    variable step 1n                   ;# as the comparator tester; 12% faster here, with the same figures at ss_cold
    variable simulator_options reltol=1e-5 ;# as the comparator tester: coarser steps leave a trip point that depends on the last decisions
    variable lsb [expr {2.4 / 1024}]
    variable held 0.0                  ;# conversion input that vstep holds, V
}

# The deck runs in FOLDER, because d_cosim loads ./sar_cosim.so from the working folder.
proc converter_tester::start {folder header netlist vdd args} {
    variable root
    variable period
    variable session
    variable cycle
    variable step
    variable simulator_options
    set ::converter_tester::vdd $vdd
    set ::converter_tester::held 0.0
    set ::converter_tester::mode trim
    set options [dict merge {-noise_mv 0.0 -extra {} -corner {} -tone_hz {}} $args]
    if {[dict get $options -corner] eq {}} {
        error "converter_tester: no -corner, so the logic's bridges have no timing"
    }
    set library [file join $root build sar_cosim.so]
    if {![file exists $library]} {
        error "converter_tester: no $library (run make logic)"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    file delete [file join $folder sar_cosim.so]
    file link -symbolic [file join $folder sar_cosim.so] $library

    set deck [file join $folder converter_tester.cir]
    set channel [open $deck w]
    puts $channel "* converter trim tester"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".lib [file join $root spice logic_timing.lib] [dict get $options -corner]"
    puts $channel ".include [file join $root benches reference_board.spice]"
    foreach part {cdac adc_core sar_digital} {
        puts $channel ".include [file join $root spice $part.spice]"
    }
    # make tone adds a sine to the input, scaled by vtone_gain, which starts at zero.
    set tone_source {}
    set tone_term {}
    if {[dict get $options -tone_hz] ne {}} {
        set frequency [dict get $options -tone_hz]
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "converter_tester: garbled tone frequency '$frequency'"
        }
        set tone_source "vtone_unit tone_unit 0 sin(0 1 $frequency 0 0 0)\nvtone_gain tone_gain 0 dc 0"
        set tone_term { + v(tone_unit) * v(tone_gain)}
    }
    puts $channel [string map [list @PERIOD@ $period @TONE_SOURCE@ $tone_source @TONE_TERM@ $tone_term \
        @NOISE@ [expr {[dict get $options -noise_mv] * 1e-3}] @TRIM_PINS@ [testers::trim_sources trim_sign trim_mag]] {
* SUPPLIES
* The logic's input flip-flop has its own supply, so that the analog power leaves it out.
vsupply vdd 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}
vreference vref_pin 0 {vref}
xboard vref_pin vref 0 reference_board

* INPUT GENERATOR
* The differential input is level + noise, with the noise drawn once a cycle while the
* comparator is in reset. The level is the sum of two sources: vlevel holds the ramps'
* steps, and vstep the conversions' inputs, which move by a PWL with 1 ns edges.
vlevel level input_step dc 0
vstep input_step 0 pwl(0 0 1n 0)
vnoise_unit noise_unit 0 dc 0 trrandom(2 @PERIOD@ {@PERIOD@/4} 1 0)
vnoise_gain noise_gain 0 dc 0
@TONE_SOURCE@
bsource_p vinp_drv 0 v = {vcm} + (v(level) + v(noise_unit) * v(noise_gain)@TONE_TERM@) / 2
bsource_n vinn_drv 0 v = {vcm} - (v(level) + v(noise_unit) * v(noise_gain)@TONE_TERM@) / 2
rsource_p vinp_drv vinp 200
rsource_n vinn_drv vinn 200

* CLOCK AND CONTROL
vclock clk_drv 0 pulse({vdd} 0 {@PERIOD@/2} 100p 100p {@PERIOD@/2-100p} @PERIOD@)
rclock clk_drv clk 200
vreset rst_n 0 pwl(0 0 {1.5*@PERIOD@} 0 {1.5*@PERIOD@+100p} {vdd})
vtrim_mode trim_mode 0 dc {vdd}

* TRIM PINS
@TRIM_PINS@

* CONVERTER
xcore vinp vinn vref vdd 0 clk sample conv_en_b comp dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5
+ dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0 dac_n1
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14
+ dac_n15 dac_n16 trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 adc_core
xlogic clk rst_n trim_mode comp sample conv_en_b dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6
+ dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0 dac_n1 dac_n2
+ dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14 dac_n15
+ dac_n16 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd_logic 0 sar_digital

* LOGIC INPUT LOAD
xcapture clk comp 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__dfxtp_1
cw_comp comp 0 10f
}]
    puts $channel [dict get $options -extra]
    puts $channel ".end"
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {pipe::open $deck $folder} result]
    cd $here
    if {$failed} {
        error $result
    }
    set session $result
    foreach line [well_diodes::altermods $netlist {xcore.xswitch_p xcore.xswitch_n}] {
        pipe::send $session $line
    }
    pipe::send $session "save [evaluation_nodes]"
    pipe::send $session "save v(valid) v(sample) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(vref_pin) i(vsupply) i(vreference)"
    set ::converter_tester::noise [expr {[dict get $options -noise_mv] * 1e-3}]
    if {$simulator_options ne {}} {
        pipe::send $session "option $simulator_options"
    }

    # Reset covers the rising edge that ends cycle 0. The frame starts at the first edge
    # after it, so cycle 2 is the first with frame count 0.
    pipe::send $session "stop when time > [expr {4 * $period - 0.5e-9}]"
    set reply [pipe::send $session "tran $step 10m"]
    testers::check_reached converter_tester $reply 4
    set cycle 4
    find_phase 2 4
    variable code_cycle
    set code_cycle $cycle
}

proc converter_tester::level {name index} {
    variable session
    variable period
    variable vdd
    set time [expr {($index + 1) * $period - 0.6e-9}]
    set value [pipe::value [pipe::send $session "meas tran reading find v($name) at=$time"] reading]
    expr {$value > $vdd / 2 ? 1 : 0}
}

proc converter_tester::find_phase {first last} {
    variable phase
    for {set index $first} {$index < $last} {incr index} {
        if {[level sample $index] == 0} {
            set phase $index
            return
        }
    }
    error "converter_tester: sample never went low in trim mode between cycles $first and $last"
}

# Runs COUNT cycles. Each stop lands just before a rising edge, where the next cycle's
# inputs and code are set.
proc converter_tester::run {count} {
    variable session
    variable period
    variable cycle
    set last [expr {$cycle + $count}]
    testers::resume_until converter_tester $session [expr {$last * $period - 0.5e-9}] $last
    set cycle $last
}

proc converter_tester::fires {index} {
    variable phase
    expr {($index - $phase) % 16 >= 2}
}

# A decision taken in cycle N is shown on data0 with valid high in cycle N + 1.
proc converter_tester::decision {index} {
    if {![level valid [expr {$index + 1}]]} {
        error "converter_tester: no valid decision after cycle $index of trim mode"
    }
    level data0 [expr {$index + 1}]
}

proc converter_tester::set_code {code} {
    variable session
    variable vdd
    variable cycle
    variable code_cycle
    testers::set_code converter_tester $session $vdd $code
    set code_cycle $cycle
}

# The tester never goes back into trim mode once it has left it.
proc converter_tester::in_trim {} {
    variable mode
    if {$mode ne "trim"} {
        error "converter_tester: trim decisions asked for after trim mode was left"
    }
}

# Decisions in flight when the code changed belong to the old code, so only cycles from
# the change on are counted.
proc converter_tester::decisions {count} {
    variable session
    variable noise
    variable cycle
    variable code_cycle
    in_trim
    pipe::send $session "alter vnoise_gain dc = $noise"
    pipe::send $session "alter vlevel dc = 0"
    set first [expr {max($cycle, $code_cycle)}]
    set fired {}
    set index $first
    while {[llength $fired] < $count} {
        if {[fires $index]} {
            lappend fired $index
        }
        incr index
    }
    run [expr {$index + 1 - $cycle}]
    set result {}
    foreach index $fired {
        lappend result [decision $index]
    }
    return $result
}

# A staircase of COUNT decisions with the noise off, START_MV at the first and STEP_MV more
# at each next one. The level holds through the cycles that take no decision.
proc converter_tester::ramp {start_mv step_mv count} {
    variable session
    variable cycle
    in_trim
    pipe::send $session "alter vnoise_gain dc = 0"
    set fired {}
    set taken 0
    while {$taken < $count} {
        if {[fires $cycle]} {
            pipe::send $session "alter vlevel dc = [expr {($start_mv + $taken * $step_mv) * 1e-3}]"
            lappend fired $cycle
            incr taken
            run 1
        } else {
            run 1
        }
    }
    run 1
    set result {}
    foreach index $fired {
        lappend result [decision $index]
    }
    pipe::send $session "alter vlevel dc = 0"
    return $result
}

# CONVERSIONS
# The edge after trim mode is left starts the logic's recharge frame, 11 cycles with the
# switch open and no decision, so the first conversion starts at the edge after it. The
# frame is checked cycle by cycle, since a conversion read in its place would be garbage.
proc converter_tester::leave_trim {} {
    variable session
    variable cycle
    variable mode
    variable recharge_cycles
    pipe::send $session "alter vnoise_gain dc = 0"
    pipe::send $session "alter vlevel dc = 0"
    if {$mode ne "trim"} {
        return
    }
    pipe::send $session "alter vtrim_mode dc = 0"
    set first $cycle
    run $recharge_cycles
    for {set index $first} {$index < $cycle} {incr index} {
        if {[level sample $index] || [level valid $index]} {
            error "converter_tester: sample or valid high in cycle [expr {$index - $first}] of the recharge frame after trim mode"
        }
    }
    set mode convert
}

# Each input ramps over the 1 ns around the edge that starts its conversion, and its code
# is read in cycle 15, where valid is high.
proc converter_tester::convert {inputs_lsb} {
    variable session
    variable cycle
    variable lsb
    variable period
    variable held
    leave_trim
    set codes {}
    set starts {}
    set first $cycle
    foreach input $inputs_lsb {
        set level [expr {$input * $lsb}]
        set now [expr {$cycle * $period - 0.5e-9}]
        pipe::send $session [format "alter @vstep\[pwl\] = \[ 0 %.9g %.9e %.9g %.9e %.9g \]" \
            $held $now $held [expr {$now + 1e-9}] $level]
        set held $level
        set start $cycle
        lappend starts $start
        run 16
        lappend codes [code $start]
    }
    dict create codes $codes starts $starts from [expr {$first * $period}] to [expr {$cycle * $period}]
}

proc converter_tester::code {start} {
    set last [expr {$start + 15}]
    if {![level valid $last] || [level valid [expr {$last - 1}]]} {
        error "converter_tester: valid is not high in cycle 15 alone of the conversion from cycle $start"
    }
    set code 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + [level data$bit $last]}]
    }
    return $code
}

# TONE
# COUNT conversions of the sine that start gave, AMPLITUDE volts differential. Returns the
# codes and each conversion's fall of sample at vdd/2 on the switch pins (s).
proc converter_tester::tone {count amplitude} {
    variable session
    variable cycle
    variable period
    variable vdd
    variable held
    leave_trim
    set now [expr {$cycle * $period - 0.5e-9}]
    pipe::send $session [format "alter @vstep\[pwl\] = \[ 0 %.9g %.9e %.9g %.9e 0 \]" \
        $held $now $held [expr {$now + 1e-9}]]
    set held 0.0
    pipe::send $session "alter vtone_gain dc = $amplitude"
    set codes {}
    set falls {}
    for {set conversion 0} {$conversion < $count} {incr conversion} {
        set start $cycle
        run 16
        lappend codes [code $start]
        set name sample_fall_$conversion
        set reply [pipe::send $session [format "meas tran %s when v(sample)=%.6g fall=1 td=%.9e" \
            $name [expr {$vdd / 2}] [expr {($start + 1) * $period}]]]
        set fall [pipe::value $reply $name]
        if {$fall < ($start + 4) * $period || $fall > ($start + 6) * $period} {
            error "converter_tester: sample fell at [expr {$fall * 1e9}] ns in the conversion from cycle $start"
        }
        lappend falls $fall
    }
    pipe::send $session "alter vtone_gain dc = 0"
    dict create codes $codes falls $falls
}

# FIRST DECISION IN CONVERSION MODE
# A ramp of whole conversions, one a step, read by the first decision alone (data[9]), so
# the comparator decides on the floating top plates after the switch's charge injection.
namespace eval converter_tester::first_decision {}

proc converter_tester::first_decision::ramp {start_mv step_mv count} {
    if {![string is double -strict $start_mv] || ![string is double -strict $step_mv]
            || ![string is integer -strict $count] || $count < 1} {
        error "converter_tester: garbled ramp '$start_mv' '$step_mv' '$count'"
    }
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inputs [expr {($start_mv + $i * $step_mv) * 1e-3 / $::converter_tester::lsb}]
    }
    set decisions {}
    foreach code [dict get [converter_tester::convert $inputs] codes] {
        lappend decisions [expr {$code >= 512 ? 1 : 0}]
    }
    return $decisions
}

# EVALUATION EDGES
proc converter_tester::evaluation_nodes {} {
    set nodes {v(vref) v(vref_pin)}
    foreach side {p n} {
        for {set i 0} {$i < 17} {incr i} {
            lappend nodes v(xcore.b$side$i)
        }
    }
    return $nodes
}

# At every clk fall from cycle 5 to 14 of each conversion, the top-plate error that the
# bottom plates leave (LSB) and the reference's drop from its source (mV). Returns the
# worst of each, sign kept.
proc converter_tester::evaluation_figures {starts} {
    variable session
    variable period
    set errors {}
    set droops {}
    foreach start $starts {
        for {set index [expr {$start + 5}]} {$index <= $start + 14} {incr index} {
            set time [expr {($index + 0.5) * $period + 50e-12}]
            foreach name {vref vref_pin} {
                set $name [read_node $name $time]
            }
            foreach side {p n} {
                set plates_$side {}
                for {set i 0} {$i < 17} {incr i} {
                    lappend plates_$side [read_node xcore.b$side$i $time]
                }
            }
            lappend errors [measure::settling_error_lsb $plates_p $plates_n $vref]
            lappend droops [expr {($vref_pin - $vref) * 1e3}]
        }
    }
    dict create settling_error_lsb [measure::largest_magnitude $errors] \
        vref_droop_mv [measure::largest_magnitude $droops]
}

proc converter_tester::read_node {node time} {
    variable session
    pipe::value [pipe::send $session "meas tran node_level find v($node) at=$time"] node_level
}

# Mean supply and reference power in uW from FROM to TO seconds.
proc converter_tester::power_uw {from to} {
    variable session
    variable vdd
    set supply [pipe::value [pipe::send $session "meas tran supply_current avg i(vsupply) from=$from to=$to"] supply_current]
    set reference [pipe::value [pipe::send $session "meas tran reference_current avg i(vreference) from=$from to=$to"] reference_current]
    dict create supply_uw [measure::drawn_power_uw $supply $vdd] \
        reference_uw [measure::drawn_power_uw $reference [reference_volts $from $to]]
}

# The reference source's own voltage, read back from the run.
proc converter_tester::reference_volts {from to} {
    variable session
    pipe::value [pipe::send $session "meas tran reference_volts avg v(vref_pin) from=$from to=$to"] reference_volts
}

proc converter_tester::stop {} {
    variable session
    pipe::close $session
}

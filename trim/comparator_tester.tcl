source [file join [file dirname [info script]] pipe.tcl]
source [file join [file dirname [info script]] testers.tcl]

namespace eval comparator_tester {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 31.25e-9
    variable session {}
    variable cycle 0                   ;# next clock cycle to run
    variable vdd 1.8
    variable noise 0.0                 ;# input noise sigma, V
    # A largest time step of 1 ns in place of 0.2 ns cut a cycle's cost by 22 to 29% and
    # moved no trip point by more than half a fine step (0.025 mV) on mismatch samples.
    variable step 1n
    # At reltol=1e-4 the time steps that a decision leaves behind move the next trip point:
    # at ss_cold the rising and falling fine ramps split by up to 2 mV. At 1e-5 they agree
    # within one 0.05 mV step, and 1e-6 moves the trip point by under 0.05 mV more.
    variable simulator_options reltol=1e-5
}

# Options: -noise_mv SIGMA (seeded input noise, rms), -planted_mv OFFSET (a source in series
# with the input), -extra LINES (added to the deck, for tests), -save VECTORS (kept besides
# v(comp)).
proc comparator_tester::start {folder header netlist vdd args} {
    variable root
    variable period
    variable session
    variable cycle
    set ::comparator_tester::vdd $vdd
    set options [dict merge {-noise_mv 0.0 -planted_mv 0.0 -extra {} -save {}} $args]
    file mkdir $folder
    set deck [file join $folder comparator_tester.cir]
    set channel [open $deck w]
    puts $channel "* comparator trim tester"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include [file join $root benches comparator_fixture.spice]"
    puts $channel [string map [list @PERIOD@ $period @PLANTED@ [dict get $options -planted_mv] \
        @NOISE@ [expr {[dict get $options -noise_mv] * 1e-3}] @TRIM_PINS@ [testers::trim_sources sign mag]] {
* SUPPLY
vsupply vdd 0 {vdd}

* INPUT GENERATOR
* The differential input is start + slope * (time - t0) + noise, set between windows by
* altering the three control sources. The noise holds one value a cycle and changes
* while the comparator is in reset.
vramp_start ramp_start 0 dc 0
vramp_slope ramp_slope 0 dc 0
vramp_t0 ramp_t0 0 dc 0
vnoise_unit noise_unit 0 dc 0 trrandom(2 @PERIOD@ {@PERIOD@/4} 1 0)
vnoise_gain noise_gain 0 dc 0
vplanted planted 0 dc {@PLANTED@*1e-3}
bdifference difference 0 v = v(ramp_start) + v(ramp_slope) * (time - v(ramp_t0)) + v(noise_unit) * v(noise_gain) + v(planted)
bsource_p inp_drv 0 v = {vcm} + v(difference) / 2
bsource_n inn_drv 0 v = {vcm} - v(difference) / 2

* CLOCK
* High in the first half of each cycle, so the comparator evaluates in the second half.
vclock clk_drv 0 pulse({vdd} 0 {@PERIOD@/2} 100p 100p {@PERIOD@/2-100p} @PERIOD@)

* TRIM PINS
@TRIM_PINS@

xbench inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd 0 comparator_fixture
}]
    puts $channel [dict get $options -extra]
    puts $channel ".end"
    close $channel
    set session [pipe::open $deck $folder]
    pipe::send $session "save v(comp) [dict get $options -save]"
    set ::comparator_tester::noise [expr {[dict get $options -noise_mv] * 1e-3}]
    set cycle 0

    # Two cycles to leave the power-up state of the latches.
    pipe::send $session "stop when time > [expr {2 * $period + 0.5e-9}]"
    variable step
    variable simulator_options
    if {$simulator_options ne {}} {
        pipe::send $session "option $simulator_options"
    }
    pipe::send $session "tran $step 10m"
    set cycle 2
}

proc comparator_tester::set_code {code} {
    variable session
    variable vdd
    testers::set_code comparator_tester $session $vdd $code
}

# Runs COUNT cycles and reads each decision just before the rising edge that ends its cycle.
proc comparator_tester::run {count} {
    variable session
    variable period
    variable cycle
    variable vdd
    set first $cycle
    set last [expr {$cycle + $count}]
    testers::resume_until comparator_tester $session [expr {$last * $period + 0.5e-9}] $last
    set decisions {}
    for {set index $first} {$index < $last} {incr index} {
        set time [expr {($index + 1) * $period - 0.3e-9}]
        set value [pipe::value [pipe::send $session "meas tran decision find v(comp) at=$time"] decision]
        lappend decisions [expr {$value > $vdd / 2 ? 1 : 0}]
    }
    set cycle $last
    return $decisions
}

proc comparator_tester::decisions {count} {
    variable session
    variable noise
    pipe::send $session "alter vnoise_gain dc = $noise"
    pipe::send $session "alter vramp_start dc = 0"
    pipe::send $session "alter vramp_slope dc = 0"
    run $count
}

# A ramp of COUNT decisions with the noise off, START_MV at the first decision and STEP_MV
# more at each one. The ramp value at the middle of a cycle (the clock's fall) is the one the
# decision sees.
proc comparator_tester::ramp {start_mv step_mv count} {
    variable session
    variable period
    variable cycle
    pipe::send $session "alter vnoise_gain dc = 0"
    pipe::send $session "alter vramp_start dc = [expr {$start_mv * 1e-3}]"
    pipe::send $session "alter vramp_slope dc = [expr {$step_mv * 1e-3 / $period}]"
    pipe::send $session "alter vramp_t0 dc = [expr {($cycle + 0.5) * $period}]"
    set decisions [run $count]
    pipe::send $session "alter vramp_slope dc = 0"
    return $decisions
}

# A planted offset in series with the input, for tests.
proc comparator_tester::plant {offset_mv} {
    variable session
    pipe::send $session "alter vplanted dc = [expr {$offset_mv * 1e-3}]"
}

proc comparator_tester::stop {} {
    variable session
    pipe::close $session
}

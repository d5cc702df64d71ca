set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim measure.tcl]
source [file join $root trim noise.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}

if {[catch {
    set sigma [noise::sigma_mv [file join $env(SIGNOFF_DIR) noise] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    puts [format "vote_noise_mv = %.4f" $sigma]

    comparator_tester::start [file join $env(SIGNOFF_DIR) tester] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) -noise_mv $sigma
    set result [trim::search comparator_tester]
    set code [dict get $result code]
    puts "trim_code = $code"
    dict for {voted share} [dict get $result shares] {
        puts [format "share_code_%s = %.3f" [string map {- m} $voted] $share]
    }

    # RAMPS
    # A trimmed part sits within a trim step (under 2 mV) and an untrimmed one within 20 mV
    # (about six sigma), so the coarse ramps start at 4 and 20 mV and widen to 60 mV only on
    # a miss.
    comparator_tester::set_code $code
    set after [measure::offset_narrow_first comparator_tester 4.0 60.0]
    comparator_tester::set_code 0
    set before [measure::offset_narrow_first comparator_tester 20.0 60.0]
    comparator_tester::stop
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts [format "offset_after_mv = %.3f" [dict get $after trip_mv]]
puts [format "offset_before_mv = %.3f" [dict get $before trip_mv]]
puts [format "hysteresis_after_mv = %.3f" [dict get $after hysteresis_mv]]
puts [format "hysteresis_before_mv = %.3f" [dict get $before hysteresis_mv]]

# Trip point of every signed trim code by rising ramps on the comparator bench.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trimrange: $name is not set"
        exit 1
    }
}

set step_mv 0.1
set window 50                          ;# 5 mV a code
set below_mv 1.0
set chunk 10                           ;# decisions a run; a window stops after the chunk that trips

if {[catch {
    comparator_tester::start [file join $env(SIGNOFF_DIR) trimrange] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)

    # COARSE START AT -31
    comparator_tester::set_code -31
    set previous [measure::trip_up_chunked comparator_tester -100.0 1.0 201 20]

    # ONE WINDOW A CODE
    # Each window starts below the previous trip point, so a code whose trip point is lower
    # shows as a negative step. A window that starts already tripped moves down by its
    # own width, up to three times, so that a step back of up to 16 mV is still measured.
    set trips [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        comparator_tester::set_code $code
        set start [expr {$previous - $below_mv}]
        for {set try 0} {1} {incr try} {
            if {![catch {measure::trip_up_chunked comparator_tester $start $step_mv $window $chunk} trip]} {
                break
            }
            if {$try == 3 || ![string match "*starts already tripped*" $trip]} {
                error "code $code: $trip"
            }
            set start [expr {$start - $window * $step_mv}]
        }
        dict set trips $code $trip
        set previous $trip
        puts [format "trip_code_%s_mv = %.3f" [string map {- m} $code] $trip]
    }
    comparator_tester::stop
} message]} {
    puts stderr "trimrange: $message"
    exit 1
}

set figures [measure::trim_figures $trips]
foreach name {range_up_mv range_down_mv step_max_mv step_min_mv} {
    puts [format "%s = %.3f" $name [dict get $figures $name]]
}
puts "step_max_code = [dict get $figures step_max_code]"
puts "step_min_code = [dict get $figures step_min_code]"

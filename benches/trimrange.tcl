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
set below_mv 0.5                       ;# a trim step is predicted from the last to within about 0.5 mV
set back_mv 2.0
set chunk 3                            ;# decisions a run; a window stops after the chunk that trips

if {[catch {
    comparator_tester::start [file join $env(SIGNOFF_DIR) trimrange] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)

    # COARSE START AT -31
    # Code -31 trips the trim range below the offset, 30 to 45 mV down, so the coarse ramp
    # starts at -60 mV, and at -150 mV when that start is already tripped.
    comparator_tester::set_code -31
    if {[catch {measure::trip_chunked comparator_tester up -60.0 1.0 121 5} previous]} {
        if {![string match "*starts already tripped*" $previous]} {
            error "code -31: $previous"
        }
        set previous [measure::trip_chunked comparator_tester up -150.0 1.0 211 5]
    }

    # ONE WINDOW A CODE
    # Each window starts 0.5 mV below the trip point that the last rising step predicts. A
    # window that starts already tripped moves down 2 mV at a time, up to eight times, so
    # that a step back of up to 15 mV is still measured as a negative step.
    set trips [dict create]
    set predicted 0.0
    for {set code -31} {$code <= 31} {incr code} {
        comparator_tester::set_code $code
        set start [expr {$previous + $predicted - $below_mv}]
        for {set try 0} {1} {incr try} {
            if {![catch {measure::trip_chunked comparator_tester up $start $step_mv $window $chunk} trip]} {
                break
            }
            if {$try == 8 || ![string match "*starts already tripped*" $trip]} {
                error "code $code: $trip"
            }
            set start [expr {$start - $back_mv}]
        }
        dict set trips $code $trip
        # A step back predicts nothing about the next step, so only a rising one is used.
        if {$code > -31} {
            set predicted [expr {max(0.0, $trip - $previous)}]
        }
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

namespace eval sampling {}

# Held samples from a log: one "held_K = VALUE" line for each K from 0 to count - 1.
proc sampling::read_record {text count} {
    set values [lrepeat $count {}]
    foreach line [split $text \n] {
        if {![regexp {^held_(\d+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            continue
        }
        if {$index >= $count} {
            error "held_$index is beyond the $count samples of the record"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 10}} sane] || !$sane} {
            error "held_$index is not a voltage: $value"
        }
        if {[lindex $values $index] ne {}} {
            error "held_$index appears twice"
        }
        lset values $index $value
    }
    set missing [lsearch -all -exact $values {}]
    if {[llength $missing]} {
        error "the record has no held_[lindex $missing 0] ([llength $missing] of $count samples missing)"
    }
    return $values
}

# Differences of the held samples from offset + amplitude sin(2 pi frequency (time + instant)
# + phase), with the instant the only unknown.
proc sampling::errors {times values tone instant} {
    dict with tone {}
    set pi [expr {acos(-1)}]
    lmap time $times value $values {
        expr {$value - $offset - $amplitude * sin(2 * $pi * $frequency * ($time + $instant) + $phase)}
    }
}

proc sampling::squares {times values tone instant} {
    set sum 0.0
    foreach error [sampling::errors $times $values $tone $instant] {
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# The one instant that fits the record best in least squares, searched over +-span, and
# the largest error there. A tone near Nyquist repeats within a period, so the search
# stays within span of zero, which must be well under half the tone's period.
proc sampling::fit {times values tone {span 20e-9}} {
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        error "a fit needs four or more samples with their times"
    }
    foreach key {amplitude frequency phase offset} {
        if {![dict exists $tone $key]} {
            error "the tone has no $key"
        }
    }
    if {$span >= 0.25 / [dict get $tone frequency]} {
        error "a search of +-$span s does not fit in a quarter period of the tone"
    }

    # COARSE GRID
    set steps 400
    set best {}
    for {set step 0} {$step <= $steps} {incr step} {
        set instant [expr {-$span + 2.0 * $span * $step / $steps}]
        set sum [sampling::squares $times $values $tone $instant]
        if {$best eq {} || $sum < [lindex $best 1]} {
            set best [list $instant $sum]
        }
    }

    # GOLDEN SECTION
    set width [expr {2.0 * $span / $steps}]
    set low [expr {[lindex $best 0] - $width}]
    set high [expr {[lindex $best 0] + $width}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    while {$high - $low > 1e-15} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[sampling::squares $times $values $tone $left] < [sampling::squares $times $values $tone $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set instant [expr {($low + $high) / 2}]
    if {abs($instant) > $span - $width} {
        error [format "the best instant %.3g s lies at the edge of the search" $instant]
    }

    set errors [sampling::errors $times $values $tone $instant]
    set worst 0.0
    set at 0
    foreach error $errors index [lsearch -all [lrepeat [llength $errors] x] x] {
        if {abs($error) > abs($worst)} {
            set worst $error
            set at $index
        }
    }
    dict create instant $instant errors $errors worst $worst worst_index $at
}

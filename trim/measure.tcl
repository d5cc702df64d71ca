namespace eval measure {}

proc measure::check_window {inputs decisions} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $decisions]} {
        error "measure: a window needs two or more inputs and one decision each ([llength $inputs] inputs, [llength $decisions] decisions)"
    }
    foreach value $inputs decision $decisions {
        if {![string is double -strict $value] || $decision ni {0 1}} {
            error "measure: garbled window entry '$value' '$decision'"
        }
    }
}

# Rising ramp: the trip point lies between the last low decision and the first high one.
proc measure::trip_up {inputs decisions} {
    check_window $inputs $decisions
    if {[lindex $decisions 0] == 1} {
        error "measure: the rising window starts already tripped at [lindex $inputs 0]"
    }
    set index [lsearch -exact $decisions 1]
    if {$index < 0} {
        error "measure: the rising window never trips up to [lindex $inputs end]"
    }
    expr {([lindex $inputs $index-1] + [lindex $inputs $index]) / 2.0}
}

# Falling ramp: between the last high decision and the first low one.
proc measure::trip_down {inputs decisions} {
    check_window $inputs $decisions
    if {[lindex $decisions 0] == 0} {
        error "measure: the falling window starts already tripped at [lindex $inputs 0]"
    }
    set index [lsearch -exact $decisions 0]
    if {$index < 0} {
        error "measure: the falling window never trips down to [lindex $inputs end]"
    }
    expr {([lindex $inputs $index-1] + [lindex $inputs $index]) / 2.0}
}

proc measure::ramp_inputs {start step count} {
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inputs [expr {$start + $i * $step}]
    }
    return $inputs
}

# One fine ramp of 61 decisions at 0.05 mV from START, up or down, stopped after the
# chunk that trips. A window that starts tripped or never trips moves by half its width,
# up to three times; any other failure ends the ramp.
proc measure::fine_ramp {tester direction start chunk} {
    set step [expr {$direction eq "up" ? 0.05 : -0.05}]
    for {set try 0} {1} {incr try} {
        if {![catch {trip_chunked $tester $direction $start $step 61 $chunk} trip]} {
            return $trip
        }
        if {$try == 3} {
            error $trip
        }
        if {[string match "*starts already tripped*" $trip]} {
            set start [expr {$start - 30 * $step}]
        } elseif {[string match "*never trips*" $trip]} {
            set start [expr {$start + 30 * $step}]
        } else {
            error $trip
        }
    }
}

# Ramp of up to COUNT decisions from START_MV, STEP_MV a decision, run CHUNK decisions at a
# time and stopped after the chunk that trips: a rising ramp (DIRECTION up) at its first
# high decision, a falling one (down) at its first low one. Each chunk carries the ramp on
# from where the last one ended. Returns the trip point, as trip_up or trip_down gives it
# for the whole window.
proc measure::trip_chunked {tester direction start_mv step_mv count chunk} {
    if {![string is integer -strict $chunk] || $chunk < 1 || ![string is integer -strict $count] || $count < 2} {
        error "measure: chunk '$chunk' and count '$count' must be whole numbers, at least 1 and 2"
    }
    if {$direction ni {up down}} {
        error "measure: direction '$direction' is neither up nor down"
    }
    set tripped [expr {$direction eq "up" ? 1 : 0}]
    set inputs {}
    set decisions {}
    # The first run takes two decisions at least, so that a window always has two.
    set size [expr {min($count, max($chunk, 2))}]
    while {1} {
        set first [expr {$start_mv + [llength $decisions] * $step_mv}]
        set new [${tester}::ramp $first $step_mv $size]
        lappend inputs {*}[ramp_inputs $first $step_mv $size]
        lappend decisions {*}$new
        check_window $inputs $decisions
        if {[lsearch -exact $decisions $tripped] >= 0 || [llength $decisions] == $count} break
        set size [expr {min($chunk, $count - [llength $decisions])}]
    }
    trip_$direction $inputs $decisions
}

# Coarse rising ramp at 1 mV a decision, then fine ramps at 0.05 mV a decision, the rising
# one from 0.75 mV below the coarse trip point and the falling one from 0.5 mV above the
# rising one's, each stopped after the chunk of CHUNK decisions that trips. The tester
# command is "ramp START_MV STEP_MV COUNT" and returns the decisions. Returns a dict of
# trip_mv (mean of the fine ramps), hysteresis_mv and coarse_mv.
proc measure::offset_by_ramps {tester {limit_mv 60.0} {chunk 5}} {
    set count [expr {int(round(2 * $limit_mv)) + 1}]
    set coarse [trip_chunked $tester up [expr {-$limit_mv}] 1.0 $count $chunk]

    # The coarse trip point is the middle of a 1 mV step, so the rising fine ramp takes 5 to
    # 25 low decisions before it trips, and the falling one about 10 high ones plus the
    # hysteresis. A window that starts already tripped, or never trips (a coarse ramp
    # thrown off by a noise burst, a hysteresis over 0.5 mV), moves by its half width.
    set up [fine_ramp $tester up [expr {$coarse - 0.75}] $chunk]
    set down [fine_ramp $tester down [expr {$up + 0.5}] $chunk]
    dict create trip_mv [expr {($up + $down) / 2.0}] hysteresis_mv [expr {$up - $down}] coarse_mv $coarse
}

# Offset ramps over +-NARROW mV, and over +-WIDE mV only when a window of the narrow run
# starts tripped or never trips. Any other failure, an ngspice error among them, ends it.
proc measure::offset_narrow_first {tester narrow_mv wide_mv {chunk 5}} {
    if {![catch {offset_by_ramps $tester $narrow_mv $chunk} result]} {
        return $result
    }
    if {![string match "*starts already tripped*" $result] && ![string match "*never trips*" $result]} {
        error $result
    }
    offset_by_ramps $tester $wide_mv $chunk
}

# Trim figures from the trip point of every signed code (a dict code -> trip point, mV).
proc measure::trim_figures {trips} {
    for {set code -31} {$code <= 31} {incr code} {
        if {![dict exists $trips $code]} {
            error "measure: no trip point for code $code"
        }
    }
    set step_max -inf
    set step_min inf
    for {set code -31} {$code < 31} {incr code} {
        set step [expr {[dict get $trips [expr {$code + 1}]] - [dict get $trips $code]}]
        if {$step > $step_max} {set step_max $step; set code_max $code}
        if {$step < $step_min} {set step_min $step; set code_min $code}
    }
    dict create \
        range_up_mv [expr {[dict get $trips 31] - [dict get $trips 0]}] \
        range_down_mv [expr {[dict get $trips 0] - [dict get $trips -31]}] \
        step_max_mv $step_max step_max_code $code_max \
        step_min_mv $step_min step_min_code $code_min
}

# CONVERTER FIGURES
# A finite number; Tcl's double check lets NaN and Inf through.
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Code k covers inputs from k - 512 to k - 511 LSB.
proc measure::ideal_code {input_lsb} {
    if {![string is double -strict $input_lsb]} {
        error "measure: garbled input '$input_lsb'"
    }
    expr {min(1023, max(0, int(floor($input_lsb)) + 512))}
}

proc measure::code_error {inputs_lsb codes} {
    if {[llength $inputs_lsb] == 0 || [llength $inputs_lsb] != [llength $codes]} {
        error "measure: [llength $inputs_lsb] inputs and [llength $codes] codes"
    }
    set worst 0
    foreach input $inputs_lsb code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "measure: garbled code '$code'"
        }
        set worst [expr {max($worst, abs($code - [ideal_code $input]))}]
    }
    return $worst
}

# Top-plate parasitic from two AC runs: the total capacitance at each top plate, and the
# share of a vref swing that reaches it through the 256 units that start at vref.
proc measure::top_plate_parasitics {total_p total_n gain_p gain_n} {
    foreach value [list $total_p $total_n $gain_p $gain_n] {
        if {![finite $value] || $value <= 0} {
            error "measure: garbled capacitance or gain '$value'"
        }
    }
    if {$gain_p >= 1 || $gain_n >= 1} {
        error "measure: a coupling gain of 1 or more ($gain_p, $gain_n)"
    }
    set unit_p [expr {$gain_p * $total_p / 256.0}]
    set unit_n [expr {$gain_n * $total_n / 256.0}]
    set cp_p [expr {$total_p - 511 * $unit_p}]
    set cp_n [expr {$total_n - 511 * $unit_n}]
    dict create unit_cap_ff [expr {($unit_p + $unit_n) / 2 * 1e15}] \
        cp_p_ff [expr {$cp_p * 1e15}] cp_n_ff [expr {$cp_n * 1e15}] \
        cp_p_units [expr {$cp_p / $unit_p}] cp_n_units [expr {$cp_n / $unit_n}]
}

# ARRAY LINEARITY
# DNL (LSB) over codes 1 to 1022 from each side's 17 bottom-plate node capacitances and
# its whole top-plate capacitance (nodes and parasitic), all in one unit. The decisions
# switch the plates as sar_logic does from PLATE_START. A code's bin lies above every
# threshold that it decided 1 on and below every one that it decided 0 on, and is empty
# where those cross, so a non-monotonic step reads as a missing code. The LSB is the mean
# bin of codes 1 to 1022. Returns dnl_lsb (the largest magnitude), dnl_signed_lsb,
# dnl_code (the first code that has it) and lsb_vref.
proc measure::array_dnl {nodes_p total_p nodes_n total_n} {
    set shares [dict create]
    foreach side {p n} nodes [list $nodes_p $nodes_n] total [list $total_p $total_n] {
        if {[llength $nodes] != 17} {
            error "measure: [llength $nodes] bottom-plate nodes on side $side, expected 17"
        }
        if {![finite $total] || $total <= 0} {
            error "measure: garbled top-plate capacitance '$total' on side $side"
        }
        set sum 0.0
        set node 0
        foreach value $nodes {
            if {![finite $value] || $value <= 0} {
                error "measure: garbled capacitance '$value' of node $node on side $side"
            }
            set sum [expr {$sum + $value}]
            incr node
        }
        if {$sum > $total} {
            error "measure: the nodes of side $side add up to more than its whole top plate ($sum of $total)"
        }
        dict set shares $side [lmap value $nodes {expr {double($value) / $total}}]
    }
    set p [dict get $shares p]
    set n [dict get $shares n]

    # DECISION STEPS
    # How far x + D falls on a 1 and rises on a 0, in units of vref. A 1 takes P's node 2g
    # to vss and N's node 2g+1 to vref, a 0 takes N's node 2g to vss and P's node 2g+1 to
    # vref. The ninth decision takes one side's single unit to vss, and the tenth none.
    set falls {}
    set rises {}
    for {set group 0} {$group < 8} {incr group} {
        set even [expr {2 * $group}]
        set odd [expr {2 * $group + 1}]
        lappend falls [expr {[lindex $p $even] + [lindex $n $odd]}]
        lappend rises [expr {[lindex $p $odd] + [lindex $n $even]}]
    }
    lappend falls [lindex $p 16] 0.0
    lappend rises [lindex $n 16] 0.0

    # BINS
    # A decision is 1 where x is above the threshold -D.
    set widths {}
    for {set code 1} {$code < 1023} {incr code} {
        set level 0.0
        set above {}
        set below {}
        for {set decision 0} {$decision < 10} {incr decision} {
            if {($code >> (9 - $decision)) & 1} {
                lappend above [expr {-$level}]
                set level [expr {$level - [lindex $falls $decision]}]
            } else {
                lappend below [expr {-$level}]
                set level [expr {$level + [lindex $rises $decision]}]
            }
        }
        set width [expr {[tcl::mathfunc::min {*}$below] - [tcl::mathfunc::max {*}$above]}]
        lappend widths [expr {max(0.0, $width)}]
    }
    set lsb [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
    if {$lsb <= 0} {
        error "measure: every code from 1 to 1022 is missing"
    }

    set worst 0.0
    set worst_code 1
    set code 1
    foreach width $widths {
        set dnl [expr {$width / $lsb - 1}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
        incr code
    }
    dict create dnl_lsb [expr {abs($worst)}] dnl_signed_lsb $worst dnl_code $worst_code lsb_vref $lsb
}

# Power drawn from a supply whose source current is CURRENT (negative while it delivers).
proc measure::drawn_power_uw {current volts} {
    if {![finite $current] || ![finite $volts]} {
        error "measure: garbled current '$current' or voltage '$volts'"
    }
    if {$current > 0} {
        error "measure: the supply at $volts V absorbs power ($current A)"
    }
    expr {-$current * $volts * 1e6}
}

# EVALUATION EDGES
# Units on the bottom-plate nodes b0 to b16 of one side.
proc measure::plate_units {} {
    list 128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1 1
}

# Differential top-plate error, in LSB, that the bottom plates of both sides leave at one
# evaluation edge. Each plate counts against the rail that it is nearer, vss or the local
# vref, so the figure is the driver's settling alone and leaves the reference's droop out.
proc measure::settling_error_lsb {plates_p plates_n vref} {
    if {![finite $vref] || $vref <= 0} {
        error "measure: garbled reference '$vref'"
    }
    set sums {}
    foreach plates [list $plates_p $plates_n] {
        if {[llength $plates] != 17} {
            error "measure: [llength $plates] bottom plates, expected 17"
        }
        set sum 0.0
        foreach volts $plates units [plate_units] {
            if {![finite $volts]} {
                error "measure: garbled bottom-plate voltage '$volts'"
            }
            set target [expr {$volts > $vref / 2 ? $vref : 0.0}]
            set sum [expr {$sum + $units * ($volts - $target)}]
        }
        lappend sums $sum
    }
    set lsb [expr {2.0 * $vref / 1024}]
    expr {([lindex $sums 0] - [lindex $sums 1]) / 511.0 / $lsb}
}

# The value of largest magnitude, sign kept.
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "measure: no values to take the largest of"
    }
    set worst 0.0
    foreach value $values {
        if {![finite $value]} {
            error "measure: garbled value '$value'"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

namespace eval fit {
    variable nodes 17
    variable bits 5
}

proc fit::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc fit::check_points {xs ys least} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae and [llength $ys] values"
    }
    if {[llength $xs] < $least} {
        error "fit: [llength $xs] points, at least $least are needed"
    }
    foreach x $xs y $ys {
        if {![finite $x] || ![finite $y]} {
            error "fit: garbled point '$x' '$y'"
        }
    }
}

# LEAST SQUARES
# Coefficients c0 c1 ... of c0 + c1 x + c2 x^2 ..., from the normal equations by Gaussian
# elimination with partial pivoting. The degrees here are low and x is centred by the
# caller, so the normal equations stay well conditioned.
proc fit::polynomial {xs ys degree} {
    set size [expr {$degree + 1}]
    check_points $xs $ys $size
    if {[llength [lsort -unique -real $xs]] < $size} {
        error "fit: [llength [lsort -unique -real $xs]] distinct abscissae for degree $degree"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # ELIMINATION
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "fit: the points do not fix a polynomial of degree $degree"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# DECISION TIME
# t = t0 + tau_latch ln(vdd / overdrive), a straight line in ln(vdd / overdrive).
proc fit::decision_time {overdrives_mv times_ns vdd} {
    check_points $overdrives_mv $times_ns 4
    if {![finite $vdd] || $vdd <= 0} {
        error "fit: garbled supply '$vdd'"
    }
    set xs {}
    foreach overdrive $overdrives_mv time $times_ns {
        if {$overdrive <= 0 || $time <= 0} {
            error "fit: an overdrive or a decision time that is not positive ($overdrive mV, $time ns)"
        }
        lappend xs [expr {log($vdd / ($overdrive * 1e-3))}]
    }
    lassign [polynomial $xs $times_ns 1] t0 tau
    if {$tau <= 0} {
        error "fit: the decision time does not grow as the overdrive falls (tau_latch $tau ns)"
    }
    dict create t0_ns $t0 tau_latch_ns $tau
}

# SWITCH
# R_on = ron0 + ron1 (v - vcm) + ron2 (v - vcm)^2 over the input levels.
proc fit::switch_resistance {levels_v ron_ohm vcm} {
    check_points $levels_v $ron_ohm 5
    foreach value $ron_ohm {
        if {$value <= 0} {
            error "fit: an on-resistance that is not positive ($value ohm)"
        }
    }
    set xs [lmap level $levels_v {expr {$level - $vcm}}]
    lassign [polynomial $xs $ron_ohm 2] ron0 ron1 ron2
    dict create ron0_ohm $ron0 ron1_ohm_per_v $ron1 ron2_ohm_per_v2 $ron2
}

# SAMPLING INSTANT
# One side's switch opening at each level is the instant that the ramps read plus the
# model's own lag in track at that level, so that the model holds the input that the
# transistors held. The deck's lag is about 0.23 ns longer than the model's
# (R_source + R_on) C_total at tt, because the source also charges about 1.2 pF on the
# switch's input side (the boost network through MN9 in track), which the model's track
# leaves out. The model interpolates between the five levels, taken from vcm.
proc fit::sampling_instant {levels_v instant_ns lag_ns vcm side} {
    check_points $levels_v $instant_ns 5
    check_points $levels_v $lag_ns 5
    if {[llength $levels_v] != 5} {
        error "fit: [llength $levels_v] sampling levels, the model takes 5"
    }
    if {![finite $vcm]} {
        error "fit: garbled vcm '$vcm'"
    }
    if {$side ni {p n}} {
        error "fit: no side '$side', the sides are p and n"
    }
    set figures [dict create]
    set last {}
    set index 0
    foreach level $levels_v instant $instant_ns lag $lag_ns {
        if {$last ne {} && $level <= $last} {
            error "fit: the sampling levels do not rise ($last then $level V)"
        }
        if {$lag <= 0} {
            error "fit: a lag in track that is not positive ($lag ns)"
        }
        set opening [expr {$instant + $lag}]
        if {abs($opening) >= 30.0} {
            error "fit: the switch opens [format %.2f $opening] ns from the fall of sample, past the DAC's first step"
        }
        dict set figures instant_level${index}_v [expr {$level - $vcm}]
        dict set figures instant_$side${index}_ns $opening
        set last $level
        incr index
    }
    return $figures
}

# The model's lag in track (ns) at each level of one side: (R_source + R_on(level)) times
# the side's whole capacitance, from the model's parameters.
proc fit::track_lags {parameters levels_v vcm side} {
    set names [list r_source_ohm ron0_ohm ron1_ohm_per_v ron2_ohm_per_v2 cp_${side}_ff]
    for {set node 0} {$node < 17} {incr node} {
        lappend names cap_$side${node}_ff
    }
    foreach name $names {
        if {![dict exists $parameters $name] || ![finite [dict get $parameters $name]]} {
            error "fit: no $name for the lag in track"
        }
    }
    set total [dict get $parameters cp_${side}_ff]
    for {set node 0} {$node < 17} {incr node} {
        set total [expr {$total + [dict get $parameters cap_$side${node}_ff]}]
    }
    lmap level $levels_v {
        set x [expr {$level - $vcm}]
        set ron [expr {[dict get $parameters ron0_ohm] + [dict get $parameters ron1_ohm_per_v] * $x
            + [dict get $parameters ron2_ohm_per_v2] * $x * $x}]
        expr {([dict get $parameters r_source_ohm] + $ron) * $total * 1e-6}
    }
}

# CAPACITOR ARRAY
# Each side's whole top-plate capacitance (F) and the share of a swing on each bottom-plate
# node that reaches the top plate. Every node's capacitance is its share of the whole, and
# the parasitic is what the nodes leave.
proc fit::capacitances {total_p total_n gains_p gains_n} {
    variable nodes
    set figures [dict create]
    foreach side {p n} total [list $total_p $total_n] gains [list $gains_p $gains_n] {
        if {![finite $total] || $total <= 0} {
            error "fit: garbled total capacitance '$total' on side $side"
        }
        if {[llength $gains] != $nodes} {
            error "fit: [llength $gains] coupling gains on side $side, expected $nodes"
        }
        set sum 0.0
        for {set node 0} {$node < $nodes} {incr node} {
            set gain [lindex $gains $node]
            if {![finite $gain] || $gain <= 0 || $gain >= 1} {
                error "fit: coupling gain '$gain' of node $node on side $side is not between 0 and 1"
            }
            set capacitance [expr {$gain * $total * 1e15}]
            dict set figures cap_$side${node}_ff $capacitance
            set sum [expr {$sum + $capacitance}]
        }
        set parasitic [expr {$total * 1e15 - $sum}]
        if {$parasitic < 0} {
            error "fit: the nodes of side $side add up to more than the whole top plate ($sum fF of [expr {$total * 1e15}])"
        }
        dict set figures cp_${side}_ff $parasitic
    }
    return $figures
}

# TRIM
# Trip points (mV) at code 0 and at the codes that set one bit of either sign. The model's
# offset is the trip point's negative, and each step is how far its bit moves the trip point.
proc fit::trim_steps {trips} {
    variable bits
    set codes {0}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend codes [expr {1 << $bit}] [expr {-(1 << $bit)}]
    }
    foreach code $codes {
        if {![dict exists $trips $code]} {
            error "fit: no trip point at code $code"
        }
        if {![finite [dict get $trips $code]]} {
            error "fit: garbled trip point '[dict get $trips $code]' at code $code"
        }
    }
    set zero [dict get $trips 0]
    set figures [dict create offset0_mv [expr {-$zero}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set figures step_up${bit}_mv [expr {[dict get $trips [expr {1 << $bit}]] - $zero}]
        dict set figures step_down${bit}_mv [expr {$zero - [dict get $trips [expr {-(1 << $bit)}]]}]
    }
    return $figures
}

# PARAMETER FILE
# The model reads "name value" lines and stops on a name that it does not know.
proc fit::write_parameters {file figures} {
    set channel [open $file w]
    dict for {name value} $figures {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![finite $value]} {
            close $channel
            error "fit: garbled parameter '$name' '$value'"
        }
        puts $channel "$name $value"
    }
    close $channel
    return $file
}

# AGREEMENT
# Largest |model code - transistor code| over the same inputs.
proc fit::agreement {model_codes transistor_codes} {
    if {[llength $model_codes] == 0 || [llength $model_codes] != [llength $transistor_codes]} {
        error "fit: [llength $model_codes] model codes and [llength $transistor_codes] transistor codes"
    }
    set worst 0
    foreach model $model_codes transistor $transistor_codes {
        foreach code [list $model $transistor] {
            if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                error "fit: garbled code '$code'"
            }
        }
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}

# TONE AT ONE INSTANT
# The codes of a tone against the tone A sin(2 pi f t) sampled at one instant after each
# conversion's fall of sample, with an offset. The instant and offset are those of least
# squares, found on a 0.05 ns grid over 40 ns either side and then to 1 ps. Returns them
# and each code's error (LSB), code centre less tone.
proc fit::tone_instant {codes falls_s amplitude frequency lsb} {
    if {[llength $codes] < 4 || [llength $codes] != [llength $falls_s]} {
        error "fit: [llength $codes] codes and [llength $falls_s] sampling edges of a tone"
    }
    foreach value [list $amplitude $frequency $lsb] {
        if {![finite $value] || $value <= 0} {
            error "fit: garbled tone figure '$value'"
        }
    }
    set centres {}
    foreach code $codes fall $falls_s {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "fit: garbled code '$code'"
        }
        if {![finite $fall]} {
            error "fit: garbled sampling edge '$fall'"
        }
        lappend centres [expr {$code - 511.5}]
    }
    set best {}
    foreach {from to step} {-40.0 40.0 0.05 0 0 0.001} {
        if {$step == 0.001} {
            set from [expr {[dict get $best instant_ns] - 0.05}]
            set to [expr {[dict get $best instant_ns] + 0.05}]
        }
        for {set instant $from} {$instant <= $to + 1e-9} {set instant [expr {$instant + $step}]} {
            set errors {}
            foreach centre $centres fall $falls_s {
                set tone [expr {$amplitude * sin(2 * acos(-1) * $frequency * ($fall + $instant * 1e-9)) / $lsb}]
                lappend errors [expr {$centre - $tone}]
            }
            set offset [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
            set squares 0.0
            foreach error $errors {
                set squares [expr {$squares + ($error - $offset) ** 2}]
            }
            if {$best eq {} || $squares < [dict get $best squares]} {
                set best [dict create instant_ns $instant offset_lsb $offset squares $squares \
                    errors_lsb [lmap error $errors {expr {$error - $offset}}]]
            }
        }
    }
    set worst 0.0
    foreach error [dict get $best errors_lsb] {
        set worst [expr {max($worst, abs($error))}]
    }
    dict set best worst_lsb $worst
    dict remove $best squares
}

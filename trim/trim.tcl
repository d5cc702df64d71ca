namespace eval trim {
    variable votes 25                  ;# decisions a vote, odd so that a majority always exists
    variable tie_rounds 1              ;# extra votes at both neighbours before a tie is settled
}

# A tester is a namespace with set_code SIGNED_CODE and decisions COUNT, which returns COUNT
# decisions (1 when inp was found above inn) with the inputs shorted to vcm.
proc trim::share {tester code count} {
    ${tester}::set_code $code
    set decisions [${tester}::decisions $count]
    if {[llength $decisions] != $count} {
        error "trim: tester returned [llength $decisions] decisions where $count were asked for"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "trim: tester returned the decision '$decision'"
        }
        incr ones $decision
    }
    return [expr {double($ones) / $count}]
}

proc trim::majority {tester code} {
    variable votes
    expr {[share $tester $code $votes] > 0.5 ? 1 : 0}
}

# Returns a dict: code, sign, magnitude, shares (code -> share of ones), steps (a list of
# "code majority" pairs in search order).
proc trim::search {tester} {
    variable votes
    variable tie_rounds

    # SIGN
    # High decisions at zero input put the trip point below zero, so the code must rise.
    set side [majority $tester 0]
    set sign [expr {$side ? 1 : -1}]
    set steps [list [list 0 $side]]

    # MAGNITUDE
    set magnitude 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$magnitude | (1 << $bit)}]
        set answer [majority $tester [expr {$sign * $trial}]]
        lappend steps [list [expr {$sign * $trial}] $answer]
        if {$answer == $side} {
            set magnitude $trial
        }
    }
    if {$magnitude == 31} {
        error "trim: the decisions never change across codes 0 to [expr {$sign * 31}] (majority $side at every code): the output is stuck or the offset is beyond the trim range"
    }

    # NEIGHBOUR VOTE
    # The search stops on the last code before the trip point crosses zero, so the code
    # beyond it may leave less offset. The share nearer one half wins. Equal distances get
    # more votes at both, and a tie that remains keeps the code that the search found.
    # A comparator with memory (hysteresis) can end the search a code short: after a run
    # of low decisions its trip point sits higher, so a code just past the crossing votes
    # low. When both neighbours vote on the same side of one half, the pair walks one code
    # at a time towards the crossing until it straddles it, or reaches the range's end.
    set found [expr {$sign * $magnitude}]
    set beyond [expr {$sign * ($magnitude + 1)}]
    set low [expr {min($found, $beyond)}]
    set high [expr {max($found, $beyond)}]
    set shares [dict create]
    set share_low [share $tester $low $votes]
    set share_high [share $tester $high $votes]
    dict set shares $low $share_low
    dict set shares $high $share_high
    while {1} {
        if {$share_low > 0.5 && $share_high > 0.5 && $high < 31} {
            set low $high
            set share_low $share_high
            incr high
            set share_high [share $tester $high $votes]
            dict set shares $high $share_high
        } elseif {$share_low < 0.5 && $share_high < 0.5 && $low > -31} {
            set high $low
            set share_high $share_low
            incr low -1
            set share_low [share $tester $low $votes]
            dict set shares $low $share_low
        } else {
            break
        }
    }
    if {$high == 31 && $share_high > 0.5 || $low == -31 && $share_low < 0.5} {
        error "trim: the trip point stays on one side up to code [expr {$share_low > 0.5 ? 31 : -31}] in the neighbour vote: the offset is beyond the trim range"
    }
    # The code of the pair nearer the search's result keeps a tie.
    set keep [expr {abs($low - $found) <= abs($high - $found) ? $low : $high}]
    set count $votes
    for {set round 0} {1} {incr round} {
        set distance_low [expr {abs($share_low - 0.5)}]
        set distance_high [expr {abs($share_high - 0.5)}]
        if {$distance_low != $distance_high || $round == $tie_rounds} break
        set count [expr {2 * $count + 1}]
        set share_low [share $tester $low $count]
        set share_high [share $tester $high $count]
        dict set shares $low $share_low
        dict set shares $high $share_high
    }
    if {$distance_low < $distance_high} {
        set code $low
    } elseif {$distance_high < $distance_low} {
        set code $high
    } else {
        set code $keep
    }

    return [dict create code $code sign [expr {$code < 0 ? 0 : 1}] magnitude [expr {abs($code)}] \
        shares $shares steps $steps]
}

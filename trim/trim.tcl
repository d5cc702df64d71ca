# Production offset trim: sign at code 0, magnitude from the top bit, then a neighbour vote.
#
# A tester is a namespace with two commands: set_code SIGNED_CODE, and decisions COUNT,
# which returns COUNT decisions (1 when the comparator found inp above inn) taken with
# the inputs shorted to vcm. Codes run from -31 to +31 and the trip point rises with the code.

namespace eval trim {
    variable votes 25                  ;# decisions a vote, odd so that a majority always exists
    variable tie_rounds 1              ;# extra votes at both neighbours before a tie is settled
}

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
    set found [expr {$sign * $magnitude}]
    set beyond [expr {$sign * ($magnitude + 1)}]
    set count $votes
    set shares [dict create]
    for {set round 0} {$round <= $tie_rounds} {incr round} {
        set near [share $tester $found $count]
        set far [share $tester $beyond $count]
        dict set shares $found $near
        dict set shares $beyond $far
        set distance_found [expr {abs($near - 0.5)}]
        set distance_beyond [expr {abs($far - 0.5)}]
        if {$distance_found != $distance_beyond} break
        set count [expr {2 * $count + 1}]
    }
    set code [expr {$distance_beyond < $distance_found ? $beyond : $found}]

    return [dict create code $code sign [expr {$code < 0 ? 0 : 1}] magnitude [expr {abs($code)}] \
        shares $shares steps $steps]
}

namespace eval testers {}

# TRIM PINS
# Each pin is driven through 1k from a source that set_code alters.
proc testers::trim_sources {sign mag} {
    set lines [list "vsign sign_drv 0 dc 0"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vmag$bit mag${bit}_drv 0 dc 0"
    }
    lappend lines "rsign sign_drv $sign 1k"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "rmag$bit mag${bit}_drv $mag$bit 1k"
    }
    join $lines \n
}

proc testers::set_code {tester session vdd code} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "$tester: code '$code' out of -31..31"
    }
    set magnitude [expr {abs($code)}]
    pipe::send $session "alter vsign dc = [expr {$code > 0 ? $vdd : 0}]"
    for {set bit 0} {$bit < 5} {incr bit} {
        pipe::send $session "alter vmag$bit dc = [expr {($magnitude >> $bit) & 1 ? $vdd : 0}]"
    }
}

# RUNNING
proc testers::check_reached {tester reply last} {
    if {![string match "*condition met*" [join $reply]]} {
        error "$tester: the transient did not reach cycle $last: [join $reply { | }]"
    }
}

# Resumes the transient up to TIME, the end of cycle LAST.
proc testers::resume_until {tester session time last} {
    pipe::send $session "delete all"
    pipe::send $session "stop when time > $time"
    check_reached $tester [pipe::send $session "resume"] $last
}

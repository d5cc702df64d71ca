namespace eval ceiling {}

# Ceilings of one corner from the ceiling file: {device quantity} -> {mV ns}. Lines are
# "CORNER DEVICE QUANTITY MV NS"; blank lines and comments are skipped.
proc ceiling::read_ceilings {path corner} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ceilings [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words row_corner device quantity value seconds
        if {[llength $words] != 5 || $quantity ni {vgs vgd vds vgb_off forward}
                || ![string is double -strict $value] || ![string is double -strict $seconds]
                || $value < 0 || $seconds < 0} {
            error "$path line $number is not CORNER DEVICE QUANTITY MV NS: $line"
        }
        if {$row_corner ne $corner} continue
        if {[dict exists $ceilings [list $device $quantity]]} {
            error "$path lists $device $quantity at $corner twice"
        }
        dict set ceilings [list $device $quantity] [list $value $seconds]
    }
    return $ceilings
}

# Misses printed by the stress judge: {device quantity} -> {mV ns}.
proc ceiling::read_misses {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^vdd_mv = \S+$} $text]} {
        error "$path is not a stress judge's output"
    }
    set misses [dict create]
    foreach line [split $text \n] {
        if {![string match "broken =*" $line]} continue
        if {![regexp {^broken = (\S+) (\S+) (\S+) mV over \S+ mV, (\S+) ns above \S+ mV$} $line \
                -> device quantity value seconds]
                || ![string is double -strict $value] || ![string is double -strict $seconds]} {
            error "$path: cannot read the miss in: $line"
        }
        dict set misses [list $device $quantity] [list $value $seconds]
    }
    return $misses
}

# Each line that breaks a ceiling: a miss above its ceiling in figure or duration, a miss
# without a ceiling, and a ceiling with no miss under it.
proc ceiling::compare {ceilings misses} {
    set failures {}
    dict for {key figures} $misses {
        lassign $key device quantity
        lassign $figures value seconds
        if {![dict exists $ceilings $key]} {
            lappend failures "$device $quantity $value mV for $seconds ns has no ceiling"
            continue
        }
        lassign [dict get $ceilings $key] top longest
        if {$value > $top} {
            lappend failures "$device $quantity $value mV is above its ceiling of $top mV"
        }
        if {$seconds > $longest} {
            lappend failures "$device $quantity lasts $seconds ns, above its ceiling of $longest ns"
        }
    }
    dict for {key figures} $ceilings {
        if {![dict exists $misses $key]} {
            lappend failures "[join $key] has a ceiling but no miss: remove its line"
        }
    }
    return $failures
}

# Exits 0 when every miss lies within its ceiling, 1 when one does not, and 2 when the
# ceiling file or the judge's output cannot be read.
if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/blocks/stress_ceiling.tcl CEILINGS CORNER JUDGE_LOG"
        exit 2
    }
    lassign $argv path corner log
    if {[catch {
        set failures [ceiling::compare [ceiling::read_ceilings $path $corner] [ceiling::read_misses $log]]
    } message]} {
        puts stderr "stress_ceiling: could not compare: $message"
        exit 2
    }
    foreach failure $failures {
        puts "stress ($corner) over its listed ceiling: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}

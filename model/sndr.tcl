package require math::fourier

namespace eval spectrum {}

# SNDR in dB of a coherent tone at BIN of the record CODES, with no window. The tone's
# power is that of bins BIN and N - BIN, and everything else but DC counts as noise and
# distortion. The tone must be the largest bin, so that a record whose tone has gone
# elsewhere fails rather than reads as noise.
proc spectrum::sndr_db {codes bin} {
    set count [llength $codes]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, a power of two of 16 or more is needed"
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "spectrum: tone bin '$bin' is not between 1 and [expr {$count / 2 - 1}]"
    }
    foreach code $codes {
        if {![string is double -strict $code] || [regexp -nocase {nan|inf} $code]} {
            error "spectrum: garbled sample '$code'"
        }
    }

    set transform [math::fourier::dft $codes]
    set powers {}
    foreach value $transform {
        lassign $value real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }

    set tone [expr {[lindex $powers $bin] + [lindex $powers [expr {$count - $bin}]]}]
    set rest 0.0
    set largest 1
    for {set k 1} {$k < $count} {incr k} {
        if {$k != $bin && $k != $count - $bin} {
            set rest [expr {$rest + [lindex $powers $k]}]
        }
        if {$k <= $count / 2 && [lindex $powers $k] > [lindex $powers $largest]} {
            set largest $k
        }
    }
    if {$largest != $bin} {
        error "spectrum: the largest bin is $largest, not the tone's bin $bin"
    }
    if {$rest <= 0} {
        error "spectrum: no noise or distortion at all, so the SNDR is unbounded"
    }
    expr {10 * log10($tone / $rest)}
}

# A bin near Nyquist that is coprime with the record length, so every sample of a
# coherent record falls on a different phase of the tone.
proc spectrum::near_nyquist_bin {count} {
    for {set bin [expr {$count / 2 - 1}]} {$bin > 0} {incr bin -1} {
        if {$bin % 2 == 1} {
            return $bin
        }
    }
    error "spectrum: no odd bin below [expr {$count / 2}]"
}

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval logic {}

# RESULT LINES
# Each log must hold its summary line exactly once and name every fault that the line
# counts, so that a log cut short or garbled never reads as a clean run.
proc logic::summary {text pattern what} {
    set lines [regexp -all -line -inline -- $pattern $text]
    if {[llength $lines] != 5} {
        error "$what: [expr {[llength $lines] / 5}] summary lines where one was expected"
    }
    return [lrange $lines 1 end]
}

proc logic::bench_counts {text} {
    lassign [summary $text \
        {^logic bench: (\d+) conversions, (\d+) trim decisions, (\d+) checks, (\d+) failures$} \
        "logic bench"] conversions decisions checks failures
    if {$conversions == 0 || $decisions == 0 || $checks == 0} {
        error "logic bench: $conversions conversions, $decisions trim decisions and $checks checks, so nothing was judged"
    }
    set named [llength [regexp -all -line -inline {^FAIL } $text]]
    if {$named != $failures} {
        error "logic bench: $failures failures counted but $named named"
    }
    return [dict create conversions $conversions decisions $decisions checks $checks failures $failures]
}

proc logic::reset_counts {text} {
    lassign [summary $text \
        {^reset test: (\d+) states, (\d+) checks, (\d+) unknown bits, (\d+) wrong values$} \
        "reset test"] states checks unknowns wrong
    if {$states == 0 || $checks == 0} {
        error "reset test: $states states and $checks checks, so nothing was judged"
    }
    set named 0
    foreach {-> bits} [regexp -all -line -inline {^UNKNOWN .*: (\d+) bits,} $text] {
        incr named $bits
    }
    if {$named != $unknowns} {
        error "reset test: $unknowns unknown bits counted but $named named"
    }
    set named [llength [regexp -all -line -inline {^WRONG } $text]]
    if {$named != $wrong} {
        error "reset test: $wrong wrong values counted but $named named"
    }
    return [dict create states $states checks $checks unknowns $unknowns wrong $wrong]
}

# SIMULATION
# Compiles the sources into the run folder and returns the simulation's log. A failed
# compile or a simulation that exits non-zero ($fatal included) is an error.
proc logic::simulate {folder name top sources {plusargs {}}} {
    set image [file join $folder $name]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $image.compile.log} message]} {
        set channel [open $image.compile.log]
        set text [string trim [read $channel]]
        close $channel
        error "$name: iverilog failed: $message\n$text"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log} message]} {
        error "$name: vvp failed: $message (log in $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# FIGURES
# A wrong value after reset is a failed check of the logic, so it counts with the bench's
proc logic::figures {bench reset} {
    return [list \
        checks [dict get $bench checks] \
        conversions [dict get $bench conversions] \
        trim_decisions [dict get $bench decisions] \
        reset_states [dict get $reset states] \
        reset_checks [dict get $reset checks] \
        reset_wrong_values [dict get $reset wrong] \
        failures [expr {[dict get $bench failures] + [dict get $reset wrong]}] \
        reset_unknowns [dict get $reset unknowns]]
}

if {[info script] eq $argv0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "logic: SIGNOFF_DIR is not set"
        exit 1
    }
    set folder $env(SIGNOFF_DIR)
    set rtl [file join $root rtl sar_logic.sv]

    if {[catch {
        set reset [logic::reset_counts [logic::simulate $folder reset_tb sar_reset_tb \
            [list $rtl [file join $root benches logic reset_tb.sv]]]]
        # The model runs with no noise or offset, and with a top-plate parasitic of one unit,
        # which takes the place of the missing dummy, so that its transfer is the ideal one
        # from which the bench computes its codes.
        set bench [logic::bench_counts [logic::simulate $folder model_tb demitra_logic_tb \
            [list [file join $root model demitra.sv] $rtl [file join $root benches logic model_tb.sv]] \
            [list +params=[file join $root benches logic ideal.params]]]]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }

    foreach {name value} [logic::figures $bench $reset] {
        puts "$name = $value"
    }
}

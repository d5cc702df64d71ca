namespace eval flow {}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "flow: no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack in an OpenSTA report_checks report, one path or more. A report with no path,
# a path without its slack line, or a slack whose sign disagrees with its verdict is an error.
proc flow::slack {path} {
    set text [read_file $path]
    set starts [regexp -all -line {^Startpoint: } $text]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $text]
    if {$starts == 0 || [llength $slacks] != 3 * $starts} {
        error "flow: $path has $starts paths and [expr {[llength $slacks] / 3}] slack lines"
    }
    set worst {}
    foreach {-> value verdict} $slacks {
        if {![string is double -strict $value]} {
            error "flow: garbled slack '$value' in $path"
        }
        if {($value < 0) != ($verdict eq "VIOLATED")} {
            error "flow: slack $value marked $verdict in $path"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Worst of the slacks of several reports, such as the slow and the fast corner
proc flow::worst_slack {paths} {
    if {![llength $paths]} {
        error "flow: no timing report named"
    }
    tcl::mathfunc::min {*}[lmap path $paths {slack $path}]
}

# Violations in detailed routing's report, one "violation type:" entry each
proc flow::route_violations {path} {
    set text [read_file $path]
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs|bbox|congestion information|comment):?} $line]} {
            error "flow: garbled line in $path: $line"
        }
    }
    return $count
}

# Violations that detailed routing counted in its last iteration, from its log. A log that
# never reached the end of routing, or whose count is no number, is an error.
proc flow::route_log_violations {path} {
    set text [read_file $path]
    set end [string first {[INFO DRT-0198] Complete detail routing.} $text]
    if {$end < 0} {
        error "flow: detailed routing never completed in $path"
    }
    set counts [regexp -all -inline -line {Number of violations = (.*)$} [string range $text 0 $end]]
    if {![llength $counts]} {
        error "flow: no violation count in $path"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: garbled violation count '$count' in $path"
    }
    return $count
}

# Total power of an OpenSTA report_power report, in uW
proc flow::power_uw {path} {
    set text [read_file $path]
    if {![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        error "flow: $path has no power header in watts"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $text -> internal switching leakage total]} {
        error "flow: $path has no total line"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![string is double -strict $value] || $value < 0} {
            error "flow: garbled power '$value' in $path"
        }
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * $total + 1e-12} {
        error "flow: the parts of $path do not add up to its total $total W"
    }
    expr {$total * 1e6}
}

# check_setup prints nothing when every endpoint is constrained and clocked.
proc flow::check_setup {path} {
    set text [string trim [read_file $path]]
    if {$text ne ""} {
        error "flow: check_setup found problems in $path:\n$text"
    }
}

# BENCH
# Only when run as a script, so that the tests can source the procedures.
if {[info script] eq $::argv0} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    if {[catch {exec tclsh [file join $root flow run.tcl] $work >@ stdout 2>@ stderr}]} {
        puts stderr "flow: the flow failed"
        exit 1
    }

    set figures [file join $work figures]
    set reports [file join $work reports sky130hd sar_logic base]
    if {[catch {
        flow::check_setup [file join $figures check_setup.rpt]
        set setup [flow::worst_slack [lmap corner {slow fast} {file join $figures setup_$corner.rpt}]]
        set hold [flow::worst_slack [lmap corner {slow fast} {file join $figures hold_$corner.rpt}]]
        set violations [flow::route_violations [file join $reports 5_route_drc.rpt]]
        set counted [flow::route_log_violations [file join $work logs sky130hd sar_logic base 5_2_route.log]]
        if {$counted != $violations} {
            error "flow: detailed routing counted $counted violations and reported $violations"
        }
        set power [flow::power_uw [file join $figures power_typical.rpt]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
    puts [format "power_uw = %.3f" $power]
}

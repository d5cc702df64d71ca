# Runs every tests/*.test file in a process of its own and sums their results.
#
# A failing case that signoff/pending lists as tests.FILE.CASE is a known miss: it is
# counted and printed as failed, but only unlisted failures give a non-zero exit.

set root [file normalize [file join [file dirname [info script]] ..]]
set jobs 4
if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -directory [file join $root tests] *.test]]
}

set misses {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests\.(\S+)\.(\S+)\s} $line -> file name]} {
            lappend misses "$file.test $name"
        }
    }
    close $channel
}

# RUN
set running [dict create]
set output [dict create]
proc collect {channel file} {
    global running output
    append data [read $channel]
    dict append output $file $data
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            dict append output $file "\n$message"
        }
        dict unset running $file
        set ::finished 1
    }
}
set queue $files
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        set file [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open [list | tclsh $file 2>@1] r]
        fconfigure $channel -blocking 0
        dict set running $file $channel
        dict set output $file ""
        fileevent $channel readable [list collect $channel $file]
    }
    vwait ::finished
}

# SUM
set passed 0
set failed 0
set missed 0
set broken 0
foreach file $files {
    set text [dict get $output $file]
    set name [file tail $file]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total good skipped bad]} {
        puts "$name: no result line, so the file counts as failed"
        puts $text
        incr broken
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped cases skipped, which counts as failed"
        incr broken
    }
    incr passed $good
    foreach {-> case} [regexp -all -inline {==== (\S+) FAILED} $text] {
        if {"$name $case" in $misses} {
            puts "$name: $case failed, a listed miss"
            incr missed
        } else {
            puts "$name: $case FAILED"
            incr failed
        }
    }
    if {$bad > 0 && $failed + $missed == 0} {
        incr broken
    }
    puts "$name: $total cases, $good passed, $bad failed"
    if {$bad > 0} {
        puts $text
    }
}
if {$missed > 0} {
    puts "$missed of the failed cases are listed misses in signoff/pending"
}
puts "tests: $passed passed, [expr {$failed + $broken + $missed}] failed"
exit [expr {$failed + $broken > 0}]

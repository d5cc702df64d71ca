set root [file normalize [file join [file dirname [info script]] ..]]
if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
    set cores 2
}
set jobs [expr {max(2, $cores - 2)}]
# Each case of these files is a trim search on a transistor bench, a few minutes long and
# independent of the others, so each runs in a process of its own.
set per_case {trim_sim.test}

set pending [file join $root signoff pending]
while {[lindex $argv 0] in {-pending -split}} {
    if {[lindex $argv 0] eq "-pending"} {
        set pending [lindex $argv 1]
    } else {
        lappend per_case [lindex $argv 1]
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 0} {
    set files [lmap file $argv {file normalize $file}]
} else {
    set files [lsort [glob -directory [file join $root tests] *.test]]
}

set misses {}
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests\.(\S+)\.(\S+)\s} $line -> file name]} {
            lappend misses "$file.test $name"
        }
    }
    close $channel
}

# JOBS
# A job is a whole file, or one case of a file in per_case.
set queue {}
foreach file $files {
    if {[file tail $file] ni $per_case} {
        lappend queue [list $file {}]
        continue
    }
    set channel [open $file]
    set cases [regexp -all -inline -line {^test\s+(\S+)} [read $channel]]
    close $channel
    if {![llength $cases]} {
        lappend queue [list $file {}]
    }
    foreach {-> case} $cases {
        lappend queue [list $file $case]
    }
}

# RUN
set running [dict create]
set output [dict create]
proc collect {channel job} {
    global running output
    dict append output $job [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            dict append output $job "\n$message"
        }
        dict unset running $job
        set ::finished 1
    }
}
set jobs_run $queue
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $job file case
        set command [list tclsh $file -verbose bps]
        if {$case ne {}} {
            lappend command -match $case
        }
        set channel [open [list | {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        dict set running $job $channel
        dict set output $job ""
        fileevent $channel readable [list collect $channel $job]
    }
    vwait ::finished
}

# SUM
# A failing case that signoff/pending lists as tests.FILE.CASE is a known miss: printed as
# failed, but only unlisted failures fail the run. A listed miss that passes fails it too,
# because its pending row must go. Counted file by file: a file fails when one of its runs has no result line, skips a case
# that it was asked to run, or counts a failure that it does not name.
set passed 0
set failed 0
set missed 0
set broken 0
set stale 0
foreach file $files {
    set name [file tail $file]
    set good 0
    set bad 0
    set named {}
    set file_broken 0
    foreach job $jobs_run {
        lassign $job job_file case
        if {$job_file ne $file} continue
        set text [dict get $output $job]
        set label [expr {$case eq {} ? $name : "$name $case"}]
        if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total run_good run_skipped run_bad]} {
            puts "$label: no result line, so it counts as failed"
            puts $text
            set file_broken 1
            continue
        }
        set expected_skips [expr {$case eq {} ? 0 : $total - 1}]
        if {$run_skipped != $expected_skips || ($case ne {} && $run_good + $run_bad != 1)} {
            puts "$label: $run_skipped cases skipped where $expected_skips were expected, which counts as failed"
            set file_broken 1
        }
        set run_named [regexp -all -inline {==== (\S+) FAILED} $text]
        if {[llength $run_named] / 2 != $run_bad} {
            puts "$label: $run_bad failures counted but [expr {[llength $run_named] / 2}] named, which counts as failed"
            set file_broken 1
        }
        incr good $run_good
        incr bad $run_bad
        foreach {-> failure} $run_named {
            lappend named $failure
        }
        foreach {-> success} [regexp -all -inline {\+\+\+\+ (\S+) PASSED} $text] {
            if {"$name $success" in $misses} {
                puts "$name: $success passed, but signoff/pending lists it as a miss; remove its row"
                incr stale
            }
        }
        if {$run_bad > 0 || $file_broken} {
            puts $text
        }
    }
    set file_failed 0
    foreach failure $named {
        if {"$name $failure" in $misses} {
            puts "$name: $failure failed, a listed miss"
            incr missed
        } else {
            puts "$name: $failure FAILED"
            incr file_failed
        }
    }
    incr passed $good
    incr failed $file_failed
    incr broken $file_broken
    puts "$name: $good passed, $bad failed"
}
if {$missed > 0} {
    puts "$missed of the failed cases are listed misses in signoff/pending"
}
puts "tests: $passed passed, [expr {$failed + $broken + $missed + $stale}] failed"
exit [expr {$failed + $broken + $stale > 0}]

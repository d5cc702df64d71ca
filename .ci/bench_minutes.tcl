set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    puts stderr "bench_minutes: no folder '$folder'"
    exit 1
}
# A run lasts from its oldest file to its newest, a bench from its first run's start to
# its last run's end.
proc times {path} {
    set list {}
    foreach entry [glob -nocomplain -directory $path *] {
        if {[file type $entry] eq "link"} {
            # A link to a built file (the logic's library) carries that file's time.
            continue
        } elseif {[file isdirectory $entry]} {
            lappend list {*}[times $entry]
        } else {
            lappend list [file mtime $entry]
        }
    }
    return $list
}
set benches [lsort [glob -nocomplain -types d -directory $folder *]]
if {![llength $benches]} {
    puts stderr "bench_minutes: no bench folders in $folder"
    exit 1
}
foreach bench $benches {
    set runs [glob -nocomplain -types d -directory $bench *]
    set first {}
    set last {}
    set longest 0
    set total 0
    foreach run $runs {
        set stamps [lsort -integer [times $run]]
        if {![llength $stamps]} continue
        set span [expr {[lindex $stamps end] - [lindex $stamps 0]}]
        set longest [expr {max($longest, $span)}]
        incr total $span
        if {$first eq {} || [lindex $stamps 0] < $first} {set first [lindex $stamps 0]}
        if {$last eq {} || [lindex $stamps end] > $last} {set last [lindex $stamps end]}
    }
    if {$first eq {}} {
        puts [format "%-12s no runs" [file tail $bench]]
        continue
    }
    puts [format "%-14s %3d runs  %6.1f single-thread min  %5.1f min from first start to last end, longest run %5.1f min" \
        [file tail $bench] [llength $runs] [expr {$total / 60.0}] [expr {($last - $first) / 60.0}] [expr {$longest / 60.0}]]
}

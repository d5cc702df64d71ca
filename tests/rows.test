package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases rows]

proc rows {values config} {
    global root
    cd $root
    exec tclsh [file join $root doc plots rows.tcl] $values $config
}

proc line {table row} {
    foreach line [split $table \n] {
        if {[string match "| $row |*" $line]} {return $line}
    }
    return {}
}

test rows-samples {least, median tt sample and greatest over unsorted samples} -body {
    line [rows $cases/values.csv $cases/config.toml] offset
} -result {| offset | -1.25 | 0.5 | 1.5 | mV | ≥ -2.0, ≤ 2.0 | extracted |}

test rows-nominal {typical is the tt figure where the row has one, limits from the including file} -body {
    line [rows $cases/values.csv $cases/config.toml] delay
} -result {| delay | 1.5 | 2.5 | 3.5 | ns | ≤ 4.0 | transistors |}

test rows-sigma {a sigma row takes its tt sigma as typical} -body {
    line [rows $cases/values.csv $cases/config.toml] spread
} -result {| spread | 4 | 5 | 5 | mV | sigma | extracted |}

test rows-estimate {a .noise row says that it is an estimate} -body {
    line [rows $cases/values.csv $cases/config.toml] hiss
} -result {| hiss | 0.35 | 0.35 | 0.35 | mV | ≤ 0.6 | .noise estimate, transistors |}

test rows-garbled {a line that is not five fields with a number fails} -setup {
    set garbled [makeFile "row,where,value,unit,netlist\noffset,tt,fast,mV,schematic\n" garbled.csv]
} -body {
    rows $garbled $cases/config.toml
} -cleanup {
    removeFile garbled.csv
} -returnCodes error -match glob -result {*garbled line*}

test rows-header {a file without signoff's header fails} -setup {
    set headless [makeFile "offset,tt,0.5,mV,schematic\n" headless.csv]
} -body {
    rows $headless $cases/config.toml
} -cleanup {
    removeFile headless.csv
} -returnCodes error -match glob -result {*header*}

test rows-missing {a missing file fails} -body {
    rows $cases/none.csv $cases/config.toml
} -returnCodes error -match glob -result {*no such file*}

cleanupTests

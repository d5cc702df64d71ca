package require csv

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/rows.tcl VALUES_CSV CONFIG_TOML"
    exit 2
}
lassign $argv values_file config

# LIMITS
# min and max of each [[spec]] row, from the configuration and the files it includes, and
# the source that its about text names last in parentheses (extracted, transistors, model),
# with a .noise figure labelled as the estimate it is.
proc limits {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set limits [dict create]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set limits [limits $included]
    }
    foreach block [regexp -all -inline {\[\[spec\]\].*?(?=\n\[\[|$)} $text] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
        set limit {}
        if {[regexp -line {^min\s*=\s*(\S+)} $block -> low]} {lappend limit "≥ $low"}
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> high]} {lappend limit "≤ $high"}
        if {[regexp -line {^stretch\s*=\s*true} $block]} {lappend limit "stretch"}
        if {[regexp -line {^statistic\s*=\s*"(\w+)"} $block -> statistic]} {lappend limit $statistic}
        set source –
        regexp -line {^about\s*=\s*".*\(([^()]+)\)"\s*$} $block -> source
        if {[regexp -line {^about\s*=\s*".*estimate from \.noise} $block]} {
            set source ".noise estimate, $source"
        }
        dict set limits $name [list [join $limit ", "] $source]
    }
    return $limits
}
set limits [limits $config]

# VALUES
set channel [open $values_file]
set header [gets $channel]
if {$header ne "row,where,value,unit,netlist"} {
    error "rows: $values_file does not start with signoff's header"
}
set rows [dict create]
while {[gets $channel line] >= 0} {
    set fields [csv::split $line]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        error "rows: garbled line '$line' in $values_file"
    }
    lassign $fields row where value unit netlist
    dict lappend rows $row [list $where $value $unit $netlist]
}
close $channel
if {![dict size $rows]} {
    error "rows: no values in $values_file"
}

# TABLE
# Typical is the tt figure with nominal devices (or the sigma of its samples), else the
# median of the tt samples.
puts "| Row | Min | Typ | Max | Unit | Limit | Source |"
puts "|---|---|---|---|---|---|---|"
dict for {row entries} $rows {
    set all {}
    set nominal {}
    set samples {}
    foreach entry $entries {
        lassign $entry where value unit netlist
        lappend all $value
        if {$where eq "tt" || [string match "tt, sigma of *" $where]} {lappend nominal $value}
        if {[string match "tt sample *" $where]} {lappend samples $value}
    }
    set all [lsort -real $all]
    if {[llength $nominal]} {
        set typical [lindex $nominal 0]
    } elseif {[llength $samples]} {
        set samples [lsort -real $samples]
        set typical [lindex $samples [expr {[llength $samples] / 2}]]
    } else {
        set typical –
    }
    lassign [expr {[dict exists $limits $row] ? [dict get $limits $row] : {– –}}] limit source
    set shown [lmap value [list [lindex $all 0] $typical [lindex $all end]] {
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }]
    puts "| $row | [join $shown { | }] | $unit | $limit | $source |"
}

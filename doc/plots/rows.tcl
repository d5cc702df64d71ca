if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/rows.tcl VALUES_CSV CONFIG_TOML"
    exit 2
}
lassign $argv values_file config

# LIMITS
# min and max of each [[spec]] row, from the configuration and the files it includes.
proc limits {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set limits [dict create]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set limits [limits $included]
    }
    foreach block [lrange [regexp -all -inline {\[\[spec\]\][^\[]*} $text] 0 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
        set limit {}
        if {[regexp -line {^min\s*=\s*(\S+)} $block -> low]} {lappend limit "≥ $low"}
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> high]} {lappend limit "≤ $high"}
        if {[regexp -line {^stretch\s*=\s*true} $block]} {lappend limit "stretch"}
        if {[regexp -line {^statistic\s*=\s*"(\w+)"} $block -> statistic]} {lappend limit $statistic}
        dict set limits $name [join $limit ", "]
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
    set fields [split $line ,]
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
# Typical is the tt figure with nominal devices, or the median of the tt samples.
puts "| Row | Min | Typ | Max | Unit | Limit | Source |"
puts "|---|---|---|---|---|---|---|"
dict for {row entries} $rows {
    set all {}
    set nominal {}
    set samples {}
    set sources {}
    foreach entry $entries {
        lassign $entry where value unit netlist
        lappend all $value
        if {$where eq "tt"} {lappend nominal $value}
        if {[string match tt_sample_* $where] || [string match "tt sample*" $where]} {lappend samples $value}
        if {$netlist ni $sources} {lappend sources $netlist}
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
    set limit [expr {[dict exists $limits $row] ? [dict get $limits $row] : "–"}]
    puts "| $row | [lindex $all 0] | $typical | [lindex $all end] | $unit | $limit | [join $sources {, }] |"
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim spice.tcl]
source [file join $root spice switch_copy.tcl]
set kit $env(PDK_ROOT)/sky130A/libs.tech/combined
set cells {comparator trim_array bootstrap_switch dac_driver cdac_unit vref_decap}

# CROSSINGS
# The corners that the supply and temperature ranges allow beside the three of the
# sign-off, and passives against transistors.
# The logic's bridges take the Liberty timing of the sign-off corner nearest in speed.
# The skewed processes, cold with low capacitors, are where a kicked turn-on was lost, so
# there the switch's benches also run with its kick capacitor cut to 0.7 of its area.
set crossings {
    slow_cold       {fet ss res nom  cap nom  temp -40 vdd 1.62 logic ss_cold}
    fast_hot_low    {fet ff res nom  cap nom  temp 85  vdd 1.62 logic ff_hot}
    fast_cold_high  {fet ff res nom  cap nom  temp -40 vdd 1.98 logic ff_hot}
    ss_passive_low  {fet ss res low  cap low  temp 27  vdd 1.8  logic ss_cold}
    ff_passive_high {fet ff res high cap high temp 27  vdd 1.8  logic ff_hot}
    sf_cold_low     {fet sf res low  cap low  temp -40 vdd 1.62 logic ss_cold small_ck 0.7}
    fs_cold_low     {fet fs res low  cap low  temp -40 vdd 1.62 logic ss_cold small_ck 0.7}
}

# BENCHES
# Each block's shortest bench: a deck, or a command as the sign-off runs it.
set benches {
    decision    {deck benches/decision.sp}
    dac_settling {deck benches/dac_settling.sp}
    trimrange   {command benches/trimrange.tcl}
    turn_on     {command benches/turn_on.tcl cells bootstrap_switch}
    sampling    {command benches/sampling.tcl cells bootstrap_switch}
    converter   {command benches/converter.tcl}
}
set crossing [lindex $argv 0]
if {![dict exists $crossings $crossing]} {
    puts stderr "usage: tclsh benches/crossings.tcl CROSSING \[BENCH ...\], CROSSING one of [join [dict keys $crossings] {, }]"
    exit 1
}
set crossings [dict create $crossing [dict get $crossings $crossing]]
if {[llength $argv] > 1} {
    set benches [dict filter $benches script {name value} {expr {$name in [lrange $argv 1 end]}}]
}

proc header {path values} {
    global kit
    set rescap [string map {nom typical} "res_[dict get $values res]__cap_[dict get $values cap]"]
    set channel [open $path w]
    puts $channel "* crossing"
    puts $channel ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    puts $channel ".include $kit/continuous/parameters_fet_[dict get $values fet].spice"
    puts $channel ".include $kit/continuous/parameters_res_[dict get $values res].spice"
    puts $channel ".include $kit/continuous/parameters_cap_[dict get $values cap].spice"
    foreach part {global fet bjt diodes resistors capacitors} {
        puts $channel ".include $kit/continuous/models_$part.spice"
    }
    puts $channel ".include $kit/corners/[dict get $values fet].spice"
    puts $channel ".include $kit/corners/[dict get $values fet]/specialized_cells.spice"
    puts $channel ".include $kit/rescap/$rescap.spice"
    puts $channel ".include $kit/rescap/${rescap}__lin.spice"
    puts $channel ".temp [dict get $values temp]"
    puts $channel ".param vdd=[dict get $values vdd] vref=1.2 vcm=0.9"
    close $channel
}

# A deck gets the header and cells after its title line, and its own includes made absolute.
proc run_deck {folder deck header cells} {
    global root
    set source [open [file join $root $deck]]
    set lines [split [read $source] \n]
    close $source
    set text "[lindex $lines 0]\n.include $header\n.include $cells\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        append text $line\n
    }
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {exec sh -c "cd [list $folder] && ngspice -b deck.sp" 2>@1} output]
    list $failed $output
}

proc run_command {folder command header cells values} {
    global root env
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $cells
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) [dict get $values vdd]
    set env(SIGNOFF_VREF) 1.2
    set env(SIGNOFF_VCM) 0.9
    set env(SIGNOFF_TEMP) [dict get $values temp]
    set env(SIGNOFF_CORNER) [dict get $values logic]
    set failed [catch {exec sh -c "cd [list $root] && tclsh [list $command]" 2>@1} output]
    list $failed $output
}

set status 0
foreach {crossing values} $crossings {
    set folder [file join $root build crossings $crossing]
    file mkdir $folder
    set header [file join $folder header.spice]
    header $header $values
    set cells_file [file join $folder cells.spice]
    spice::netlist $cells_file $cells
    set runs {}
    foreach {bench spec} $benches {
        lappend runs $bench $spec
        if {[dict exists $values small_ck] && [dict exists $spec cells]
                && "bootstrap_switch" in [dict get $spec cells]} {
            lappend runs ${bench}_small_ck [dict replace $spec small_ck [dict get $values small_ck]]
        }
    }
    foreach {bench spec} $runs {
        set work [file join $folder $bench]
        file mkdir $work
        set bench_cells $cells_file
        if {[dict exists $spec cells]} {
            # The switch's benches include their array's cells themselves, as its
            # configuration lists the switch alone.
            set bench_cells [spice::netlist [file join $work cells.spice] [dict get $spec cells]]
        }
        if {[dict exists $spec small_ck]} {
            set bench_cells [switch_copy::shrink_ck $bench_cells [file join $work cells_small_ck.spice] \
                [dict get $spec small_ck]]
        }
        if {[dict exists $spec deck]} {
            if {![file exists [file join $root [dict get $spec deck]]]} {
                error "crossings: no deck [dict get $spec deck]"
            }
            lassign [run_deck $work [dict get $spec deck] $header $bench_cells] failed output
        } else {
            lassign [run_command $work [dict get $spec command] $header $bench_cells $values] failed output
        }
        set log [open [file join $work output.log] w]
        puts $log $output
        close $log
        set figures [regexp -all -inline -line {^\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*$} $output]
        set printed {}
        foreach {-> name value} $figures {
            lappend printed "$name=$value"
        }
        if {$failed} {
            set status 1
        }
        puts "$crossing $bench [expr {$failed ? "FAILED" : "ran"}]: [join $printed {, }]"
        flush stdout
    }
}
exit $status

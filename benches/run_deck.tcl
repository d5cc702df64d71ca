# Runs one block deck at a corner of the limits file and prints its figures.

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set combined $pdk/sky130A/libs.tech/combined

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh benches/run_deck.tcl DECK CORNER \[name=value ...\]"
}
lassign $argv deck corner
set overrides [lrange $argv 2 end]

# CORNER FROM THE LIMITS FILE
proc read_corners {path} {
    set corners {}
    set current {}
    set in_corner 0
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> table]} {
            if {$in_corner} {
                dict set corners [dict get $current name] $current
            }
            set in_corner [expr {$table eq "corner"}]
            set current {}
        } elseif {$in_corner && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {$key eq "params"} {
                foreach {- name number} [regexp -all -inline {(\w+)\s*=\s*([-0-9.e]+)} $value] {
                    dict set current params $name $number
                }
            } else {
                dict set current $key [string trim $value {"}]
            }
        }
    }
    close $handle
    if {$in_corner} {
        dict set corners [dict get $current name] $current
    }
    return $corners
}

set corners [read_corners $root/signoff/demitra.limits.toml]
if {![dict exists $corners $corner]} {
    fail "no corner $corner in signoff/demitra.limits.toml (have [dict keys $corners])"
}
set spec [dict get $corners $corner]
foreach key {process vdd temp} {
    if {![dict exists $spec $key]} {
        fail "corner $corner has no $key"
    }
}

# MODEL SECTION
# The kit pairs its passive corners with typical devices only, so the section of the
# device corner is written out with the passive files swapped in.
proc model_lines {combined section res cap} {
    set handle [open $combined/sky130.lib.spice]
    set body {}
    set inside 0
    foreach line [split [read $handle] \n] {
        if {[regexp "^\\.lib $section\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [string match .endl* $line]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    close $handle
    if {![llength $body]} {
        fail "no section $section in sky130.lib.spice"
    }
    set lines {}
    foreach line $body {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {$res ne "typ"} {
                set file [string map [list res_nom res_$res cap_nom cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $file]
            }
            if {![file exists $combined/$file]} {
                fail "model file $combined/$file is missing"
            }
            lappend lines ".include $combined/$file"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

set res [expr {[dict exists $spec res] ? [dict get $spec res] : "typ"}]
set cap [expr {[dict exists $spec cap] ? [dict get $spec cap] : "typ"}]
set header [model_lines $combined [dict get $spec process] $res $cap]
lappend header ".temp [dict get $spec temp]" ".param vdd=[dict get $spec vdd]"
if {[dict exists $spec params]} {
    dict for {name value} [dict get $spec params] {
        lappend header ".param $name=$value"
    }
}
foreach override $overrides {
    if {![regexp {^\w+=\S+$} $override]} {
        fail "override $override is not name=value"
    }
    lappend header ".param $override"
}

# CELLS
foreach netlist [lsort [glob -nocomplain $root/build/*.spice]] {
    lappend header ".include $netlist"
}
if {![file exists $root/spice/cdac.spice]} {
    fail "spice/cdac.spice is missing (make cdac)"
}
lappend header ".include $root/spice/cdac.spice"

# DECK AND RUN FOLDER
if {![file exists $deck]} {
    fail "no deck $deck"
}
set handle [open $deck]
set lines [split [read $handle] \n]
close $handle
set name [file rootname [file tail $deck]]
set folder $root/build/blocks/$name.$corner
file mkdir $folder
set handle [open $folder/$name.sp w]
puts $handle [lindex $lines 0]
puts $handle [join $header \n]
puts $handle [join [lrange $lines 1 end] \n]
close $handle
set handle [open $folder/.spiceinit w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
close $handle

cd $folder
if {[catch {exec ngspice -b $name.sp >& run.log} message]} {
    puts stderr [exec tail -20 run.log]
    fail "ngspice failed on $deck at $corner: see $folder/run.log"
}

# FIGURES
set handle [open run.log]
set log [read $handle]
close $handle
set problems [regexp -all -inline -line {^.*(?:[Ee]rror|failed|Timestep too small|aborted).*$} $log]
if {[llength $problems]} {
    puts stderr [join $problems \n]
    fail "$deck at $corner: the run has errors (see $folder/run.log)"
}
set figures [regexp -all -inline -line {^\s*([A-Za-z_]\w*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $log]
if {![llength $figures]} {
    fail "$deck at $corner printed no figures"
}
puts "# $name at $corner ([dict get $spec process], vdd [dict get $spec vdd], [dict get $spec temp] C, res/cap $res)"
foreach {- figure value} $figures {
    puts "$figure = $value"
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl RUN_FOLDER"
    exit 2
}
set work [file normalize [lindex $argv 0]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Yosys's abc hangs when TERM is unset and TMPDIR is long.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) eq ""} {
    set env(TERM) dumb
}

foreach folder {logs objects reports results figures} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work figures]
set start [clock milliseconds]

# STOCK FLOW
# Under make -j (make test) the flow would inherit the jobserver and run its own steps out
# of order, so it starts with none of the calling make's flags.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 >& [file join $work flow.log]}]} {
    puts stderr "flow: the stock flow stopped, see [file join $work flow.log]"
    exit 1
}

# REPORTS
set env(FLOW_RESULTS) [file join $work results sky130hd sar_logic base]
set env(FLOW_REPORTS) [file join $work figures]
if {[catch {exec openroad -no_init -exit [file join $root flow report.tcl] \
        >& [file join $work figures report.log]}]} {
    puts stderr "flow: the timing and power reports failed, see [file join $work figures report.log]"
    exit 1
}

# Children's CPU time, in clock ticks, is the 16th and 17th field of /proc/self/stat.
set channel [open /proc/self/stat]
set fields [lrange [split [lindex [split [read $channel] ")"] end]] 1 end]
close $channel
set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
puts [format "flow: %.1f min wall, %.1f min CPU" \
    [expr {([clock milliseconds] - $start) / 60000.0}] [expr {$ticks / 100.0 / 60}]]

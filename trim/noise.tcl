namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ngspice's devices are silent in transient, so the votes see a seeded source of this rms
# value, estimated by benches/noise.sp from .noise. Returns mV rms.
proc noise::sigma_mv {folder header netlist} {
    variable root
    file mkdir $folder
    set deck [file join $folder noise.cir]
    set source [open [file join $root benches noise.sp]]
    set lines [split [read $source] \n]
    close $source
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        if {![regexp {input_noise_mv\s*=} $output]} {
            error "noise: the noise deck failed: [string range $output end-600 end]"
        }
    }
    set log [open [file join $folder noise.log] w]
    puts $log $output
    close $log
    if {![regexp {(?n)^\s*input_noise_mv\s*=\s*(\S+)} $output -> value] || ![string is double -strict $value] || $value <= 0} {
        error "noise: no input_noise_mv in the noise deck's output"
    }
    return $value
}

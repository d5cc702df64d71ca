if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/print_codes.tcl COMMAND_LOG ?INPUTS?"
    exit 1
}
set inputs {460.5 -460.5 255.5 -255.5 51.5 -51.5}
if {[llength $argv] == 2} {
    set inputs [lindex $argv 1]
}
if {[catch {open [lindex $argv 0]} channel]} {
    puts stderr "print_codes: $channel"
    exit 1
}
set figures [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
close $channel
set found 0
foreach input $inputs {
    set key [string map {- m . _} $input]
    if {![dict exists $figures code_$key] || ![dict exists $figures ideal_$key]} {
        puts stderr "print_codes: no code for the input $input LSB in [lindex $argv 0]"
        exit 1
    }
    set code [dict get $figures code_$key]
    set ideal [dict get $figures ideal_$key]
    puts [format "input %+7.1f LSB  code %4d  ideal %4d  error %+d" $input $code $ideal [expr {$code - $ideal}]]
}
foreach name {trim_code residual_offset_mv code_error_lsb settling_error_lsb vref_droop_mv cp_p_units cp_n_units power_uw} {
    if {![dict exists $figures $name]} {
        puts stderr "print_codes: no $name in [lindex $argv 0]"
        exit 1
    }
    puts "$name = [dict get $figures $name]"
}

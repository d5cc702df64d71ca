namespace eval pipe {
    variable marker "@@ready@@"
}

proc pipe::open {deck folder} {
    set channel [::open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel folder $folder log [::open [file join $folder ngspice.log] w]]
    pipe::send $session "set num_threads=1"
    return $session
}

# Each command is followed by an echo of the marker, and the reply is every line up to the
# marker's own output line. The prompt echoes the command text, so only a whole line counts.
proc pipe::send {session command} {
    variable marker
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $channel $command
    puts $channel "echo $marker"
    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq $marker} break
        lappend reply $line
    }
    foreach line $reply {
        if {[regexp {^\s*(Error|error)\b|fatal|doAnalyses: TRAN:  Timestep too small} $line]} {
            error "ngspice failed on '$command': $line"
        }
    }
    return $reply
}

# Value of a named quantity in a reply, as printed by print or meas ("name = number").
proc pipe::value {reply name} {
    foreach line $reply {
        if {[regexp "^\\s*[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $line -> number]} {
            if {[string is double -strict $number]} {
                return $number
            }
        }
    }
    error "no value for $name in ngspice reply: [join $reply { | }]"
}

proc pipe::close {session} {
    set channel [dict get $session channel]
    catch {puts $channel "quit"; flush $channel}
    catch {::close $channel}
    catch {::close [dict get $session log]}
}

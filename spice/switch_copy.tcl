namespace eval switch_copy {}

# A copy of a netlist whose bootstrap_switch has its kick capacitor (the MIM between x and
# kd) scaled in area by factor, width and length alike. The netlist is followed through
# its .include lines, and the copy includes copies of the files that it rewrites.
proc switch_copy::shrink_ck {netlist copy factor {cell bootstrap_switch}} {
    set found 0
    set text [switch_copy::rewrite $netlist $factor $cell found [file rootname $copy]]
    if {$found != 1} {
        error "switch_copy: $found kick capacitors between x and kd in $cell of $netlist, not one"
    }
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

proc switch_copy::rewrite {netlist factor cell found_name stem} {
    upvar $found_name found
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set scale [expr {sqrt($factor)}]
    set inside 0
    set out {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            if {[file pathtype $path] eq "relative"} {
                set path [file join [file dirname $netlist] $path]
            }
            set before $found
            set text [switch_copy::rewrite $path $factor $cell found $stem.$index]
            if {$found != $before} {
                set path $stem.$index.spice
                set channel [open $path w]
                puts -nonewline $channel $text
                close $channel
            }
            lappend out ".include $path"
            incr index
            continue
        }
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [string match .ends* $first]} {
            set inside 0
        } elseif {$inside && [string match -nocase *cap_mim_m3_1 [lindex $words 3]]
                && [lsort [string tolower [lrange $words 1 2]]] eq {kd x}} {
            set scaled {}
            foreach word $words {
                if {[regexp -nocase {^(w|l)=([0-9.eE+-]+)$} $word -> key value]} {
                    set word [format "%s=%.4g" $key [expr {$value * $scale}]]
                }
                lappend scaled $word
            }
            if {[llength [lsearch -all -regexp $scaled {(?i)^[wl]=}]] != 2} {
                error "switch_copy: the kick capacitor in $netlist has no width and length: $line"
            }
            set line [join $scaled]
            incr found
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

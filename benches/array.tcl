set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model blocks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        puts stderr "array: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

if {[catch {
    if {![measure::finite $vref] || $vref <= 0} {
        error "garbled reference '$vref'"
    }

    # AC DECK ON THE CORE
    set deck [blocks::array_deck [file join $folder array] $header $netlist $vdd]
    set capacitances [fit::capacitances [dict get $deck total_p] [dict get $deck total_n] \
        [dict get $deck gains_p] [dict get $deck gains_n]]

    # DNL OVER THE DECISIONS
    foreach side {p n} {
        set nodes_$side {}
        for {set node 0} {$node < 17} {incr node} {
            lappend nodes_$side [dict get $capacitances cap_$side${node}_ff]
        }
    }
    set dnl [measure::array_dnl $nodes_p [expr {[dict get $deck total_p] * 1e15}] \
        $nodes_n [expr {[dict get $deck total_n] * 1e15}]]
} message]} {
    puts stderr "array: $message"
    exit 1
}

# FIGURES
foreach side {p n} {
    for {set node 0} {$node < 17} {incr node} {
        puts [format "cap_%s%d_ff = %.4f" $side $node [dict get $capacitances cap_$side${node}_ff]]
    }
    puts [format "cp_%s_ff = %.4f" $side [dict get $capacitances cp_${side}_ff]]
    puts [format "total_%s_ff = %.4f" $side [expr {[dict get $deck total_$side] * 1e15}]]
}
puts [format "lsb_mv = %.5f" [expr {[dict get $dnl lsb_vref] * $vref * 1e3}]]
puts [format "dnl_signed_lsb = %.5f" [dict get $dnl dnl_signed_lsb]]
puts [format "dnl_lsb = %.5f" [dict get $dnl dnl_lsb]]
puts "dnl_code = [dict get $dnl dnl_code]"

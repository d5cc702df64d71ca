set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root trim comparator_tester.tcl]
source [file join $root trim noise.tcl]
source [file join $root model blocks.tcl]
source [file join $root model tester.tcl]
source [file join $root model sndr.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_VCM} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set vcm $env(SIGNOFF_VCM)

set conversions 2048
set level_dbfs -1.0

# The model's noise follows the sample's seed. A garbled seed stops the bench before its
# fits, so that it never runs on another sample's noise.
if {[catch {model_tester::sample_seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : {}}]} seed]} {
    puts stderr "model: $seed"
    exit 1
}

if {[catch {
    # FITS
    set parameters [dict create vdd_v $vdd vref_v $vref vcm_v $vcm r_source_ohm 200.0]
    set comparator [blocks::comparator [file join $folder comparator] $header $netlist $vdd]
    set parameters [dict merge $parameters [fit::trim_steps [dict get $comparator trips]]]
    set parameters [dict merge $parameters \
        [fit::decision_time [dict get $comparator overdrives_mv] [dict get $comparator times_ns] $vdd]]
    dict set parameters noise_mv [noise::sigma_mv [file join $folder noise] $header $netlist]
    set parameters [dict merge $parameters [blocks::array [file join $folder array] $header $netlist $vdd]]
    set switch [blocks::switch [file join $folder switch] $header $netlist $vcm]
    set parameters [dict merge $parameters \
        [fit::switch_resistance [dict get $switch levels] [dict get $switch ron_ohm] $vcm]]
    set sampling [blocks::sampling_instant [file join $folder sampling] $header $netlist $vcm]
    set parameters [dict merge $parameters [blocks::instant_parameters $sampling $vcm $parameters]]
    dict set parameters seed $seed

    # TRIM ON THE MODEL
    model_tester::start [file join $folder model] $parameters
    set result [trim::search model_tester]
    set code [dict get $result code]

    # TONE
    set bin [spectrum::near_nyquist_bin $conversions]
    set amplitude [expr {$vref * pow(10, $level_dbfs / 20)}]
    model_tester::set_code $code
    set codes [model_tester::tone $conversions $bin $amplitude]
    set sndr [spectrum::sndr_db $codes $bin]

    # The record stays in the run folder for the datasheet's spectrum (make plots).
    set channel [open [file join $folder tone_codes.txt] w]
    puts $channel [join $codes \n]
    close $channel
} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
foreach {code_name trip} [dict get $comparator trips] {
    puts [format "trip_code_%s_mv = %.3f" [string map {- m} $code_name] $trip]
}
foreach overdrive [dict get $comparator overdrives_mv] time [dict get $comparator times_ns] {
    puts [format "decision_%gmv_ns = %.4f" $overdrive $time]
}
foreach level [dict get $switch levels] resistance [dict get $switch ron_ohm] {
    puts [format "ron_at_%d_mv_ohm = %.2f" [expr {round($level * 1000)}] $resistance]
}
blocks::print_sampling $sampling
dict for {name value} $parameters {
    if {$name ni {seed vdd_v vref_v vcm_v}} {
        puts [format "%s = %.6g" $name $value]
    }
}
puts "comparator_cycles = [dict get $comparator cycles]"
puts "model_calls = $model_tester::calls"
puts "trim_code = $code"
dict for {voted share} [dict get $result shares] {
    puts [format "share_code_%s = %.3f" [string map {- m} $voted] $share]
}
puts "tone_bin = $bin"
puts [format "sndr_db = %.2f" $sndr]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root trim converter_tester.tcl]
source [file join $root trim measure.tcl]
source [file join $root trim noise.tcl]
source [file join $root model blocks.tcl]
source [file join $root model tester.tcl]
source [file join $root model sndr.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_VREF SIGNOFF_VCM} {
    if {![info exists env($name)]} {
        puts stderr "converter: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# INPUTS AT CODE CENTRES
# Code k covers k - 512 to k - 511 LSB, so these inputs sit half an LSB inside their codes.
set inputs {460.5 -460.5 255.5 -255.5 51.5 -51.5}

# make sweep converts its own list instead.
if {[info exists env(CONVERTER_INPUTS)]} {
    set inputs $env(CONVERTER_INPUTS)
    if {[llength $inputs] == 0 || [lsearch -not -regexp $inputs {^-?\d+\.5$}] >= 0} {
        puts stderr "converter: CONVERTER_INPUTS must be code centres in LSB, such as 51.5 or -460.5"
        exit 1
    }
}

# make tone converts a coherent tone near Nyquist at -1 dBFS instead of the DC inputs.
set tone [info exists env(CONVERTER_TONE)]
set tone_conversions 32
set tone_bin [spectrum::near_nyquist_bin $tone_conversions]
set tone_hz [expr {$tone_bin / ($tone_conversions * 16 * $converter_tester::period)}]
set tone_amplitude [expr {$env(SIGNOFF_VREF) * pow(10, -1 / 20.0)}]

if {[catch {
    # TOP-PLATE PARASITICS
    # The DAC sits at its starting state and the comparator in reset, so the input pair's
    # gate is taken off its evaluation bias.
    set parasitics [blocks::top_plate_parasitics [file join $folder parasitics] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]

    set sigma [noise::sigma_mv [file join $folder noise] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    puts [format "vote_noise_mv = %.4f" $sigma]

    # TRIM IN TRIM MODE
    set options [list -noise_mv $sigma -corner $env(SIGNOFF_CORNER)]
    if {$tone} {
        lappend options -tone_hz $tone_hz
    }
    converter_tester::start [file join $folder tester] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd {*}$options
    set result [trim::search converter_tester]
    set code [dict get $result code]
    puts "trim_code = $code"
    dict for {voted share} [dict get $result shares] {
        puts [format "share_code_%s = %.3f" [string map {- m} $voted] $share]
    }

    # RESIDUAL OFFSET
    # A trimmed converter sits within a trim step, so the coarse ramp starts at 4 mV and
    # widens to 60 mV only on a miss.
    converter_tester::set_code $code
    set after [measure::offset_narrow_first converter_tester 4.0 60.0]

    if {$tone} {
        source [file join $root benches tone.tcl]
        exit 0
    }

    # CONVERSIONS
    converter_tester::set_code $code
    set conversions [converter_tester::convert $inputs]
    set codes [dict get $conversions codes]
    set power [converter_tester::power_uw [dict get $conversions from] [dict get $conversions to]]
    set edges [converter_tester::evaluation_figures [dict get $conversions starts]]

    # make conversion-offset also ramps the first decision of whole conversions.
    if {[info exists env(CONVERTER_CONVERSION_OFFSET)]} {
        set conversion [measure::offset_narrow_first converter_tester::first_decision 4.0 60.0]
    }
    converter_tester::stop

    # MODEL WITH THIS NETLIST'S DC FIGURES
    # The residual offset was ramped at the code found, so the model runs at code 0 with
    # that offset. The decision time keeps the model's own figures, since no input sits
    # near a threshold.
    set model [blocks::netlist_model $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
        $env(SIGNOFF_VREF) $env(SIGNOFF_VCM) [dict get $after trip_mv]]
    model_tester::start [file join $folder model] $model
    set model_codes [model_tester::convert [lmap input $inputs {expr {$input * 2.0 * $env(SIGNOFF_VREF) / 1024}}]]
    set model_error [fit::agreement $model_codes $codes]
} message]} {
    puts stderr "converter: $message"
    exit 1
}

puts [format "residual_offset_mv = %.3f" [dict get $after trip_mv]]
puts [format "residual_hysteresis_mv = %.3f" [dict get $after hysteresis_mv]]
if {[info exists conversion]} {
    puts [format "conversion_offset_mv = %.3f" [dict get $conversion trip_mv]]
    puts [format "conversion_hysteresis_mv = %.3f" [dict get $conversion hysteresis_mv]]
}
dict for {name value} $parasitics {
    puts [format "%s = %.3f" $name $value]
}
foreach input $inputs code $codes {
    set ideal [measure::ideal_code $input]
    puts [format "code_%s = %d" [string map {- m . _} $input] $code]
    puts [format "ideal_%s = %d" [string map {- m . _} $input] $ideal]
}
puts [format "code_error_lsb = %d" [measure::code_error $inputs $codes]]
foreach input $inputs code $model_codes {
    puts [format "model_code_%s = %d" [string map {- m . _} $input] $code]
}
foreach name {cp_p_ff cp_n_ff ron0_ohm} {
    puts [format "model_%s = %.3f" $name [dict get $model $name]]
}
puts [format "model_error_lsb = %d" $model_error]
puts [format "settling_error_lsb = %.4f" [dict get $edges settling_error_lsb]]
puts [format "vref_droop_mv = %.4f" [dict get $edges vref_droop_mv]]
puts [format "supply_uw = %.2f" [dict get $power supply_uw]]
puts [format "reference_uw = %.2f" [dict get $power reference_uw]]
puts [format "power_uw = %.2f" [expr {[dict get $power supply_uw] + [dict get $power reference_uw]}]]

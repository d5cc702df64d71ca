# TONE THROUGH THE TRANSISTORS
converter_tester::set_code $code
set record [converter_tester::tone $tone_conversions $tone_amplitude]
converter_tester::stop
set codes [dict get $record codes]
set falls [dict get $record falls]

# The transistors' codes are written before the model runs, so that a failure there
# leaves them in the run folder.
set channel [open [file join $folder tone_transistors.txt] w]
foreach value $codes fall $falls {
    puts $channel [format "%d %.4f" $value [expr {$fall * 1e9}]]
}
close $channel

# MODEL WITH THIS NETLIST'S FIGURES
# As for the DC inputs, with the sampling instant added. The model's tone has the phase at
# its first fall of sample that the transistors' tone had at theirs.
set lsb [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]
set model [blocks::netlist_model $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
    $env(SIGNOFF_VREF) $env(SIGNOFF_VCM) [dict get $after trip_mv]]
set sampling [blocks::sampling_instant [file join $folder model_sampling] \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VCM)]
set instants [blocks::instant_parameters $sampling $env(SIGNOFF_VCM) $model]

set phase [expr {fmod(2 * acos(-1) * $tone_hz * [lindex $falls 0], 2 * acos(-1))}]
model_tester::start [file join $folder model] [dict merge $model $instants]
set model_codes [model_tester::tone $tone_conversions $tone_bin $tone_amplitude $phase]

# The same model with its switches opening as sample falls, to show what t_s adds
model_tester::start [file join $folder model_fixed] $model
set fixed_codes [model_tester::tone $tone_conversions $tone_bin $tone_amplitude $phase]

# FIGURES
set fitted [fit::tone_instant $codes $falls $tone_amplitude $tone_hz $lsb]
set channel [open [file join $folder tone_codes.txt] w]
puts $channel "# conversion, sample fall (ns), transistors, model, model with fixed instant, error at one instant (LSB)"
set index 0
foreach value $codes fall $falls model_code $model_codes fixed_code $fixed_codes \
        error [dict get $fitted errors_lsb] {
    puts $channel [format "%2d %10.3f %4d %4d %4d %6.2f" $index [expr {$fall * 1e9}] \
        $value $model_code $fixed_code $error]
    incr index
}
close $channel

puts [format "residual_offset_mv = %.3f" [dict get $after trip_mv]]
blocks::print_sampling $sampling
dict for {name value} $instants {
    puts [format "model_%s = %.4f" $name $value]
}
puts "tone_conversions = $tone_conversions"
puts "tone_bin = $tone_bin"
puts [format "tone_hz = %.1f" $tone_hz]
puts [format "tone_amplitude_v = %.4f" $tone_amplitude]
set index 0
foreach value $codes model_code $model_codes {
    puts [format "tone_code_%d = %d" $index $value]
    puts [format "model_tone_code_%d = %d" $index $model_code]
    incr index
}
puts [format "tone_model_error_lsb = %d" [fit::agreement $model_codes $codes]]
puts [format "tone_fixed_model_error_lsb = %d" [fit::agreement $fixed_codes $codes]]
puts [format "tone_instant_ns = %.3f" [dict get $fitted instant_ns]]
puts [format "tone_offset_lsb = %.2f" [dict get $fitted offset_lsb]]
puts [format "tone_instant_error_lsb = %.2f" [dict get $fitted worst_lsb]]
puts [format "tone_sndr_db = %.2f" [spectrum::sndr_db $codes $tone_bin]]
puts [format "model_tone_sndr_db = %.2f" [spectrum::sndr_db $model_codes $tone_bin]]
puts [format "fixed_model_tone_sndr_db = %.2f" [spectrum::sndr_db $fixed_codes $tone_bin]]

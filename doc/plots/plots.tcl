if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 2
}
lassign $argv run out
file mkdir $out
set corners {tt ss_cold ff_hot}

proc figures {log} {
    if {![file exists $log]} {
        error "plots: no $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

proc figure {values name log} {
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        error "plots: no number for $name in $log"
    }
    dict get $values $name
}

proc gnuplot {script} {
    set channel [open "| gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

set style {set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top left}

# TRIM TRANSFER CURVE
set data [file join $out trim_transfer.dat]
set channel [open $data w]
foreach corner $corners {
    set log [file join $run trimrange $corner command.log]
    set values [figures $log]
    puts $channel "# $corner"
    for {set code -31} {$code <= 31} {incr code} {
        puts $channel "$code [figure $values trip_code_[string map {- m} $code]_mv $log]"
    }
    puts $channel "\n"
}
close $channel
gnuplot "$style
set output '[file join $out trim_transfer.png]'
set xlabel 'signed trim code'
set ylabel 'trip point (mV)'
set xrange \[-32:32\]
plot '$data' index 0 with linespoints pt 7 ps 0.5 title 'tt', \
     '' index 1 with linespoints pt 7 ps 0.5 title 'ss\\_cold', \
     '' index 2 with linespoints pt 7 ps 0.5 title 'ff\\_hot'"

# OFFSET BEFORE AND AFTER TRIM
set data [file join $out offset_trim.dat]
set channel [open $data w]
set x 0
foreach corner $corners {
    puts $channel "# $corner"
    set samples [glob -nocomplain -directory [file join $run trim] ${corner}_sample_*]
    if {![llength $samples]} {
        error "plots: no trim samples at $corner in $run"
    }
    foreach folder [lsort -dictionary $samples] {
        set log [file join $folder command.log]
        set values [figures $log]
        incr x
        puts $channel "$x [figure $values offset_before_mv $log] [figure $values offset_after_mv $log]"
    }
    incr x 2
    puts $channel "\n"
}
close $channel
gnuplot "$style
set output '[file join $out offset_trim.png]'
set xlabel 'mismatch sample (tt, ss\\_cold, ff\\_hot)'
set ylabel 'comparator offset (mV)'
set xtics format ''
plot '$data' using 1:2 with points pt 6 title 'code 0 (untrimmed)', \
     '' using 1:3 with points pt 7 title 'code found (trimmed)', \
     2 with lines lt 0 lc rgb 'red' notitle, -2 with lines lt 0 lc rgb 'red' notitle"

# DECISION TIME AGAINST INPUT
# From the model bench's fit of the extracted comparator, first sample at each corner.
set data [file join $out decision_time.dat]
set channel [open $data w]
foreach corner $corners {
    set folders [lsort -dictionary [glob -nocomplain -directory [file join $run model] ${corner}*]]
    if {![llength $folders]} {
        error "plots: no model run at $corner in $run"
    }
    set log [file join [lindex $folders 0] command.log]
    set values [figures $log]
    set points [lsort -real -index 0 [lmap name [dict keys $values] {
        if {![regexp {^decision_([0-9.]+)mv_ns$} $name -> overdrive]} continue
        list $overdrive [figure $values $name $log]
    }]]
    if {[llength $points] < 4} {
        error "plots: [llength $points] decision times in $log, where four or more were expected"
    }
    puts $channel "# $corner [file tail [lindex $folders 0]]"
    foreach point $points {
        puts $channel [join $point]
    }
    puts $channel "\n"
}
close $channel
gnuplot "$style
set output '[file join $out decision_time.png]'
set logscale x
set xlabel 'differential input beyond the trip point (mV)'
set ylabel 'clk fall to comp (ns)'
set key top right
plot '$data' index 0 with linespoints pt 7 title 'tt', \
     '' index 1 with linespoints pt 7 title 'ss\\_cold', \
     '' index 2 with linespoints pt 7 title 'ff\\_hot'"

# SPECTRUM
# The model bench's tone record at tt, first sample, in dB against full scale.
package require math::fourier
set folders [lsort -dictionary [glob -nocomplain -directory [file join $run model] tt*]]
set record [file join [lindex $folders 0] tone_codes.txt]
if {![llength $folders] || ![file exists $record]} {
    error "plots: no tone record of the model bench at tt in $run"
}
set channel [open $record]
set codes [string trim [read $channel]]
close $channel
set count [llength $codes]
if {$count < 16 || ($count & ($count - 1)) != 0 || [lsearch -not -regexp $codes {^\d+$}] >= 0} {
    error "plots: $record does not hold a power-of-two record of codes"
}
set full [expr {pow(512.0 * $count / 2, 2)}]
set data [file join $out spectrum.dat]
set channel [open $data w]
set bin 0
foreach value [lrange [math::fourier::dft $codes] 0 [expr {$count / 2}]] {
    lassign $value real imaginary
    set power [expr {($real * $real + $imaginary * $imaginary) / $full}]
    if {$bin > 0} {
        puts $channel "[expr {double($bin) / $count}] [expr {10 * log10(max($power, 1e-30))}]"
    }
    incr bin
}
close $channel
gnuplot "$style
set output '[file join $out spectrum.png]'
set xlabel 'frequency / sample rate'
set ylabel 'power (dBFS)'
set yrange \[-140:5\]
set key off
plot '$data' with lines lc rgb '#1f5fa8'"

foreach name {trim_transfer offset_trim decision_time spectrum} {
    file delete [file join $out $name.dat]
}

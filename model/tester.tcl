source [file join [file dirname [info script]] fit.tcl]

# The converter model in Icarus behind the trim procedure's tester interface. Every call
# is a run of its own from reset, with the noise seed moved on by one, so that no two
# calls draw the same noise and a rerun of the bench draws the same again.
namespace eval model_tester {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder {}
    variable parameters {}
    variable code 0
    variable calls 0
}

# PARAMETERS is a dict of the model's parameter names and values; the model's own
# defaults stand for any that it leaves out.
proc model_tester::start {work parameters} {
    variable root
    variable folder
    variable calls
    variable code
    file mkdir $work
    set folder [file normalize $work]
    set ::model_tester::parameters $parameters
    set calls 0
    set code 0
    set sources [list [file join $root model demitra.sv] [file join $root rtl sar_logic.sv] \
        [file join $root benches model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $folder model_tb] {*}$sources 2>@1} output]} {
        error "model_tester: the model did not compile: $output"
    }
}

# The sample's seed as the sign-off gives it, empty for nominal devices, which take seed 1.
proc model_tester::sample_seed {value} {
    if {$value eq {}} {
        return 1
    }
    if {![string is integer -strict $value] || $value < 0} {
        error "model_tester: the sample's seed '$value' is not a whole number"
    }
    return $value
}

proc model_tester::set_code {value} {
    variable code
    if {![string is integer -strict $value] || $value < -31 || $value > 31} {
        error "model_tester: code '$value' out of -31..31"
    }
    set code $value
}

# One run of the model; returns the numbers of the lines that start with KIND, which must
# be COUNT.
proc model_tester::run {kind count plusargs} {
    variable folder
    variable parameters
    variable calls
    variable code
    incr calls
    set values $parameters
    dict set values seed [expr {[dict get [dict merge {seed 1} $parameters] seed] + $calls}]
    set file [fit::write_parameters [file join $folder call_$calls.params] $values]
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n model_tb +params=$file +code=$code {*}$plusargs 2>@1} output]
    cd $here
    if {$failed} {
        error "model_tester: the model stopped: [string range $output end-400 end]"
    }
    set results {}
    foreach line [split $output \n] {
        if {[regexp "^$kind (-?\\d+)\$" $line -> value]} {
            lappend results $value
        } elseif {[regexp {FATAL|ERROR|[Ee]rror|[Ww]arning} $line]} {
            error "model_tester: the model said '$line'"
        }
    }
    if {[llength $results] != $count} {
        error "model_tester: [llength $results] ${kind}s where $count were asked for"
    }
    file delete $file
    return $results
}

proc model_tester::decisions {count} {
    run decision $count [list +mode=trim +decisions=$count]
}

# Codes of DC differential inputs in volts, converted one after another.
proc model_tester::convert {inputs_v} {
    variable folder
    variable calls
    set file [file join $folder inputs_[expr {$calls + 1}].txt]
    set channel [open $file w]
    foreach input $inputs_v {
        if {![fit::finite $input]} {
            close $channel
            error "model_tester: garbled input '$input'"
        }
        puts $channel $input
    }
    close $channel
    set codes [run code [llength $inputs_v] [list +mode=convert +inputs=$file]]
    file delete $file
    return $codes
}

# Codes of COUNT conversions of a tone of AMPLITUDE volts at BIN of the record, with the
# phase PHASE (radians) at the first conversion's fall of sample.
proc model_tester::tone {count bin amplitude {phase 0.0}} {
    if {![fit::finite $phase]} {
        error "model_tester: garbled phase '$phase'"
    }
    run code $count [list +mode=tone +conversions=$count +bin=$bin +amplitude=$amplitude +phase=$phase]
}

proc model_tester::stop {} {}

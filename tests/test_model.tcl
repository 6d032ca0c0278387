# Real-number model parameter tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl model_run.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set parameters [file join $cases engine_parameters.txt]
set capacitors [file join $cases engine_capacitors.txt]
set folder [makeDirectory model_runs]

# Compile the model bench once
puts "test_model: compiling the model, the engine and the model bench"
set program [model_run::compile $root $folder]

# Run the model bench and return its exit status and output
proc run_model {args} {
    set status [catch {exec vvp -n $::program {*}$args 2>@1} output]
    return [list $status $output]
}

# Return the parameter lines of a file, less its header
proc parameter_lines {path} {
    set handle [open $path]
    set lines [lsearch -all -inline -not [split [string trim [read $handle]] \n] #*]
    close $handle
    return $lines
}

# Write lines into a file of the run folder and return its path
proc write_lines {name lines} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Return the lines less the one that sets a name
proc without {lines name} {
    return [lsearch -all -inline -not $lines "$name *"]
}

test full-files {the full files load and calibrate, with the LSB and threshold they hold} -body {
    lassign [run_model +parameters=$parameters +capacitors=$capacitors] status output
    if {$status} {
        error "the model stopped: $output"
    }
    regexp -line {^model: LSB .*$} $output line
    regexp -line {^ready_cycles = (\d+)$} $output -> cycles
    list $line [expr {$cycles >= 76 && $cycles <= 124}]
} -result {{model: LSB 1.6093 mV, alpha 0.98092, threshold at word zero +1.035 mV} 1}

test cut-parameters {a parameter file cut to 17 lines names every missing parameter} -body {
    set cut [write_lines cut_17.txt [lrange [parameter_lines $parameters] 0 16]]
    lassign [run_model +parameters=$cut +capacitors=$capacitors] status output
    list $status [regexp -inline -line {asatrim_model: no value loaded for .*$} $output] [regexp {ready_cycles} $output]
} -result {1 {{asatrim_model: no value loaded for vcm vrefp vrefn tau_track_s temperature_c noise_rms_v step_1_4 step_1_5 step_1_6 step_1_7 step_1_8 step_1_9 step_1_10 table_input_0 table_error_0 table_input_1 table_error_1}} 0}

test cut-parameters-no-capacitors {a cut parameter file without a capacitor file stops} -body {
    set cut [write_lines cut_17.txt [lrange [parameter_lines $parameters] 0 16]]
    lassign [run_model +parameters=$cut] status output
    list $status [regexp -inline -line {model_tb: \+capacitors=FILE is missing} $output] [regexp {ready_cycles} $output]
} -result {1 {{model_tb: +capacitors=FILE is missing}} 0}

test no-capacitors {the full parameter file without a capacitor file stops} -body {
    lassign [run_model +parameters=$parameters] status output
    list $status [regexp -inline -line {model_tb: \+capacitors=FILE is missing} $output] [regexp {ready_cycles} $output]
} -result {1 {{model_tb: +capacitors=FILE is missing}} 0}

test capacitor-file-missing {a capacitor file that does not exist stops} -body {
    lassign [run_model +parameters=$parameters +capacitors=[file join $folder no_such_file.txt]] status output
    list $status [regexp -line {asatrim_model: cannot open the parameter file .*no_such_file.txt$} $output] \
        [regexp {ready_cycles} $output]
} -result {1 1 0}

test capacitor-missing {a capacitor file without one plate names it} -body {
    set cut [write_lines no_cap_n_9.txt [without [parameter_lines $capacitors] cap_n_9]]
    lassign [run_model +parameters=$parameters +capacitors=$cut] status output
    list $status [regexp -inline -line {asatrim_model: no value loaded for .*$} $output]
} -result {1 {{asatrim_model: no value loaded for cap_n_9}}}

test table-missing {a sampling table without its last error names it} -body {
    set cut [write_lines no_table_error_7.txt [without [parameter_lines $parameters] table_error_7]]
    lassign [run_model +parameters=$cut +capacitors=$capacitors] status output
    list $status [regexp -inline -line {asatrim_model: no value loaded for .*$} $output]
} -result {1 {{asatrim_model: no value loaded for table_error_7}}}

test garbled-line {a line that is not a name and a value stops} -body {
    set path [write_lines garbled.txt [concat [parameter_lines $parameters] noise_rms_v]]
    lassign [run_model +parameters=$path +capacitors=$capacitors] status output
    list $status [regexp -line {asatrim_model: .*garbled.txt line 47 is not 'name value'$} $output] \
        [regexp {ready_cycles} $output]
} -result {1 1 0}

test case-file-lengths {the case files hold every parameter of a model bench run} -body {
    list [llength [parameter_lines $parameters]] [llength [parameter_lines $capacitors]]
} -result {46 22}

cleanupTests

#!/usr/bin/env tclsh
# Engine bench around the analog model

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model_run.tcl]

proc fail {message} {
    puts stderr "engine_bench: $message"
    exit 1
}

# Find the run folder
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff run or signoff sim"
}
set folder $::env(SIGNOFF_DIR)

# Compile
set sources {model/asatrim_model.sv model/asatrim_model_top.sv rtl/sar_engine.sv benches/engine_bench_tb.sv}
puts "engine_bench: compiling [join $sources {, }]"
if {[catch {model_run::compile [pwd] $folder engine_bench $sources engine_bench_tb} binary]} {
    fail $binary
}

# Find the model's typical parameters
set parameters [file join [pwd] tests cases engine_parameters.txt]
set capacitors [file join [pwd] tests cases engine_capacitors.txt]
foreach path [list $parameters $capacitors] {
    if {![file readable $path]} {
        fail "$path is missing; run the bench from the project's root"
    }
}

# Simulate, passing on each case and failure as it comes
set log [file join $folder engine_bench.log]
puts "engine_bench: simulating, log in $log"
set output [open $log w]
set comparator [file join $folder comparator.txt]
set input [open [list | vvp -n $binary +parameters=$parameters +capacitors=$capacitors +comparator=$comparator 2>@1] r]
set failed {}
set summary ""
set number 0
while {[gets $input line] >= 0} {
    incr number
    puts $output $line
    if {[regexp {^FAIL (.+)$} $line -> text]} {
        lappend failed $text
        puts "engine_bench: failed, $text"
    } elseif {[regexp {^(case|model|result): } $line] || [regexp {^(FATAL|ERROR)} $line]} {
        puts "engine_bench: $line"
    } elseif {[regexp {^summary: (\d+) checks, (\d+) failures, } $line -> checks failures]} {
        if {$summary ne ""} {
            fail "$log line $number: a second summary line"
        }
        set summary $line
    }
}
close $output
if {[catch {close $input} message]} {
    fail "vvp failed ($message); see $log"
}

# Check the report against itself
if {$summary eq ""} {
    fail "$log holds no summary line; the testbench did not finish"
}
if {$failures != [llength $failed]} {
    fail "$log: the summary counts $failures failures but [llength $failed] are listed"
}
if {$checks == 0} {
    fail "$log: no check was made"
}
puts "engine_bench: $checks checks, $failures failed"

puts "failures = $failures"

#!/usr/bin/env tclsh
# Engine reset test

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model_run.tcl]

proc fail {message} {
    puts stderr "engine_reset: $message"
    exit 1
}

# Find the run folder
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff run or signoff sim"
}
set folder $::env(SIGNOFF_DIR)

# Compile
set sources {rtl/sar_engine.sv benches/engine_reset_tb.sv}
puts "engine_reset: compiling [join $sources {, }]"
if {[catch {model_run::compile [pwd] $folder engine_reset $sources engine_reset_tb} binary]} {
    fail $binary
}

# Simulate
set log [file join $folder engine_reset.log]
puts "engine_reset: simulating from unknown registers, log in $log"
set status [catch {exec vvp -n $binary >& $log} message]
set handle [open $log]
set lines [split [read $handle] \n]
close $handle
if {$status} {
    fail "vvp failed ($message); see $log"
}

# Read the report
set unknown {}
set summary ""
set coverage ""
set number 0
foreach line $lines {
    incr number
    if {[regexp {^unknown (\S+) is [xz], (.+)$} $line -> name when]} {
        lappend unknown $name
        puts "engine_reset: $name is unknown, first seen [string trim $when]"
    } elseif {[regexp {^unknown } $line]} {
        fail "$log line $number: expected 'unknown NAME is x|z, WHEN', got '$line'"
    } elseif {[regexp {^(reset|before reset)} $line]} {
        puts "engine_reset: $line"
    } elseif {[regexp {^coverage: ready high at the end of (\d+) of 2 runs, (\d+) rising edges of done$} $line -> ready_runs done_edges]} {
        set coverage $line
    } elseif {[regexp {^summary: (\d+) output bits, (\d+) checks, (\d+) unknown before reset, (\d+) unknown after reset$} $line -> bits checks before after]} {
        if {$summary ne ""} {
            fail "$log line $number: a second summary line"
        }
        set summary $line
    }
}
if {$summary eq ""} {
    fail "$log holds no summary line; the testbench did not finish"
}
if {$coverage eq ""} {
    fail "$log holds no coverage line"
}

# Check the report against itself
if {$bits != 44} {
    fail "$log: the testbench checked $bits output bits, expected 44"
}
if {$after != [llength $unknown]} {
    fail "$log: the summary counts $after unknown bits but [llength $unknown] are named"
}
if {$before == 0} {
    fail "$log: no output was unknown before reset, so the test did not start from unknown registers"
}
if {$after == 0 && ($ready_runs != 2 || $done_edges == 0)} {
    fail "$log: the engine was not ready after both runs or never raised done ($coverage), so the outputs were not exercised"
}
puts "engine_reset: $checks checks of $bits output bits, $before unknown before reset, $done_edges conversions"

puts "unknown_outputs = $after"

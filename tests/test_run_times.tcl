# Run time table tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl run_times.tcl]
set cases [file join [file dirname [info script]] cases]

puts "run time table, known runs and spoiled ones"

# Return the row of one bench and part from the table of a folder
proc row {folder bench part} {
    foreach row [run_times::table [run_times::collect $folder]] {
        if {[lindex $row 0] eq $bench && [lindex $row 1] eq $part} {
            return [lrange $row 2 end]
        }
    }
    return "no row"
}

test sum-user-system {a part adds user and system seconds of its runs, not wall} -body {
    row [file join $cases run_times] calibrate thresholds
} -result {1 61.0 61.0 0}

test parts-joined {numbered logs are one part, the longest found whichever comes first} -body {
    list [row [file join $cases run_times] adc convert] [row [file join $cases run_times] calibrate search]
} -result {{3 240.0 140.0 1} {2 153.0 123.0 0}}

test deck-line {a deck's CPU line in its run.log counts as the part deck} -body {
    row [file join $cases run_times] power deck
} -result {1 600.0 600.0 0}

test deck-missing {a deck log with no CPU line is a run with no figure, not zero seconds} -body {
    row [file join $cases run_times] stability deck
} -result {1 0.0 0.0 1}

test fault-named {runs of a planted fault carry the fault's name} -body {
    row [file join $cases run_times] "model, fault plate_missing" model_seed
} -result {1 12.0 12.0 0}

test bench-order {benches come in order of CPU time, the largest first} -body {
    set benches {}
    foreach row [run_times::table [run_times::collect [file join $cases run_times]]] {
        if {[lindex $benches end] ne [lindex $row 0]} {
            lappend benches [lindex $row 0]
        }
    }
    set benches
} -result {power adc calibrate {model, fault plate_missing} stability}

test report-missing {the report names every run with no figure} -body {
    set text [run_times::report [list [file join $cases run_times]]]
    list [regexp -all {no CPU figure} $text] [regexp {\| all \| \| 9 \| 17\.8 \|} $text]
} -result {2 1}

test garbled {a garbled CPU line fails, naming its file} -body {
    run_times::collect [file join $cases run_times_garbled]
} -returnCodes error -match glob -result {*convert0.time: garbled CPU line*}

test missing-folder {a missing folder fails} -body {
    run_times::collect [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no_such_run is not a folder}

test empty-folder {a folder with no run fails} -setup {
    set empty [makeDirectory run_times_empty]
} -body {
    run_times::collect $empty
} -cleanup {
    removeDirectory run_times_empty
} -returnCodes error -match glob -result {*no run with a CPU figure*}

cleanupTests

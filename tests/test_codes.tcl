# Code reader tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl codes.tcl]
set cases [file join [file dirname [info script]] cases]

test done-rising {codes are read at rising edges of done only} -body {
    codes::at_done [codes::read_table [file join $cases done_two_edges.txt]] 0.6
} -result {{2e-09 513} {6e-09 40}}

test done-msb-first {bit 9 is the first bit column} -body {
    lindex [codes::at_done [codes::read_table [file join $cases done_two_edges.txt]] 0.6] 0 1
} -result 513

test done-threshold {a done pulse below the threshold is no edge} -body {
    llength [codes::at_done [codes::read_table [file join $cases done_two_edges.txt]] 0.8]
} -result 1

test table-garbled {a garbled value fails} -body {
    codes::read_table [file join $cases done_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-short-rows {rows without every bit fail} -body {
    codes::at_done [codes::read_table [file join $cases done_short_rows.txt]] 0.6
} -returnCodes error -match glob -result {*not 22*}

test table-missing {a missing table fails} -body {
    codes::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no waveform table*}

cleanupTests

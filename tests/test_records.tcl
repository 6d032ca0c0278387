# Code record reader tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl records.tcl]
set cases [file join [file dirname [info script]] cases]

puts "code records, good and spoiled"

test read-good {padded codes and leading zeros read as decimal, trailing blank lines allowed} -body {
    records::read_codes [file join $cases codes_good.txt]
} -result {512 10 42 0 1023}

test read-count {a record of the expected length reads} -body {
    llength [records::read_codes [file join $cases codes_good.txt] 5]
} -result 5

test read-wrong-length {a record of another length fails} -body {
    records::read_codes [file join $cases sine_length_100.txt] 4096
} -returnCodes error -match glob -result {*sine_length_100.txt holds 100 codes, not 4096}

test read-missing {a missing record fails} -body {
    records::read_codes [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no code record at*no_such_record.txt}

test read-empty {an empty record fails} -body {
    records::read_codes [file join $cases codes_empty.txt]
} -returnCodes error -match glob -result {*codes_empty.txt holds no code}

test read-blank {a record of blank lines fails} -body {
    records::read_codes [file join $cases codes_blank.txt]
} -returnCodes error -match glob -result {*codes_blank.txt holds no code}

test read-garbled {a garbled code fails on its line} -body {
    records::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*codes_garbled.txt line 2 holds '5l2', not an integer code*}

test read-fraction {a fractional code fails on its line} -body {
    records::read_codes [file join $cases codes_fraction.txt]
} -returnCodes error -match glob -result {*codes_fraction.txt line 2 holds '511.5', not an integer code*}

test read-two-columns {a line of two values fails} -body {
    records::read_codes [file join $cases codes_two_columns.txt]
} -returnCodes error -match glob -result {*codes_two_columns.txt line 2 holds '1e-06 513', not an integer code*}

test read-above-range {a code above 1023 fails on its line} -body {
    records::read_codes [file join $cases codes_out_of_range.txt]
} -returnCodes error -match glob -result {*codes_out_of_range.txt line 2 holds '1024', outside 0 to 1023}

test read-below-range {a negative code fails on its line} -body {
    records::read_codes [file join $cases codes_negative.txt]
} -returnCodes error -match glob -result {*codes_negative.txt line 2 holds '-1', outside 0 to 1023}

test read-blank-inside {a blank line before the last code fails} -body {
    records::read_codes [file join $cases codes_blank_inside.txt]
} -returnCodes error -match glob -result {*codes_blank_inside.txt line 3 holds a code after the blank line 2*}

cleanupTests

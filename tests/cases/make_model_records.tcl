#!/usr/bin/env tclsh
# Code record cases
#
# Writes every codes_*.txt, ramp_*.txt and sine_*.txt file beside this script,
# one output code a line as the model records them.

set here [file dirname [file normalize [info script]]]

proc write_case {name text} {
    set handle [open [file join $::here $name] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $name"
}

# Write the reader cases
write_case codes_good.txt "512\n  10\n0042\n0\n1023\n\n\n"
write_case codes_empty.txt ""
write_case codes_blank.txt "\n\n"
write_case codes_garbled.txt "512\n5l2\n513\n"
write_case codes_fraction.txt "512\n511.5\n"
write_case codes_two_columns.txt "512\n1e-06 513\n"
write_case codes_out_of_range.txt "512\n1024\n"
write_case codes_negative.txt "512\n-1\n"
write_case codes_blank_inside.txt "512\n\n513\n"

# Build a ramp from 2 % below code 0 to 2 % above code 1023 at 4 hits per code
#
# Every transition is ideal but that of code 701, which is moved onto that of
# code 702, so code 700 is 2 LSB wide and code 701 is missing.
set transitions {}
for {set level 1} {$level < 1024} {incr level} {
    lappend transitions $level
}
lset transitions 700 702
set lines {}
set code 0
set hits 4
for {set index 0} {$index < int(1064.96 * $hits)} {incr index} {
    set input [expr {-20.48 + double($index) / $hits}]
    while {$code < 1023 && $input >= [lindex $transitions $code]} {
        incr code
    }
    lappend lines $code
}
write_case ramp_missing_code.txt "[join $lines \n]\n"

# Build a sine of 2007 cycles in 4096 codes at -0.5 dBFS through an ideal quantizer
set amplitude [expr {512.0 * 10.0 ** (-0.5 / 20.0)}]
set lines {}
for {set index 0} {$index < 4096} {incr index} {
    set angle [expr {2.0 * acos(-1.0) * ((2007 * $index) % 4096) / 4096.0 + 0.3}]
    lappend lines [expr {min(1023, max(0, int(floor(512.0 + $amplitude * cos($angle)))))}]
}
write_case sine_ideal.txt "[join $lines \n]\n"

# Cut a record to a length that is no power of 2
write_case sine_length_100.txt "[join [lrange $lines 0 99] \n]\n"

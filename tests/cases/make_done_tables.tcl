#!/usr/bin/env tclsh
# Code reader cases
#
# Writes done_two_edges.txt, done_garbled.txt and done_short_rows.txt beside
# this script, in the column order of ngspice's wrdata.

set here [file dirname [file normalize [info script]]]

# Format one row as time, done, then time and level of bits 9 to 0
proc row {time done code} {
    set columns [list $time $done]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend columns $time [expr {($code >> $bit) & 1 ? 1.2 : 0}]
    }
    return [join $columns " "]
}

proc write_table {path rows} {
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
}

# Build two done pulses, one of them low in amplitude
set rows [list [row 0 0 0] [row 1e-09 0 513] [row 2e-09 1.2 513] [row 3e-09 1.2 513] \
    [row 4e-09 0 513] [row 5e-09 0 40] [row 6e-09 0.7 40] [row 7e-09 0 40]]
write_table [file join $here done_two_edges.txt] $rows

# Spoil one bit value
set spoiled [lindex $rows 1]
lset spoiled 5 1.2q
write_table [file join $here done_garbled.txt] [list [lindex $rows 0] $spoiled [lindex $rows 2]]

# Drop the last bit from every row
set short {}
foreach line [lrange $rows 0 2] {
    lappend short [join [lrange $line 0 19] " "]
}
write_table [file join $here done_short_rows.txt] $short

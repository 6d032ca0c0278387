#!/usr/bin/env tclsh
# Crossed-corner report

package require csv

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tcl/corners_table.tcl SPEC_FOLDER COMMAND BENCHES CORNERS"
    exit 2
}
lassign $argv folder command benches corners
set corners [split $corners ,]

# Read a file whole, or fail with its name
proc slurp {path} {
    if {![file readable $path]} {
        error "corners_table: $path is missing; did signoff sim run?"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the summary table, one list of cells a row
set summary {}
foreach line [split [slurp [file join $folder table.md]] \n] {
    if {![string match "|*|" [string trim $line]] || [string match "|---*" $line]} {
        continue
    }
    set cells [lmap cell [split [string trim [string trim $line] |] |] {string trim $cell}]
    if {[llength $cells] != 8} {
        error "corners_table: a row of table.md holds [llength $cells] columns, not 8: $line"
    }
    lappend summary $cells
}
if {[llength $summary] < 2} {
    error "corners_table: table.md holds no rows"
}

# Read every figure by row and corner
set rows {}
set first 1
foreach line [split [string trim [slurp [file join $folder values.csv]]] \n] {
    set fields [csv::split [string trimright $line \r]]
    if {$first} {
        if {$fields ne {row where value unit netlist}} {
            error "corners_table: values.csv starts with '$line', not its header"
        }
        set first 0
        continue
    }
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        error "corners_table: values.csv holds a line that is not a figure: $line"
    }
    lassign $fields row where value unit
    set corner [lindex $where 0]
    if {$corner ni $corners} {
        error "corners_table: values.csv names a corner that was not asked for: $where"
    }
    set extra [lrange $where 1 end]
    set key [string trim "$row $extra"]
    if {$key ni $rows} {
        lappend rows $key
    }
    set units($key) $unit
    set values($key,$corner) [format %.4g $value]
}

# Write a list table
proc list_table {header body} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $body] {
        set mark "   * -"
        foreach cell $row {
            lappend lines "$mark [expr {$cell eq "" ? "--" : $cell}]"
            set mark "     -"
        }
    }
    return [join $lines \n]
}

puts "Crossed corners"
puts "==============="
puts ""
puts "The comparator, trim DAC, sampling path, bias and trim reference were simulated from their schematics at crossings of process, supply, temperature and passives that the specification's ranges allow, beyond the three locked corners. Each block's shortest benches ([join $benches {, }]) ran once at each crossing, with nominal devices. This file is written by ``tcl/corners_table.tcl`` from the output of ``$command``, which ran:"
puts ""
puts "::"
puts ""
puts "   signoff sim sweeps/crossed.toml $benches --corner [join $corners ,] --samples 0"
puts ""
puts "Summary"
puts "-------"
puts ""
puts "Each row is held to its limit at every crossing. Worst names the crossing of the worst figure, and Status is signoff's verdict over all of them."
puts ""
puts [list_table [lindex $summary 0] [lrange $summary 1 end]]
puts ""
puts "Figures by corner"
puts "-----------------"
puts ""
set header [concat Row Unit $corners]
set body {}
foreach key $rows {
    set line [list "``$key``" $units($key)]
    foreach corner $corners {
        lappend line [expr {[info exists values($key,$corner)] ? $values($key,$corner) : ""}]
    }
    lappend body $line
}
puts [list_table $header $body]

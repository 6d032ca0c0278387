#!/usr/bin/env tclsh
# Crossed-corner report

package require csv

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh tcl/corners_table.tcl CORNERS RUN_FOLDER COMMAND \[RUN_FOLDER COMMAND ...\]"
    exit 2
}
set corners [split [lindex $argv 0] ,]
set runs [lrange $argv 1 end]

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

# Read the summary rows of one run, one list of cells a row
proc summary_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {![string match "|*|" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "corners_table: a row of $path holds [llength $cells] columns, not 8: $line"
        }
        lappend rows $cells
    }
    if {[llength $rows] < 2} {
        error "corners_table: $path holds no rows"
    }
    return $rows
}

# Read every figure of one run by row and corner
proc read_figures {path} {
    global corners rows units values
    set first 1
    foreach line [split [string trim [slurp $path]] \n] {
        set fields [csv::split [string trimright $line \r]]
        if {$first} {
            if {$fields ne {row where value unit netlist}} {
                error "corners_table: $path starts with '$line', not its header"
            }
            set first 0
            continue
        }
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "corners_table: $path holds a line that is not a figure: $line"
        }
        lassign $fields row where value unit
        set corner [lindex $where 0]
        if {$corner ni $corners} {
            error "corners_table: $path names a corner that was not asked for: $where"
        }
        set key [string trim "$row [lrange $where 1 end]"]
        if {$key ni $rows} {
            lappend rows $key
        }
        set units($key) $unit
        set values($key,$corner) [format %.4g $value]
    }
    if {$first} {
        error "corners_table: $path is empty"
    }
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

# Gather the runs
set header {}
set summary {}
set rows {}
set commands {}
set extracted {}
set schematic {}
foreach {folder command} $runs {
    set table [summary_rows [file join $folder spec table.md]]
    set header [lindex $table 0]
    foreach row [lrange $table 1 end] {
        dict set summary [lindex $row 0] $row
    }
    read_figures [file join $folder spec values.csv]
    lappend commands $command
    foreach path [glob -nocomplain -directory [file join $folder netlists] *.spice] {
        set name [file tail $path]
        if {[regsub {\.schematic\.spice$} $name {} cell]} {
            lappend schematic $cell
        } else {
            lappend extracted [file rootname $name]
        }
    }
}
set extracted [lsort -unique $extracted]
set schematic [lsort -unique $schematic]
if {[llength $extracted] + [llength $schematic] == 0} {
    error "corners_table: no netlists in the run folders"
}

puts "Crossed corners"
puts "==============="
puts ""
puts "The blocks of the comparator, the sampling path, the bias and the trim reference were simulated at crossings of process, supply, temperature and passives that the specification's ranges allow, beyond the three locked corners, with nominal devices. Each block's shortest benches ran once at each crossing. The runs simulated the extracted layouts of [join $extracted {, }], and the schematics of [join $schematic {, }]."
puts ""
puts "This file is written by ``tcl/corners_table.tcl`` from the run folders of these commands, a later run taking the place of an earlier one for the rows that it measures:"
puts ""
foreach command $commands {
    puts "- ``$command``"
}
puts ""
puts "Summary"
puts "-------"
puts ""
puts "Each row is held to its limit at every crossing. Worst names the crossing of the worst figure, and Status is signoff's verdict over all of them, in its own words, which name the netlist \"schematic\" in this kind of configuration even where a cell is extracted. A row that is not measured had no run that finished."
puts ""
puts [list_table $header [dict values $summary]]
puts ""
puts "Figures by corner"
puts "-----------------"
puts ""
set body {}
foreach key $rows {
    set line [list "``$key``" $units($key)]
    foreach corner $corners {
        lappend line [expr {[info exists values($key,$corner)] ? $values($key,$corner) : ""}]
    }
    lappend body $line
}
puts [list_table [concat Row Unit $corners] $body]

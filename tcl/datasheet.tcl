#!/usr/bin/env tclsh
# Datasheet plots

package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable plots {linearity spectrum offsets}
    variable first_code 1
    variable last_code 1022
    variable record 4096
    variable sample_rate 1e6
    variable input_bin 2007
    variable size_limit 60000
}

# Stop with a message
proc datasheet::fail {message} {
    return -code error "datasheet: $message"
}

# Read a file whole, or fail with its name
proc datasheet::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Check that a field is a finite number
proc datasheet::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value] && ![string match -nocase 0x* [string trimleft $value +-]]}
}

# Read the corners and rows of a limits file
proc datasheet::read_limits {path} {
    set blocks {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
            lappend blocks [list $table [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path line $number: expected a table or 'key = value', got '$line'"
        }
        if {[llength $blocks] == 0} {
            continue
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[string index $value 0] eq "\["} {
            set value [lmap item [regexp -all -inline {"[^"]*"} $value] {string trim $item \"}]
        }
        lassign [lindex $blocks end] table entry
        lset blocks end [list $table [dict set entry $key $value]]
    }

    set corners {}
    set rows [dict create]
    foreach block $blocks {
        lassign $block table entry
        if {![dict exists $entry name]} {
            continue
        }
        switch -- $table {
            corner { lappend corners [dict get $entry name] }
            spec { dict set rows [dict get $entry name] $entry }
        }
    }
    if {[llength $corners] == 0} {
        fail "$path names no \[\[corner\]\]"
    }
    return [dict create path $path corners $corners rows $rows]
}

# Return one key of a row of the limits
proc datasheet::limit {limits row key} {
    set rows [dict get $limits rows]
    if {![dict exists $rows $row $key]} {
        fail "[dict get $limits path] gives no $key for the row $row"
    }
    set value [dict get $rows $row $key]
    if {$key in {max min samples} && ![finite $value]} {
        fail "[dict get $limits path] gives $key = '$value' for the row $row, not a number"
    }
    return $value
}

# Read number columns, skipping comments, as a list of {line fields}
proc datasheet::read_columns {path columns} {
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        set good [expr {[llength $fields] == [llength $columns]}]
        foreach field $fields {
            if {![finite $field]} {
                set good 0
            }
        }
        if {!$good} {
            fail "$path line $number: expected '[join $columns]' as [llength $columns] numbers, got '$text'"
        }
        lappend rows [list $number $fields]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no data line"
    }
    return $rows
}

# Check that the first column counts up from a first value to a last
proc datasheet::check_sequence {path rows first last name} {
    set expected $first
    foreach row $rows {
        lassign $row number fields
        set index [lindex $fields 0]
        if {![string is integer -strict $index] || $index != $expected} {
            fail "$path line $number: $name $index where $name $expected was expected"
        }
        incr expected
    }
    if {$expected != $last + 1} {
        fail "$path holds ${name}s $first to [expr {$expected - 1}], not $first to $last"
    }
}

# Read a model linearity file as {code dnl inl} rows
proc datasheet::read_linearity {path} {
    variable first_code
    variable last_code
    set rows [read_columns $path {code dnl_lsb inl_lsb}]
    check_sequence $path $rows $first_code $last_code code
    return [lmap row $rows {lindex $row 1}]
}

# Read a model spectrum file as {bin frequency level} rows
proc datasheet::read_spectrum {path} {
    variable record
    variable sample_rate
    variable input_bin
    set rows [read_columns $path {bin frequency_hz level_dbfs}]
    set last_bin [expr {$record / 2}]
    check_sequence $path $rows 0 $last_bin bin

    # Check each frequency against its bin, to a hundredth of a bin
    set bin_width [expr {$sample_rate / $record}]
    foreach row $rows {
        lassign $row number fields
        lassign $fields bin frequency
        if {abs($frequency - $bin * $bin_width) > 0.01 * $bin_width} {
            fail "$path line $number: bin $bin at $frequency Hz, where [expr {$bin * $bin_width}] Hz was expected"
        }
    }

    # Find the input tone above DC
    set data [lmap row $rows {lindex $row 1}]
    set peak 1
    for {set bin 1} {$bin <= $last_bin} {incr bin} {
        if {[lindex $data $bin 2] > [lindex $data $peak 2]} {
            set peak $bin
        }
    }
    if {abs($peak - $input_bin) > 1} {
        fail "$path peaks in bin $peak ([lindex $data $peak 1] Hz), not at the input in bin $input_bin"
    }
    return $data
}

# Return the largest DNL magnitude of {code dnl inl} rows
proc datasheet::dnl_magnitude {rows} {
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 1]))}]
    }
    return $worst
}

# Return {corner value} of the largest value, the first corner on a tie
proc datasheet::highest {figures} {
    set best ""
    dict for {corner value} $figures {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Return {corner value} of the smallest value, the first corner on a tie
proc datasheet::lowest {figures} {
    set best ""
    dict for {corner value} $figures {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Read one row's figure at each corner from signoff's values.csv
proc datasheet::read_figures {path row corners} {
    set figures [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {$number == 1} {
            if {[csv::split $line] ne {row where value unit netlist}} {
                fail "$path line 1: expected the header 'row,where,value,unit,netlist', got '$line'"
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $number: expected 5 fields, got '$line'"
        }
        lassign $fields name where value
        if {$name ne $row || $where ni $corners} {
            continue
        }
        if {![finite $value]} {
            fail "$path line $number: expected a number for $row at $where, got '$value'"
        }
        dict set figures $where $value
    }
    set ordered [dict create]
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            fail "$path holds no $row figure at $corner"
        }
        dict set ordered $corner [dict get $figures $corner]
    }
    return $ordered
}

# Read the offsets before and after calibration from a calibrate log
proc datasheet::read_offsets {path} {
    set found [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {![regexp {^(offset_before_mv|offset_after_mv)\M} $text -> name]} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(\S+)$} $text -> value] || ![finite $value]} {
            fail "$path line $number: expected '$name = number', got '$text'"
        }
        dict set found $name [list $number $value]
    }
    foreach name {offset_before_mv offset_after_mv} {
        if {![dict exists $found $name]} {
            fail "$path holds no '$name = number' line"
        }
    }
    lassign [dict get $found offset_after_mv] number after
    if {$after < 0} {
        fail "$path line $number: offset_after_mv is a magnitude, but reads $after"
    }
    return [list [lindex [dict get $found offset_before_mv] 1] $after]
}

# Name the blocks that a run simulated from their layout
proc datasheet::source_of {run} {
    set folder [file join $run netlists]
    if {![file isdirectory $folder]} {
        fail "$folder is missing, so the netlists of the run are unknown"
    }
    set extracted {}
    foreach path [lsort [glob -nocomplain -directory $folder -type f *.spice]] {
        if {![string match *.schematic.spice $path]} {
            lappend extracted [file rootname [file tail $path]]
        }
    }
    if {[llength $extracted] == 0} {
        return "schematic"
    }
    return "[join $extracted {, }] extracted, other blocks schematic"
}

# Write rows of numbers as a data file
proc datasheet::write_data {path header rows} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Run one gnuplot script, and copy its picture to the doc folder
proc datasheet::draw {work doc name lines} {
    variable size_limit
    set picture [file join $work $name.png]
    set script [file join $work $name.gp]
    file delete $picture
    set head [list \
        "set terminal png size 640,400 noenhanced notruecolor font \"DejaVu Sans,9\"" \
        "set output \"$picture\"" \
        "set grid" \
        "set key top center horizontal Left reverse samplen 2 opaque"]
    set handle [open $script w]
    puts $handle [join [concat $head $lines] \n]
    close $handle

    # Treat any word from gnuplot as a failure, because it warns and goes on
    # when a data file holds no point.
    if {[catch {exec gnuplot $script 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot stopped or warned on $script: [string trim $output]"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        fail "gnuplot wrote no $picture from $script"
    }
    set handle [open $picture rb]
    set magic [read $handle 4]
    close $handle
    if {$magic ne "\x89PNG"} {
        fail "$picture is not a PNG file"
    }
    if {[file size $picture] > $size_limit} {
        fail "$picture is [file size $picture] bytes, over $size_limit"
    }
    file mkdir $doc
    set target [file join $doc datasheet_$name.png]
    file copy -force $picture $target
    puts "datasheet: wrote $target ([file size $target] bytes)"
}

# Draw DNL and INL of the corner with the worst DNL
proc datasheet::draw_linearity {run limits work doc label} {
    set corners [dict get $limits corners]
    set dnl_limit [limit $limits model_dnl max]
    set magnitudes [dict create]
    foreach corner $corners {
        set path [file join $run spec model $corner linearity.txt]
        puts "datasheet: reading $path"
        set data($corner) [read_linearity $path]
        dict set magnitudes $corner [dnl_magnitude $data($corner)]
    }
    lassign [highest $magnitudes] corner worst
    puts "datasheet: worst DNL [format %.3f $worst] LSB at $corner, of [join $corners {, }]"

    set file [file join $work linearity.dat]
    write_data $file "code dnl_lsb inl_lsb, model at $corner" $data($corner)
    puts "datasheet: drawing DNL and INL of $corner"
    draw $work $doc linearity [list \
        "set multiplot layout 2,1 title \"Model linearity at $corner, the corner of the worst DNL ([format %.3f $worst] LSB)\\n$label\"" \
        "set lmargin 10" \
        "set tmargin 2.5" \
        "set xrange \[0:1023\]" \
        "set format x \"\"" \
        "set ylabel \"DNL (LSB)\"" \
        "set offsets 0, 0, graph 0.3, graph 0.05" \
        "plot \"$file\" using 1:2 with lines lw 1 lc rgb \"#1f4e9a\" title \"DNL\", $dnl_limit with lines lw 1.5 lc rgb \"#c00000\" title \"limit +-$dnl_limit LSB\", -$dnl_limit with lines lw 1.5 lc rgb \"#c00000\" notitle" \
        "set format x \"%g\"" \
        "set xlabel \"Output code\"" \
        "set ylabel \"INL (LSB)\"" \
        "set offsets 0, 0, graph 0.05, graph 0.05" \
        "set tmargin 1" \
        "unset key" \
        "plot \"$file\" using 1:3 with lines lw 1 lc rgb \"#1f4e9a\" notitle" \
        "unset multiplot"]
}

# Draw the spectrum of the corner with the worst SNDR
proc datasheet::draw_spectrum {run limits work doc label} {
    set corners [dict get $limits corners]
    set sndr_limit [limit $limits model_sndr min]
    set values [file join $run spec values.csv]
    puts "datasheet: reading model_sndr from $values"
    lassign [lowest [read_figures $values model_sndr $corners]] corner worst
    puts "datasheet: worst SNDR $worst dB at $corner, of [join $corners {, }]"

    set path [file join $run spec model $corner spectrum.txt]
    puts "datasheet: reading $path"
    set rows [read_spectrum $path]
    set file [file join $work spectrum.dat]
    write_data $file "frequency_khz level_dbfs, model at $corner" \
        [lmap row $rows {list [expr {[lindex $row 1] / 1e3}] [lindex $row 2]}]
    puts "datasheet: drawing the spectrum of $corner"
    draw $work $doc spectrum [list \
        "set title \"Model output spectrum at $corner, the corner of the worst SNDR ($worst dB, limit $sndr_limit dB)\\n490 kHz input, 4096 samples at 1 MS/s, $label\"" \
        "set xlabel \"Frequency (kHz)\"" \
        "set ylabel \"Level (dBFS)\"" \
        "set xrange \[0:500\]" \
        "set yrange \[*:10\]" \
        "unset key" \
        "plot \"$file\" using 1:2 with lines lw 1 lc rgb \"#1f4e9a\" notitle"]
}

# Draw the comparator offset of the mismatch samples
proc datasheet::draw_offsets {run limits work doc label} {
    set samples [limit $limits offset_calibrated_mismatch samples]
    set corner [lindex [limit $limits offset_calibrated_mismatch corners] 0]
    set offset_limit [limit $limits offset_calibrated max]
    set rows {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set path [file join $run spec calibrate ${corner}_sample_$sample command.log]
        puts "datasheet: reading $path"
        lappend rows [list $sample {*}[read_offsets $path]]
    }
    set source [source_of $run]

    set file [file join $work offsets.dat]
    write_data $file "sample offset_before_mv offset_after_mv, $corner" $rows
    puts "datasheet: drawing the offsets of $samples samples at $corner ($source)"
    draw $work $doc offsets [list \
        "set title \"Comparator offset of $samples mismatch samples at $corner, calibrate bench\\n$source, $label\"" \
        "set xlabel \"Mismatch sample\"" \
        "set ylabel \"Offset (mV)\"" \
        "set xrange \[0.5:$samples.5\]" \
        "set xtics 1" \
        "set offsets 0, 0, graph 0.15, graph 0.05" \
        "set object 1 rect from graph 0, first -$offset_limit to graph 1, first $offset_limit fc rgb \"#e2efe2\" fs solid 1.0 noborder behind" \
        "plot \"$file\" using 1:2 with points pt 7 ps 1 lc rgb \"#1f4e9a\" title \"before trim (signed)\", \"$file\" using 1:3 with points pt 5 ps 1 lc rgb \"#2e8b2e\" title \"after calibration (magnitude)\", $offset_limit with lines lw 1.5 lc rgb \"#c00000\" title \"limit, 1 LSB (+-$offset_limit mV)\", -$offset_limit with lines lw 1.5 lc rgb \"#c00000\" notitle"]
}

# Read the options and draw the plots asked for
proc datasheet::main {arguments} {
    variable root
    variable plots
    set usage "usage: tclsh tcl/datasheet.tcl \[-plots [join $plots ,]\] \[-work FOLDER\] \[-doc FOLDER\] \[-label TEXT\] \[-limits FILE\] \[SIGNOFF_FOLDER\]"
    set options [dict create \
        -plots [join $plots ,] \
        -work [file join $root build datasheet] \
        -doc [file join $root doc] \
        -label "" \
        -limits [file join $root signoff asatrim.limits.toml]]
    while {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option] || [llength $arguments] == 0} {
            puts stderr $usage
            exit 2
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    if {[llength $arguments] > 1} {
        puts stderr $usage
        exit 2
    }
    set run [file join $root build signoff asatrim]
    if {[llength $arguments] == 1} {
        set run [lindex $arguments 0]
    }
    set chosen [split [dict get $options -plots] ,]
    foreach plot $chosen {
        if {$plot ni $plots} {
            puts stderr "datasheet: unknown plot '$plot'; choose from [join $plots {, }]"
            exit 2
        }
    }
    set label [dict get $options -label]
    if {$label eq ""} {
        set label "run in $run"
    }

    # Check that the run finished
    set report [file join $run report.json]
    if {![file isfile $report]} {
        fail "$report is missing, so $run holds no finished sign-off run"
    }
    if {![regexp {"verdict":\s*"([A-Z]+)"} [slurp $report] -> verdict]} {
        fail "$report holds no verdict, so the run did not finish"
    }
    puts "datasheet: reading $run, verdict $verdict, labelled '$label'"

    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed; install the Debian package gnuplot-nox"
    }
    set limits [read_limits [dict get $options -limits]]
    set work [dict get $options -work]
    file mkdir $work
    foreach plot $chosen {
        draw_$plot $run $limits $work [dict get $options -doc] $label
    }
    puts "datasheet: drew [join $chosen {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

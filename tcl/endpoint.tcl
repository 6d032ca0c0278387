# End-point error of DC conversions

namespace eval endpoint {
    variable dither_lsb {-0.375 -0.125 0.125 0.375}
}

# Check that a value is a finite number
proc endpoint::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "endpoint: $what is not a number: '$value'"
    }
    return $value
}

# Return the 8 test inputs, differential volts, over a share of full scale
proc endpoint::test_inputs {full_scale_vpp share count} {
    set span [expr {$full_scale_vpp * $share}]
    set inputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend inputs [expr {-$span / 2.0 + $span * $k / ($count - 1)}]
    }
    return $inputs
}

# Average the dithered codes of one input
proc endpoint::mean {codes} {
    if {[llength $codes] == 0} {
        error "endpoint: no codes to average"
    }
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + [number $code code]}]
    }
    return [expr {$sum / [llength $codes]}]
}

# Deviation of each mean code from the line through the two end points, in LSB
proc endpoint::deviations {inputs means} {
    if {[llength $inputs] != [llength $means]} {
        error "endpoint: [llength $inputs] inputs but [llength $means] codes"
    }
    if {[llength $inputs] < 3} {
        error "endpoint: at least 3 points are needed, got [llength $inputs]"
    }
    foreach value $inputs { number $value input }
    foreach value $means { number $value code }
    set x0 [lindex $inputs 0]
    set x1 [lindex $inputs end]
    set y0 [lindex $means 0]
    set y1 [lindex $means end]
    if {$x1 == $x0} {
        error "endpoint: the end inputs are equal"
    }
    set slope [expr {($y1 - $y0) / double($x1 - $x0)}]
    set result {}
    foreach x $inputs y $means {
        lappend result [expr {$y - ($y0 + $slope * ($x - $x0))}]
    }
    return $result
}

# Return the largest deviation magnitude
proc endpoint::worst {inputs means} {
    set worst 0.0
    foreach deviation [deviations $inputs $means] {
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
        }
    }
    return $worst
}

# Return the largest distance between two sets of mean codes of the same inputs
proc endpoint::largest_difference {inputs_a means_a inputs_b means_b} {
    if {[llength $inputs_a] != [llength $inputs_b] || [llength $means_a] != [llength $inputs_a]
            || [llength $means_b] != [llength $inputs_b]} {
        error "endpoint: the two sets hold [llength $means_a] and [llength $means_b] means of [llength $inputs_a] and [llength $inputs_b] inputs"
    }
    if {[llength $inputs_a] == 0} {
        error "endpoint: no means to compare"
    }
    set largest 0.0
    foreach input_a $inputs_a input_b $inputs_b mean_a $means_a mean_b $means_b {
        if {abs([number $input_a input] - [number $input_b input]) > 1e-9} {
            error "endpoint: input $input_a of one set meets input $input_b of the other"
        }
        set largest [expr {max($largest, abs([number $mean_a code] - [number $mean_b code]))}]
    }
    return $largest
}

# Read records of "input_v dither_lsb code", one conversion a line
proc endpoint::read_records {path} {
    if {![file readable $path]} {
        error "endpoint: no conversion records at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            error "endpoint: $path line $number is not 'input dither code': '$line'"
        }
        lassign $line input dither code
        number $input "input on line $number"
        number $dither "dither on line $number"
        number $code "code on line $number"
        if {$code != int($code) || $code < 0 || $code > 1023} {
            error "endpoint: $path line $number has code '$code' outside 0 to 1023"
        }
        lappend records [list $input $dither $code]
    }
    if {[llength $records] == 0} {
        error "endpoint: $path holds no conversion"
    }
    return $records
}

# Group records by input, average each group, and return {inputs means}
proc endpoint::means {records expected_per_input} {
    set groups [dict create]
    foreach record $records {
        lassign $record input dither code
        dict lappend groups $input $code
    }
    set order [lsort -real [dict keys $groups]]
    set means {}
    foreach input $order {
        set codes [dict get $groups $input]
        if {[llength $codes] != $expected_per_input} {
            error "endpoint: input $input has [llength $codes] conversions, not $expected_per_input"
        }
        lappend means [mean $codes]
    }
    return [list $order $means]
}

# End-point error tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl endpoint.tcl]
set cases [file join [file dirname [info script]] cases]

# Ideal quantizer of the converter, span in volts, codes 0 to 1023
proc quantize {input span alpha} {
    set lsb [expr {2.0 * $span * $alpha / 1024}]
    set code [expr {int(floor($input / $lsb + 512))}]
    return [expr {min(1023, max(0, $code))}]
}

# Worst end-point error of an ideal quantizer, with or without dither
proc ideal_error {alpha dithered} {
    set span 0.845
    set dither_lsb [expr {2.0 * $span * 0.98 / 1024}]
    set offsets [expr {$dithered ? $::endpoint::dither_lsb : {0.0}}]
    set means {}
    set inputs [endpoint::test_inputs 1.6 0.94 8]
    foreach input $inputs {
        set codes {}
        foreach offset $offsets {
            lappend codes [quantize [expr {$input + $offset * $dither_lsb}] $span $alpha]
        }
        lappend means [endpoint::mean $codes]
    }
    return [endpoint::worst $inputs $means]
}

test inputs-span {eight inputs over 94 % of 1.6 Vpp} -body {
    set inputs [endpoint::test_inputs 1.6 0.94 8]
    format "%.4f %.4f %d" [lindex $inputs 0] [lindex $inputs end] [llength $inputs]
} -result {-0.7520 0.7520 8}

test line-known {a bow of known size in the middle point} -body {
    format %.3f [endpoint::worst {0 1 2} {0 10.6 20}]
} -result 0.600

test line-sign {a dip below the line counts as its magnitude} -body {
    format %.3f [endpoint::worst {0 1 2} {0 9.2 20}]
} -result 0.800

test line-gain-free {a pure gain error is no end-point error} -body {
    format %.6f [endpoint::worst {-1 0 1 2} {100 300 500 700}]
} -result 0.000000

test line-factor-two {slope is taken from the end points, not assumed} -body {
    list [format %.3f [lindex [endpoint::deviations {0 1 2} {0 5 20}] 1]] \
        [format %.3f [lindex [endpoint::deviations {0 1 2} {0 5 10}] 1]]
} -result {-5.000 0.000}

test worst-order-a {the worst of unequal deviations, larger one second} -body {
    format %.2f [endpoint::worst {0 1 2 3} {0 10.5 19.3 30}]
} -result 0.70

test worst-order-b {the worst of unequal deviations, larger one first} -body {
    format %.2f [endpoint::worst {0 1 2 3} {0 9.3 20.5 30}]
} -result 0.70

test mean-known {mean of four dithered codes} -body {
    endpoint::mean {100 101 101 102}
} -result 101.0

test ideal-0959-plain {without dither an ideal quantizer scores 0.43 LSB at alpha 0.959} -body {
    format %.3f [ideal_error 0.959 0]
} -result 0.429

test ideal-0959 {dithered ideal quantizer at alpha 0.959 scores below 0.3 LSB} -body {
    expr {[ideal_error 0.959 1] < 0.3}
} -result 1

test ideal-0960 {dithered ideal quantizer at alpha 0.960 scores below 0.3 LSB} -body {
    expr {[ideal_error 0.960 1] < 0.3}
} -result 1

test records-good {records are grouped, sorted and averaged} -body {
    lassign [endpoint::means [endpoint::read_records [file join $cases records_good.txt]] 4] inputs means
    list $inputs $means [format %.3f [endpoint::worst $inputs $means]]
} -result {{-0.5 0.0 0.5} {101.0 400.5 701.0} 0.500}

test records-garbled {a garbled code fails} -body {
    endpoint::read_records [file join $cases records_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test records-range {a code outside 10 bits fails} -body {
    endpoint::read_records [file join $cases records_out_of_range.txt]
} -returnCodes error -match glob -result {*outside 0 to 1023*}

test records-short {an input with a missing conversion fails} -body {
    endpoint::means [endpoint::read_records [file join $cases records_short_group.txt]] 4
} -returnCodes error -match glob -result {*has 2 conversions, not 4*}

test records-empty {an empty record file fails} -body {
    endpoint::read_records [file join $cases records_empty.txt]
} -returnCodes error -match glob -result {*no conversion*}

test records-missing {a missing record file fails} -body {
    endpoint::read_records [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no conversion records*}

test line-nan {a nan code fails} -body {
    endpoint::worst {0 1 2} {0 nan 2}
} -returnCodes error -match glob -result {*not a number*}

test line-short {two points are no line to judge against} -body {
    endpoint::worst {0 1} {0 1}
} -returnCodes error -match glob -result {*at least 3 points*}

test agreement-known {the largest distance between model and transistor means} -body {
    format %.3f [endpoint::largest_difference {-0.5 0 0.5} {100 511.5 923} {-0.5 0 0.5} {100.25 511 923.125}]
} -result 0.500

test agreement-order-negative-first {a larger negative distance beats a smaller positive one} -body {
    format %.2f [endpoint::largest_difference {0 1 2} {10 20 30} {0 1 2} {9.2 20.6 30}]
} -result 0.80

test agreement-order-positive-first {a larger positive distance beats a smaller negative one} -body {
    format %.2f [endpoint::largest_difference {0 1 2} {10 20 30} {0 1 2} {10.6 19.2 30}]
} -result 0.80

test agreement-inputs-differ {means of other inputs fail} -body {
    endpoint::largest_difference {0 1 2} {10 20 30} {0 1 3} {10 20 30}
} -returnCodes error -match glob -result {*meets input 3*}

test agreement-count-differs {a set with a missing mean fails} -body {
    endpoint::largest_difference {0 1 2} {10 20 30} {0 1} {10 20}
} -returnCodes error -match glob -result {*means of*}

test agreement-garbled {a garbled mean fails} -body {
    endpoint::largest_difference {0 1 2} {10 20 30} {0 1 2} {10 x 30}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

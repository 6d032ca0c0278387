# Ramp histogram linearity

source [file join [file dirname [info script]] records.tcl]

namespace eval histogram {
    variable code_count 1024
    variable least_mean_hits 4
}

# Count the hits of every code
proc histogram::counts {codes} {
    variable code_count
    set counts [lrepeat $code_count 0]
    set index 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $code_count} {
            error "histogram: conversion $index of the record, counted from 0, is '$code', not an integer from 0 to [expr {$code_count - 1}]"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
        incr index
    }
    return $counts
}

# Return DNL, INL, their worst codes, the missing codes and the mean hits
#
# The ramp overdrives both ends, so codes 0 and 1023 collect extra hits and are
# left out. The DNL of code k is its hits over the mean hits of codes 1 to 1022,
# minus 1. The INL of code k is the error of its upper transition level, in LSB,
# from the end-point line through the lower transition of code 1 and the upper
# transition of code 1022, and is positive when the transition lies above that
# line. Taking widths against the mean of codes 1 to 1022 places those two
# transitions exactly 1022 LSB apart, so the INL is the running sum of the DNL
# of codes 1 to k, and the INL of code 1022 is zero.
proc histogram::linearity {codes} {
    variable code_count
    variable least_mean_hits
    set counts [counts $codes]
    set last [expr {$code_count - 1}]

    # Check the ramp
    if {[lindex $counts 0] == 0} {
        error "histogram: code 0 has no hit, so the ramp does not overdrive the bottom of the range"
    }
    if {[lindex $counts $last] == 0} {
        error "histogram: code $last has no hit, so the ramp does not overdrive the top of the range"
    }
    set inner [lrange $counts 1 end-1]
    set total 0
    foreach hits $inner {
        incr total $hits
    }
    set mean [expr {double($total) / [llength $inner]}]
    if {$mean < $least_mean_hits} {
        error "histogram: [format %.2f $mean] mean hits per code in codes 1 to [expr {$last - 1}], at least $least_mean_hits are needed"
    }

    # Take DNL and INL of codes 1 to 1022
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    foreach hits $inner {
        set step [expr {$hits / $mean - 1.0}]
        set sum [expr {$sum + $step}]
        lappend dnl $step
        lappend inl $sum
        if {$hits == 0} {
            incr missing
        }
    }

    # Pick the worst of each
    lassign [worst $dnl] dnl_worst dnl_index
    lassign [worst $inl] inl_worst inl_index
    return [dict create dnl $dnl inl $inl \
        dnl_worst $dnl_worst dnl_worst_code [expr {$dnl_index + 1}] \
        inl_worst $inl_worst inl_worst_code [expr {$inl_index + 1}] \
        missing $missing hits_per_code $mean]
}

# Read a ramp record and return its linearity
proc histogram::measure {path} {
    return [linearity [records::read_codes $path]]
}

# Return the largest magnitude and its index, the first one on a tie
proc histogram::worst {values} {
    set largest -1.0
    set found -1
    set index 0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set found $index
        }
        incr index
    }
    return [list $largest $found]
}

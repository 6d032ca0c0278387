# Ramp histogram tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl histogram.tcl]
set cases [file join [file dirname [info script]] cases]

# Ideal transition levels of codes 1 to 1023, in LSB
proc ideal_transitions {} {
    set transitions {}
    for {set level 1} {$level < 1024} {incr level} {
        lappend transitions $level
    }
    return $transitions
}

# Run a ramp through a quantizer with the given transitions
#
# The ramp runs from 2 % below code 0 to 2 % above code 1023 by default, in
# steps of 1/hits LSB, so that every ideal inner code collects exactly hits.
proc ramp {hits transitions {start -20.48} {stop 1044.48}} {
    set codes {}
    set code 0
    set count [expr {int(($stop - $start) * $hits)}]
    for {set index 0} {$index < $count} {incr index} {
        set input [expr {$start + double($index) / $hits}]
        while {$code < 1023 && $input >= [lindex $transitions $code]} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

# List each code as often as its count, end codes included
proc record_of {counts} {
    set codes {}
    set code 0
    foreach hits $counts {
        if {$hits > 0} {
            lappend codes {*}[lrepeat $hits $code]
        }
        incr code
    }
    return $codes
}

# Counts of 50 hits a code, 200 in each end code, with hits changed at some codes
proc counts_with {changes} {
    set counts [lrepeat 1024 50]
    lset counts 0 200
    lset counts 1023 200
    dict for {code hits} $changes {
        lset counts $code $hits
    }
    return $counts
}

# Format the named figures of a linearity result
proc figures {result names} {
    set values {}
    foreach name $names {
        set value [dict get $result $name]
        if {[string is integer -strict $value]} {
            lappend values $value
        } else {
            lappend values [format %.3f $value]
        }
    }
    return $values
}

# Format the DNL or INL of codes first to last
proc values_of {result name first last} {
    set values {}
    foreach value [lrange [dict get $result $name] [expr {$first - 1}] [expr {$last - 1}]] {
        lappend values [format %.3f $value]
    }
    return $values
}

puts "ramps through ideal and faulty quantizers"

test counts-known {hits are counted at their codes, 1024 counts} -body {
    set counts [histogram::counts {0 0 5 1023 5 5}]
    list [llength $counts] [lindex $counts 0] [lindex $counts 1] [lindex $counts 5] [lindex $counts 1023]
} -result {1024 2 0 3 1}

test ideal-ramp {an ideal quantizer has no DNL, no INL and no missing code} -body {
    set result [histogram::linearity [ramp 32 [ideal_transitions]]]
    list [expr {[dict get $result dnl_worst] < 0.1}] [expr {[dict get $result inl_worst] < 0.1}] \
        [figures $result {missing hits_per_code}] [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {1 1 {0 32.000} 1022 1022}

test ideal-ramp-ends {the end codes collect the overdrive and are left out} -body {
    set counts [histogram::counts [ramp 32 [ideal_transitions]]]
    list [lindex $counts 0] [lindex $counts 1] [lindex $counts 1022] [lindex $counts 1023]
} -result {688 32 32 686}

test gain-free {a steeper ramp changes the hits, not the DNL} -body {
    set result [histogram::linearity [ramp 40 [ideal_transitions]]]
    figures $result {dnl_worst inl_worst missing hits_per_code}
} -result {0.000 0.000 0 40.000}

# Code 500 takes the whole width of code 501: DNL +1 and -1, INL +1 at code 500, one code missing
test double-width {a double-width code and its missing neighbour, at the right codes} -body {
    set transitions [ideal_transitions]
    lset transitions 500 502
    set result [histogram::linearity [ramp 32 $transitions]]
    list [values_of $result dnl 499 502] [values_of $result inl 499 502] \
        [figures $result {dnl_worst dnl_worst_code inl_worst inl_worst_code missing}]
} -result {{0.000 1.000 -1.000 0.000} {0.000 1.000 0.000 0.000} {1.000 500 1.000 500 1}}

# Code 300 is missing and codes 299 and 301 each take half its width
test missing-code {a missing code counts as 1 with DNL -1, at its code} -body {
    set transitions [ideal_transitions]
    lset transitions 299 300.5
    lset transitions 300 300.5
    set result [histogram::linearity [ramp 32 $transitions]]
    list [values_of $result dnl 298 302] [values_of $result inl 298 302] \
        [figures $result {dnl_worst dnl_worst_code inl_worst inl_worst_code missing}]
} -result {{0.000 0.500 -1.000 0.500 0.000} {0.000 0.500 -0.500 0.000 0.000} {1.000 300 0.500 299 1}}

# The converter's codes run ahead of the line by 2 LSB at mid-scale
#
# An input x reaches x + 8 (x / 1024) (1 - x / 1024) LSB, so each transition lies
# below the line and the INL at mid-scale is about -2 LSB from the end-point
# line. A line fitted to all the transitions would give about -0.67 LSB. The
# hits resolve 1/32 LSB, so the INL is flat within one hit from code 462 to
# 564, and the worst is the first code of that top.
test bow-end-point {a bow of 2 LSB shows as -2 LSB of INL at mid-scale} -body {
    set transitions {}
    for {set level 1} {$level < 1024} {incr level} {
        set input $level
        for {set pass 0} {$pass < 20} {incr pass} {
            set input [expr {$level - 8.0 * ($input / 1024.0) * (1.0 - $input / 1024.0)}]
        }
        lappend transitions $input
    }
    set result [histogram::linearity [ramp 32 $transitions]]
    set mid [lindex [dict get $result inl] 510]
    list [expr {abs($mid + 1.992) < 0.05}] [expr {abs([dict get $result inl_worst] - 1.992) < 0.05}] \
        [expr {abs([dict get $result inl_worst_code] - 511) < 64}] [expr {[dict get $result dnl_worst] < 0.1}]
} -result {1 1 1 1}

test dnl-worst-second {DNL +0.6 at code 100 and -0.8 at code 700 give 0.8 at 700} -body {
    set result [histogram::linearity [record_of [counts_with {100 80 700 10 900 60}]]]
    list [values_of $result dnl 100 100] [values_of $result dnl 700 700] \
        [figures $result {dnl_worst dnl_worst_code hits_per_code}]
} -result {0.600 -0.800 {0.800 700 50.000}}

test dnl-worst-first {DNL +0.8 at code 100 and -0.6 at code 700 give 0.8 at 100} -body {
    set result [histogram::linearity [record_of [counts_with {100 90 700 20 900 40}]]]
    list [values_of $result dnl 100 100] [values_of $result dnl 700 700] \
        [figures $result {dnl_worst dnl_worst_code hits_per_code}]
} -result {0.800 -0.600 {0.800 100 50.000}}

# INL +0.6 at code 200 and -0.8 at code 600, each back to zero two codes later
test inl-worst-second {INL +0.6 at code 200 and -0.8 at code 600 give 0.8 at 600} -body {
    set changes {200 80 201 35 202 35 599 30 600 30 601 90}
    set result [histogram::linearity [record_of [counts_with $changes]]]
    list [values_of $result inl 199 202] [values_of $result inl 599 601] \
        [figures $result {inl_worst inl_worst_code hits_per_code}]
} -result {{0.000 0.600 0.300 0.000} {-0.400 -0.800 0.000} {0.800 600 50.000}}

test inl-worst-first {INL +0.8 at code 200 and -0.6 at code 600 give 0.8 at 200} -body {
    set changes {200 90 201 30 202 30 599 35 600 35 601 80}
    set result [histogram::linearity [record_of [counts_with $changes]]]
    list [values_of $result inl 199 202] [values_of $result inl 599 601] \
        [figures $result {inl_worst inl_worst_code hits_per_code}]
} -result {{0.000 0.800 0.400 0.000} {-0.300 -0.600 0.000} {0.800 200 50.000}}

test record-file {a ramp record read from its file, with code 700 double and 701 missing} -body {
    set result [histogram::measure [file join $cases ramp_missing_code.txt]]
    list [values_of $result dnl 699 702] [figures $result {dnl_worst_code inl_worst inl_worst_code missing hits_per_code}]
} -result {{0.000 1.000 -1.000 0.000} {700 1.000 700 1 4.000}}

test sparse-ramp {a ramp of 3 hits per code fails} -body {
    histogram::linearity [ramp 3 [ideal_transitions]]
} -returnCodes error -match glob -result {*3.00 mean hits per code*at least 4*}

test bottom-not-reached {a ramp that starts inside code 3 fails} -body {
    histogram::linearity [ramp 32 [ideal_transitions] 3.5 1044.48]
} -returnCodes error -match glob -result {*code 0 has no hit*bottom*}

test top-not-reached {a ramp that stops inside code 1020 fails} -body {
    histogram::linearity [ramp 32 [ideal_transitions] -20.48 1020.5]
} -returnCodes error -match glob -result {*code 1023 has no hit*top*}

test code-out-of-range {a code above 1023 fails} -body {
    histogram::counts {0 1 1024}
} -returnCodes error -match glob -result {*conversion 2 of the record, counted from 0, is '1024'*}

test code-garbled {a garbled code fails} -body {
    histogram::counts {0 1 x2}
} -returnCodes error -match glob -result {*conversion 2 of the record, counted from 0, is 'x2'*}

test no-codes {an empty record fails} -body {
    histogram::linearity {}
} -returnCodes error -match glob -result {*code 0 has no hit*}

test file-missing {a missing ramp record fails} -body {
    histogram::measure [file join $cases no_such_ramp.txt]
} -returnCodes error -match glob -result {*no code record at*}

cleanupTests

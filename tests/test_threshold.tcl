# Threshold search tests

package require tcltest
namespace import ::tcltest::*
foreach library {ngspice threshold} {
    source [file join [file dirname [info script]] .. tcl $library.tcl]
}
set folder [file join [makeDirectory threshold_runs]]

# Search an ideal comparator with the given threshold in volts, and return threshold and count
proc ideal {label threshold guess stride {comparator ""}} {
    if {$comparator eq ""} {
        set comparator "Bcomp comp 0 V = (v(top_p) - v(top_n) > $threshold) ? 1.2 : 0"
    }
    set lines [list "* threshold search test" \
        "Vinp inp 0 0.7" "Rinp inp top_p 1" "Vinn inn 0 0.7" "Rinn inn top_n 1" \
        $comparator ".control" {*}[threshold::search case $guess $stride 0.70 0.6] ".endc" ".end"]
    set deck [file join $::folder $label.sp]
    ngspice::write $deck [join $lines \n]
    set log [ngspice::run $deck [file join $::folder $label.log]]
    return [list [ngspice::value $log threshold_case] [ngspice::value $log decisions_case]]
}

# Centre of the 39 uV cell that holds a threshold, as a bisection over +-80 mV gives it
proc cell_centre {threshold} {
    set cell [expr {0.16 / 4096}]
    set index [expr {min(4095, max(0, int(floor(($threshold + 0.08) / $cell))))}]
    return [format %.4f [expr {(($index + 0.5) * $cell - 0.08) * 1000}]]
}

puts "threshold searches on an ideal comparator"

test near-zero {a small positive threshold lands in its cell in fewer than 12 decisions} -body {
    lassign [ideal near_zero 0.00027 0 16] found decisions
    list [format %.4f $found] [expr {$decisions < 12}]
} -result [list [cell_centre 0.00027] 1]

test sign {a negative threshold gives the mirrored cell} -body {
    format %.4f [lindex [ideal sign -0.00027 0 16] 0]
} -result [cell_centre -0.00027]

test far {a threshold far from the guess is still found} -body {
    format %.4f [lindex [ideal far -0.0123 0 64] 0]
} -result [cell_centre -0.0123]

test guess-off {a guess 66 mV off is still found} -body {
    format %.4f [lindex [ideal guess_off 0.030 -0.036 64] 0]
} -result [cell_centre 0.030]

test guess-expression {the guess may be an expression of vectors} -body {
    format %.4f [lindex [ideal guess_expression -0.0351 {0.001 - 0.036} 64] 0]
} -result [cell_centre -0.0351]

test range-top {beyond +80 mV gives the top cell} -body {
    format %.4f [lindex [ideal range_top 0.1 0 16] 0]
} -result 79.9805

test range-bottom {beyond -80 mV gives the bottom cell} -body {
    format %.4f [lindex [ideal range_bottom -0.1 0 16] 0]
} -result -79.9805

test inverted {a comparator that decides the other way round is not found near its threshold} -body {
    format %.4f [lindex [ideal inverted 0.00027 0 16 "Bcomp comp 0 V = (v(top_p) - v(top_n) > 0.00027) ? 0 : 1.2"] 0]
} -result -79.9805

test slow-latch {a latch that leaves its start state 6 ns after the clock edge is read once resolved} -body {
    format %.4f [lindex [ideal slow_latch 0.00027 0 16 \
        "Bcomp comp 0 V = (time < 7n) ? 0 : ((v(top_p) - v(top_n) > 0.00027) ? 1.2 : 0)"] 0]
} -result [cell_centre 0.00027]

test missing-output {a deck without the comparator output fails} -body {
    ideal missing 0.00027 0 16 "Rcomp other 0 1k"
} -returnCodes error -match glob -result "ngspice:*"

cleanupTests

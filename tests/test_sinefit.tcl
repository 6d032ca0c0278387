# Sine fit and spectrum tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl sinefit.tcl]
set cases [file join [file dirname [info script]] cases]

set pi [expr {acos(-1.0)}]
set minus_half_dbfs [expr {512.0 * 10.0 ** (-0.5 / 20.0)}]

# Draw a Gaussian sample of unit sigma from Tcl's seeded generator
proc gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    return [expr {$radius * cos(2.0 * $::pi * rand())}]
}

# Build 4096 samples of 2007 cycles
#
# Harmonics are {order dBc ...}, noise is the Gaussian sigma in codes, and the
# quantizer is none, floor or round, clamped to 0 to 1023.
proc sine {amplitude offset phase {harmonics {}} {noise 0.0} {quantizer none} {seed 1241}} {
    expr {srand($seed)}
    set codes {}
    for {set index 0} {$index < 4096} {incr index} {
        set angle [expr {2.0 * $::pi * ((2007 * $index) % 4096) / 4096.0 + $phase}]
        set value [expr {$offset + $amplitude * cos($angle)}]
        foreach {order dbc} $harmonics {
            set value [expr {$value + $amplitude * 10.0 ** ($dbc / 20.0) * cos($order * $angle)}]
        }
        if {$noise > 0.0} {
            set value [expr {$value + $noise * [gaussian]}]
        }
        switch -- $quantizer {
            floor { set value [expr {min(1023, max(0, int(floor($value))))}] }
            round { set value [expr {min(1023, max(0, int(round($value))))}] }
        }
        lappend codes $value
    }
    return $codes
}

# Return 1 when a value lies within a tolerance of its expectation, else the value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return $value
}

# SNDR in dB of a sine of the given amplitude over a noise power in codes squared
proc sndr_of {amplitude noise_power} {
    return [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $noise_power)}]
}

puts "sine fits and spectra of 2007 cycles in 4096 codes"

test ideal-sndr {an ideal quantized sine at -0.5 dBFS gives 6.02 x 10 + 1.76 - 0.5 dB} -body {
    set result [sinefit::fit [sine $minus_half_dbfs 512.0 0.3 {} 0.0 floor] 2007]
    list [near [dict get $result sndr_db] 61.46 0.3] [near [dict get $result enob] 9.92 0.05] \
        [near [dict get $result level_dbfs] -0.5 0.01] [near [dict get $result offset] 511.5 0.02]
} -result {1 1 1 1}

# Noise power is sigma squared plus 1/12 code squared of rounding
test noise-sndr {sigma 1 code of noise on 487 codes gives 50.39 dB} -body {
    set result [sinefit::fit [sine 487.0 512.0 0.3 {} 1.0 round] 2007]
    near [dict get $result sndr_db] [sndr_of 487.0 [expr {1.0 + 1.0 / 12}]] 0.3
} -result 1

test noise-double {twice the noise power gives 47.55 dB} -body {
    set result [sinefit::fit [sine 487.0 512.0 0.3 {} [expr {sqrt(2.0)}] round] 2007]
    near [dict get $result sndr_db] [sndr_of 487.0 [expr {2.0 + 1.0 / 12}]] 0.3
} -result 1

test harmonic-sndr {a 3rd harmonic at -60 dBc is all the residual of an unquantized sine} -body {
    format %.3f [dict get [sinefit::fit [sine 487.0 512.0 0.3 {3 -60}] 2007] sndr_db]
} -result 60.000

test amplitude-offset {amplitude, offset and phase of a rounded sine are recovered} -body {
    set result [sinefit::fit [sine 300.25 600.4 0.9 {} 0.0 round] 2007]
    list [near [dict get $result amplitude] 300.25 0.03] [near [dict get $result offset] 600.4 0.03] \
        [near [dict get $result phase] 0.9 0.001] [near [dict get $result level_dbfs] [expr {20.0 * log10(300.25 / 512.0)}] 0.001]
} -result {1 1 1 1}

test phase-negative {a negative phase keeps its sign} -body {
    format %.4f [dict get [sinefit::fit [sine 300.0 512.0 -1.1] 2007] phase]
} -result -1.1000

test phase-positive {a positive phase keeps its sign} -body {
    format %.4f [dict get [sinefit::fit [sine 300.0 512.0 1.1] 2007] phase]
} -result 1.1000

test phase-inverted {an inverted sine shows as a phase turned by pi, amplitude positive} -body {
    set result [sinefit::fit [sine -300.0 512.0 0.4] 2007]
    list [format %.4f [dict get $result amplitude]] [format %.4f [dict get $result phase]]
} -result [list 300.0000 [format %.4f [expr {0.4 - $pi}]]]

test offset-negative {a negative offset keeps its sign} -body {
    format %.4f [dict get [sinefit::fit [sine 100.0 -37.25 0.2 {3 -60}] 2007] offset]
} -result -37.2500

test spectrum-full-scale {a sine of 512 codes amplitude is 0 dBFS in its bin} -body {
    set powers [sinefit::spectrum [sine 512.0 512.0 0.3]]
    list [llength $powers] [format %.3f [lindex $powers 2007]]
} -result {2049 0.000}

# A level of 512 codes holds twice the power of a sine of 512 codes amplitude
test spectrum-level {a -0.5 dBFS rounded sine is -0.50 dBFS, its DC at mid-scale +3.01 dBFS} -body {
    set powers [sinefit::spectrum [sine $minus_half_dbfs 512.0 0.3 {} 0.0 round]]
    list [format %.2f [lindex $powers 2007]] [format %.2f [lindex $powers 0]]
} -result {-0.50 3.01}

test spectrum-harmonic {a 3rd harmonic at -60 dBc folds to bin 1925} -body {
    set powers [sinefit::spectrum [sine $minus_half_dbfs 512.0 0.3 {3 -60}]]
    format %.2f [lindex $powers 1925]
} -result -60.50

test sfdr-exact {a 3rd harmonic at -60 dBc gives 60 dB of SFDR} -body {
    format %.3f [sinefit::sfdr [sine 487.0 512.0 0.3 {3 -60}] 2007]
} -result 60.000

test sfdr-quantized {the same harmonic through rounding gives 60 dB within 0.5 dB} -body {
    near [sinefit::sfdr [sine 487.0 512.0 0.3 {3 -60} 0.0 round] 2007] 60.0 0.5
} -result 1

# The 2nd harmonic folds to bin 82 and the 3rd to bin 1925
test spur-higher-bin {2nd at -70 and 3rd at -60 dBc give the 3rd} -body {
    lassign [sinefit::spur [sine 487.0 512.0 0.3 {2 -70 3 -60}] 2007] bin spur fundamental
    list $bin [format %.2f [expr {$fundamental - $spur}]]
} -result {1925 60.00}

test spur-lower-bin {2nd at -60 and 3rd at -70 dBc give the 2nd} -body {
    lassign [sinefit::spur [sine 487.0 512.0 0.3 {2 -60 3 -70}] 2007] bin spur fundamental
    list $bin [format %.2f [expr {$fundamental - $spur}]]
} -result {82 60.00}

test record-file {a sine record read from its file} -body {
    set result [sinefit::measure [file join $cases sine_ideal.txt] 2007]
    list [near [dict get $result sndr_db] 61.46 0.3] [near [dict get $result level_dbfs] -0.5 0.01] \
        [expr {[dict get $result sfdr_db] > 70.0}]
} -result {1 1 1}

test length-not-power {a record of 100 codes fails} -body {
    sinefit::measure [file join $cases sine_length_100.txt] 7
} -returnCodes error -match glob -result {*holds 100 codes, not a power of 2 of at least 64}

test length-short {a record of 32 codes fails} -body {
    sinefit::fit [lrange [sine 300.0 512.0 0.3] 0 31] 3
} -returnCodes error -match glob -result {*holds 32 codes, not a power of 2*}

test length-spectrum {a spectrum of 4095 codes fails} -body {
    sinefit::spectrum [lrange [sine 300.0 512.0 0.3] 0 end-1]
} -returnCodes error -match glob -result {*holds 4095 codes, not a power of 2*}

test cycles-zero {0 cycles fails} -body {
    sinefit::fit [sine 300.0 512.0 0.3] 0
} -returnCodes error -match glob -result {*cycles '0' is not a whole number from 1 to 2047*}

test cycles-nyquist {N/2 cycles fails} -body {
    sinefit::sfdr [sine 300.0 512.0 0.3] 2048
} -returnCodes error -match glob -result {*cycles '2048' is not a whole number from 1 to 2047*}

test cycles-fraction {a fractional cycle count fails} -body {
    sinefit::fit [sine 300.0 512.0 0.3] 2007.5
} -returnCodes error -match glob -result {*cycles '2007.5' is not a whole number*}

test code-nan {a nan code fails} -body {
    sinefit::fit [lreplace [sine 300.0 512.0 0.3] 5 5 nan] 2007
} -returnCodes error -match glob -result {*conversion 5 of the record, counted from 0, is 'nan', not a finite number}

test no-sine {a constant record fails} -body {
    sinefit::fit [lrepeat 4096 512] 2007
} -returnCodes error -match glob -result {*holds no sine at 2007 cycles}

cleanupTests

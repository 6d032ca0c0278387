# Sine-fit SNDR and spectrum

package require math::fourier
package require math::linearalgebra
source [file join [file dirname [info script]] records.tcl]

namespace eval sinefit {
    variable full_scale_codes 512.0
    variable shortest 64
    variable floor_dbfs -300.0
}

# Check the record length and return it
proc sinefit::check_length {codes} {
    variable shortest
    set count [llength $codes]
    if {$count < $shortest || ($count & ($count - 1)) != 0} {
        error "sinefit: the record holds $count codes, not a power of 2 of at least $shortest"
    }
    set index 0
    foreach code $codes {
        if {![string is double -strict $code] || [string match -nocase *nan* $code] || [string match -nocase *inf* $code]
                || abs(double($code)) > 1e300} {
            error "sinefit: conversion $index of the record, counted from 0, is '$code', not a finite number"
        }
        incr index
    }
    return $count
}

# Check that the cycle count is a coherent bin below Nyquist
proc sinefit::check_cycles {count cycles} {
    set highest [expr {$count / 2 - 1}]
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles > $highest} {
        error "sinefit: cycles '$cycles' is not a whole number from 1 to $highest for a record of $count codes"
    }
}

# Fit offset + amplitude * cos(2 pi cycles n / N + phase) at known frequency
#
# This is the three-parameter least-squares fit of IEEE 1241, with n = 0 at the
# first code and the phase in radians from -pi to pi. The SNDR takes the mean
# squared residual over all N codes.
proc sinefit::fit {codes cycles} {
    variable full_scale_codes
    set count [check_length $codes]
    check_cycles $count $cycles

    # Accumulate the normal equations of cosine, sine and offset
    #
    # The phase index is reduced modulo N before the angle is formed, so that
    # the angle keeps its precision late in the record.
    set step [expr {2.0 * acos(-1.0) / $count}]
    foreach name {cc cs cu ss su yc ys yu} {
        set $name 0.0
    }
    set cosines {}
    set sines {}
    set index 0
    foreach code $codes {
        set angle [expr {$step * (($cycles * $index) % $count)}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        lappend cosines $c
        lappend sines $s
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set cu [expr {$cu + $c}]
        set ss [expr {$ss + $s * $s}]
        set su [expr {$su + $s}]
        set yc [expr {$yc + $code * $c}]
        set ys [expr {$ys + $code * $s}]
        set yu [expr {$yu + $code}]
        incr index
    }

    # Solve for the three parameters
    set matrix [list [list $cc $cs $cu] [list $cs $ss $su] [list $cu $su [expr {double($count)}]]]
    lassign [math::linearalgebra::solveGauss $matrix [list $yc $ys $yu]] a b offset
    set amplitude [expr {hypot($a, $b)}]
    if {!($amplitude > 0.0)} {
        error "sinefit: the record holds no sine at $cycles cycles"
    }
    set phase [expr {atan2(-$b, $a)}]

    # Take the residual
    set squares 0.0
    foreach code $codes c $cosines s $sines {
        set residual [expr {$code - ($a * $c + $b * $s + $offset)}]
        set squares [expr {$squares + $residual * $residual}]
    }
    set noise [expr {$squares / $count}]
    if {!($noise > 0.0)} {
        error "sinefit: the record is an exact sine, so it has no SNDR"
    }
    set sndr [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $noise)}]
    return [dict create amplitude $amplitude offset $offset phase $phase sndr_db $sndr \
        enob [expr {($sndr - 1.76) / 6.02}] \
        level_dbfs [expr {20.0 * log10($amplitude / $full_scale_codes)}]]
}

# Return the power of bins 0 to N/2 in dBFS, from a DFT with no window
#
# A bin's power is that of the sine (or, at 0 and N/2, of the level) it
# holds, against the power of a sine of 512 codes amplitude. The DC bin
# therefore holds the mean code, which sits near +3 dBFS for a record centred
# on mid-scale. Empty bins are held at -300 dBFS to keep the logarithm finite.
proc sinefit::spectrum {codes} {
    variable full_scale_codes
    variable floor_dbfs
    set count [check_length $codes]
    set half [expr {$count / 2}]
    set reference [expr {$full_scale_codes * $full_scale_codes / 2.0}]
    set lowest [expr {10.0 ** ($floor_dbfs / 10.0)}]
    set bins [math::fourier::dft $codes]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $bins $bin] real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) / double($count) / $count}]
        if {$bin > 0 && $bin < $half} {
            set power [expr {2.0 * $power}]
        }
        lappend powers [expr {10.0 * log10(max($power / $reference, $lowest))}]
    }
    return $powers
}

# Return the largest bin from 1 to N/2 but the fundamental, its power and the fundamental's in dBFS
proc sinefit::spur {codes cycles} {
    set powers [spectrum $codes]
    check_cycles [llength $codes] $cycles
    set found -1
    set largest ""
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $cycles} {
            continue
        }
        set power [lindex $powers $bin]
        if {$largest eq "" || $power > $largest} {
            set largest $power
            set found $bin
        }
    }
    return [list $found $largest [lindex $powers $cycles]]
}

# Return the SFDR in dB, fundamental against the largest other bin
proc sinefit::sfdr {codes cycles} {
    lassign [spur $codes $cycles] bin spur fundamental
    return [expr {$fundamental - $spur}]
}

# Read a sine record and return its fit and SFDR
proc sinefit::measure {path cycles} {
    set codes [records::read_codes $path]
    set result [fit $codes $cycles]
    dict set result sfdr_db [sfdr $codes $cycles]
    return $result
}

# Datasheet plot input tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl datasheet.tcl]
set limits_file [file join [file dirname [info script]] .. signoff asatrim.limits.toml]

# Write the cases outside the tree
configure -tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [makeDirectory datasheet_cases_[pid]]

# Write a case file from a list of lines
proc case {name lines} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Lines of a linearity file, one DNL spike at a chosen code
proc linearity_lines {spike_code spike {last 1022}} {
    set lines {"# model linearity" "# code dnl_lsb inl_lsb"}
    for {set code 1} {$code <= $last} {incr code} {
        set dnl [expr {$code == $spike_code ? $spike : 0.01 * (($code % 5) - 2)}]
        lappend lines "$code $dnl [expr {0.001 * $code}]"
    }
    return $lines
}

# Lines of a spectrum file, the tone in a chosen bin
proc spectrum_lines {tone_bin {frequency_scale 1.0}} {
    set lines {"# model spectrum" "# bin frequency_hz level_dbfs"}
    for {set bin 0} {$bin <= 2048} {incr bin} {
        set level [expr {$bin == $tone_bin ? -0.5 : -95.0 + ($bin % 7)}]
        lappend lines [format "%d %.6f %.2f" $bin [expr {$frequency_scale * $bin * 1e6 / 4096}] $level]
    }
    return $lines
}

# Lines of a calibrate log
proc offset_lines {before after} {
    list "calibrate: threshold of the zero word $before mV" \
        "offset_after_mv = $after" "offset_before_mv = $before" "calibrated = 1"
}

test linearity-spike {a negative DNL spike counts as its magnitude} -body {
    set rows [datasheet::read_linearity [case lin_good.txt [linearity_lines 300 -0.45]]]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] [format %.3f [datasheet::dnl_magnitude $rows]]
} -result {1022 1 1022 0.450}

test linearity-spike-half {a spike of half the size reads half} -body {
    format %.3f [datasheet::dnl_magnitude [datasheet::read_linearity [case lin_half.txt [linearity_lines 700 0.225]]]]
} -result 0.225

test linearity-missing {a missing file fails with its name} -body {
    datasheet::read_linearity [file join $folder nowhere linearity.txt]
} -returnCodes error -match glob -result "datasheet: */nowhere/linearity.txt is missing"

test linearity-garbled {a short line fails with its number} -body {
    set lines [linearity_lines 300 0.1]
    lset lines 6 "5 0.01"
    datasheet::read_linearity [case lin_garbled.txt $lines]
} -returnCodes error -match glob -result "*lin_garbled.txt line 7: expected 'code dnl_lsb inl_lsb' as 3 numbers, got '5 0.01'"

test linearity-nan {a NaN level fails} -body {
    set lines [linearity_lines 300 0.1]
    lset lines 11 "10 nan 0.0"
    datasheet::read_linearity [case lin_nan.txt $lines]
} -returnCodes error -match glob -result "*lin_nan.txt line 12: expected*"

test linearity-gap {a skipped code fails} -body {
    set lines [linearity_lines 300 0.1]
    set lines [lreplace $lines 8 8]
    datasheet::read_linearity [case lin_gap.txt $lines]
} -returnCodes error -match glob -result "*lin_gap.txt line 9: code 8 where code 7 was expected"

test linearity-short {a file that stops early fails} -body {
    datasheet::read_linearity [case lin_short.txt [linearity_lines 300 0.1 1000]]
} -returnCodes error -match glob -result "*lin_short.txt holds codes 1 to 1000, not 1 to 1022"

test linearity-empty {a file of comments alone fails} -body {
    datasheet::read_linearity [case lin_empty.txt {"# nothing"}]
} -returnCodes error -match glob -result "*lin_empty.txt holds no data line"

test highest-order-a {the larger DNL second is picked} -body {
    datasheet::highest {tt 0.21 ss 0.37 ff 0.29}
} -result {ss 0.37}

test highest-order-b {the larger DNL first is picked} -body {
    datasheet::highest {tt 0.37 ss 0.21 ff 0.29}
} -result {tt 0.37}

test highest-tie {the first of equal DNL figures is picked} -body {
    datasheet::highest {tt 0.30 ss 0.37 ff 0.37}
} -result {ss 0.37}

test lowest-order-a {the lower SNDR second is picked} -body {
    datasheet::lowest {tt 59.4 ss 58.1 ff 59.0}
} -result {ss 58.1}

test lowest-order-b {the lower SNDR last is picked} -body {
    datasheet::lowest {tt 58.1 ss 59.4 ff 57.2}
} -result {ff 57.2}

test spectrum-good {a tone in bin 2007 is read whole} -body {
    set rows [datasheet::read_spectrum [case spec_good.txt [spectrum_lines 2007]]]
    list [llength $rows] [lindex $rows 2007 1] [lindex $rows 2007 2]
} -result {2049 489990.234375 -0.50}

test spectrum-factor-two {frequencies of twice the bin fail} -body {
    datasheet::read_spectrum [case spec_double.txt [spectrum_lines 2007 2.0]]
} -returnCodes error -match glob -result "*spec_double.txt line 4: bin 1 at 488.281250 Hz, where 244.140625 Hz was expected"

test spectrum-wrong-tone {a tone at half the input frequency fails} -body {
    datasheet::read_spectrum [case spec_half.txt [spectrum_lines 1003]]
} -returnCodes error -match glob -result "*spec_half.txt peaks in bin 1003 (*Hz), not at the input in bin 2007"

test spectrum-short {a spectrum of 2048 bins fails} -body {
    datasheet::read_spectrum [case spec_short.txt [lrange [spectrum_lines 2007] 0 end-1]]
} -returnCodes error -match glob -result "*spec_short.txt holds bins 0 to 2047, not 0 to 2048"

set csv_header "row,where,value,unit,netlist"
set corners {tt_1p20V_27C ss_1p14V_0C ff_1p26V_85C}

test figures-corners {each corner's figure, samples and other rows left out} -body {
    set path [case values_good.csv [list $csv_header \
        "model_sndr,ff_1p26V_85C,59.0,dB,model" "model_sndr,\"ss_1p14V_0C sample 3\",40.0,dB,model" \
        "model_dnl,tt_1p20V_27C,0.3,LSB,model" "model_sndr,tt_1p20V_27C,59.4,dB,model" \
        "model_sndr,ss_1p14V_0C,58.1,dB,model"]]
    set figures [datasheet::read_figures $path model_sndr $corners]
    list $figures [datasheet::lowest $figures]
} -result {{tt_1p20V_27C 59.4 ss_1p14V_0C 58.1 ff_1p26V_85C 59.0} {ss_1p14V_0C 58.1}}

test figures-missing-corner {a corner without a figure fails} -body {
    datasheet::read_figures [case values_short.csv [list $csv_header \
        "model_sndr,tt_1p20V_27C,59.4,dB,model" "model_sndr,ff_1p26V_85C,59.0,dB,model"]] model_sndr $corners
} -returnCodes error -match glob -result "*values_short.csv holds no model_sndr figure at ss_1p14V_0C"

test figures-garbled {a figure that is not a number fails} -body {
    datasheet::read_figures [case values_garbled.csv [list $csv_header \
        "model_sndr,tt_1p20V_27C,59.4,dB,model" "model_sndr,ss_1p14V_0C,n/a,dB,model"]] model_sndr $corners
} -returnCodes error -match glob -result "*values_garbled.csv line 3: expected a number for model_sndr at ss_1p14V_0C, got 'n/a'"

test figures-header {a file without signoff's header fails} -body {
    datasheet::read_figures [case values_header.csv {"model_sndr,tt_1p20V_27C,59.4,dB,model"}] model_sndr $corners
} -returnCodes error -match glob -result "*values_header.csv line 1: expected the header*"

test offsets-signed {the offset before trim keeps its sign, the last line counts} -body {
    datasheet::read_offsets [case log_good.txt [concat [offset_lines 3.5 0.9] [offset_lines -8.0273 0.1367]]]
} -result {-8.0273 0.1367}

test offsets-missing-after {a log without offset_after_mv fails} -body {
    datasheet::read_offsets [case log_no_after.txt [lrange [offset_lines -2.0 0.1] 2 end]]
} -returnCodes error -match glob -result "*log_no_after.txt holds no 'offset_after_mv = number' line"

test offsets-garbled {an offset that is not a number fails} -body {
    datasheet::read_offsets [case log_garbled.txt [list "offset_after_mv = 0.1x" "offset_before_mv = -2.0"]]
} -returnCodes error -match glob -result "*log_garbled.txt line 1: expected 'offset_after_mv = number', got 'offset_after_mv = 0.1x'"

test offsets-negative-magnitude {a negative offset after calibration fails} -body {
    datasheet::read_offsets [case log_negative.txt [offset_lines -2.0 -0.1]]
} -returnCodes error -match glob -result "*log_negative.txt line 2: offset_after_mv is a magnitude, but reads -0.1"

test offsets-missing-file {a missing sample log fails with its name} -body {
    datasheet::read_offsets [file join $folder sample_21 command.log]
} -returnCodes error -match glob -result "*sample_21/command.log is missing"

test limits-locked {corners and limits are read from the locked file} -body {
    set limits [datasheet::read_limits $limits_file]
    list [dict get $limits corners] [datasheet::limit $limits model_dnl max] [datasheet::limit $limits model_sndr min] \
        [datasheet::limit $limits offset_calibrated max] [datasheet::limit $limits offset_calibrated_mismatch samples] \
        [datasheet::limit $limits offset_calibrated_mismatch corners]
} -result {{tt_1p20V_27C ss_1p14V_0C ff_1p26V_85C} 0.5 57 1.56 20 ss_1p14V_0C}

test limits-absent {a row without the key asked for fails} -body {
    datasheet::limit [datasheet::read_limits $limits_file] model_sndr max
} -returnCodes error -match glob -result "*asatrim.limits.toml gives no max for the row model_sndr"

test limits-garbled {a line that is neither a table nor a key fails} -body {
    datasheet::read_limits [case limits_garbled.toml {"\[\[corner\]\]" "name = \"tt\"" "vdd 1.2"}]
} -returnCodes error -match glob -result "*limits_garbled.toml line 3: expected a table or 'key = value', got 'vdd 1.2'"

cleanupTests

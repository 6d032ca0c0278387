#!/usr/bin/env tclsh
# Whole-circuit DC conversions

set library [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
foreach name {ngspice stimulus codes endpoint threshold comparator_noise model_parameters model_run} {
    source [file join $library $name.tcl]
}

# Run ahead of the calibrate and model benches, whose runs can wait, and the calibration
# run, the head of the chain, at the priority of the decks that signoff starts
set ::env(ASATRIM_NICE) 5
set corner [ngspice::corner]
set root [pwd]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set period $stimulus::period
set reset_release [expr {3.25 * $period}]
set inputs [endpoint::test_inputs 1.6 0.94 8]
set alpha_estimate 0.985
set lsb [expr {2.0 * ($stimulus::vrefp - $stimulus::vrefn) * $alpha_estimate / 1024}]

# Demo mode converts three inputs once each
set demo [expr {[lsearch $argv --demo] >= 0}]
if {$demo} {
    set inputs {-0.4 0.0 0.4}
    set dithers {0.0}
} else {
    set dithers $endpoint::dither_lsb
}

# Return the common part of both decks
proc deck_top {title} {
    global corner root vdd
    return [join [list $title \
        ".include [dict get $corner header]" \
        ".include [dict get $corner netlist]" \
        ".include $root/cells/comparator_trim.spice" \
        ".include $root/cells/asatrim_core.spice" \
        [stimulus::sources $vdd] \
        [stimulus::control rst_n "pwl(0 0 $::reset_release 0 [expr {$::reset_release + 100e-12}] $vdd)"] \
        [stimulus::engine $root $vdd] \
        [stimulus::core]] \n]
}

# Return a PWL that steps through values at given times
proc steps {times values} {
    set points [list 0 [lindex $values 0]]
    foreach time [lrange $times 1 end] previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        lappend points $time $previous [expr {$time + 1e-9}] $value
    }
    return "pwl($points)"
}

# Calibrate from reset release
puts "adc: calibrating at [dict get $corner corner]"
set stop [expr {$reset_release + 162 * $period}]
set lines [list [deck_top "* adc bench, calibration run"] \
    "Vinp vinp_source 0 $stimulus::vcm" "Rinp vinp_source vinp 2k" \
    "Vinn vinn_source 0 $stimulus::vcm" "Rinn vinn_source vinn 2k" \
    [stimulus::control trim_load 0]]
foreach node [stimulus::bus trim_in 11] {
    lappend lines [stimulus::control $node 0]
}
lappend lines {*}[stimulus::calibration_run $stop $vdd]
ngspice::write [file join $folder calibrate.sp] [join $lines \n]
set calibration [ngspice::start [file join $folder calibrate.sp] [file join $folder calibrate.log] 0]

# Measure the model's parameters while the calibration runs, nominal arrays
if {!$demo} {
    lassign [model_parameters::measure $corner $root $folder {} adc] parameters capacitor_files
}
set log [ngspice::retry $calibration]
lassign [stimulus::calibration_result $log $vdd $reset_release] word ready_cycles
puts "adc: trim word [join $word {}] (polarity, coarse, fine)"

# Convert with the word loaded, one input a frame, in parts that run side by side
set conversions {}
foreach input $inputs {
    foreach dither $dithers {
        lappend conversions [list $input $dither]
    }
}
# One input a part, 63 clocks each
set parts [expr {$demo ? 1 : [llength $inputs]}]

# The conversions run at reltol=1e-3 as well. The linearity of the sampling path is
# held at the full tolerance by the sampling bench.
set per_part [expr {([llength $conversions] + $parts - 1) / $parts}]
set frame_start [expr {5 * $period}]
puts "adc: converting [llength $conversions] inputs with the word loaded, in $parts parts"

# Write the deck of one part and start it
proc start_part {part records} {
    global frame_start period lsb vdd word folder
    set times {}
    set vinp {}
    set vinn {}
    foreach record $records {
        lassign $record input dither
        set value [expr {$input + $dither * $lsb}]
        lappend times [expr {$frame_start + (14 * [llength $times] + 0.25) * $period}]
        lappend vinp [expr {$stimulus::vcm + $value / 2}]
        lappend vinn [expr {$stimulus::vcm - $value / 2}]
    }
    # done of the last conversion rises 15 clocks after its frame starts
    set stop [expr {$frame_start + (14 * [llength $records] + 2) * $period}]
    set lines [list [deck_top "* adc bench, conversion run, part $part"] \
        "Vinp vinp_source 0 [steps $times $vinp]" "Rinp vinp_source vinp 2k" \
        "Vinn vinn_source 0 [steps $times $vinn]" "Rinn vinn_source vinn 2k" \
        [stimulus::control trim_load $vdd]]
    foreach node [stimulus::bus trim_in 11] bit $word {
        lappend lines [stimulus::control $node [expr {$bit * $vdd}]]
    }
    set saved [lmap node [concat done [stimulus::bus code 9]] {string cat v( $node )}]
    lappend lines {*}[stimulus::transient 1n $stop $saved] \
        "wrdata [file join $folder codes$part.txt] [join $saved]" ".endc" ".end"
    set deck [file join $folder convert$part.sp]
    ngspice::write $deck [join $lines \n]
    return [open [list | tclsh [file join $::library run_deck.tcl] $deck [file join $folder convert$part.log] 2>@1] r]
}

# Each part runs in its own process with its own reruns, so that a part that stops
# early is run again at once rather than after the parts before it
set runs {}
for {set part 0} {$part < $parts} {incr part} {
    lappend runs [start_part $part [lrange $conversions [expr {$part * $per_part}] [expr {($part + 1) * $per_part - 1}]]]
}

# Read the codes at each rising edge of done
set handle [open [file join $folder records.txt] w]
puts $handle "# input_v dither_lsb code"
for {set part 0} {$part < $parts} {incr part} {
    set channel [lindex $runs $part]
    set output [read $channel]
    if {[catch {close $channel}]} {
        error "adc: conversion part $part failed: $output"
    }
    puts -nonewline $output
    set records [lrange $conversions [expr {$part * $per_part}] [expr {($part + 1) * $per_part - 1}]]
    set found [codes::at_done [codes::read_table [file join $folder codes$part.txt]] [expr {$vdd / 2}]]
    if {[llength $found] < [llength $records]} {
        error "adc: part $part gave [llength $found] rising edges of done, [llength $records] conversions expected"
    }
    set previous ""
    foreach record $records edge [lrange $found 0 [expr {[llength $records] - 1}]] {
        set time [lindex $edge 0]
        if {$previous ne "" && abs($time - $previous - 14 * $period) > 0.1 * $period} {
            error "adc: done came [format %.1f [expr {($time - $previous) / $period}]] clocks after the one before, not 14"
        }
        set previous $time
        puts $handle "$record [lindex $edge 1]"
    }
}
close $handle

# Report
set records [endpoint::read_records [file join $folder records.txt]]
if {$demo} {
    set index 0
    foreach record $records {
        incr index
        puts "input${index}_v = [format %+.3f [lindex $record 0]]"
        puts "code${index} = [lindex $record 2]"
    }
    puts "ready_cycles = [format %.2f $ready_cycles]"
    exit 0
}
lassign [endpoint::means $records [llength $dithers]] means_in means
foreach input $means_in mean $means deviation [endpoint::deviations $means_in $means] {
    puts "adc: input [format %+.4f $input] V, mean code [format %7.2f $mean], [format %+.3f $deviation] LSB from the end-point line"
}

# Convert the same inputs with the model, with the same word
puts "adc: converting the same [llength $conversions] inputs with the real-number model"
set handle [open [file join $folder model_inputs.txt] w]
foreach record $conversions {
    lassign $record input dither
    puts $handle [format %.9f [expr {$input + $dither * $lsb}]]
}
close $handle
set program [model_run::compile $root $folder]
model_run::run $program [file join $folder model.log] [list +parameters=$parameters \
    +capacitors=[lindex $capacitor_files 0] +seed=1 +trim=[join $word {}] \
    +dc_inputs=[file join $folder model_inputs.txt] +dc_codes=[file join $folder model_codes.txt]]
set handle [open [file join $folder model_codes.txt]]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[llength $lines] != [llength $conversions]} {
    error "adc: the model gave [llength $lines] codes for [llength $conversions] inputs"
}
set handle [open [file join $folder model_records.txt] w]
puts $handle "# input_v dither_lsb code"
foreach record $conversions line $lines {
    puts $handle "$record [lindex $line 1]"
}
close $handle
lassign [endpoint::means [endpoint::read_records [file join $folder model_records.txt]] [llength $dithers]] model_in model_means
foreach input $model_in mean $model_means transistor $means {
    puts "adc: input [format %+.4f $input] V, model mean code [format %7.2f $mean], [format %+.3f [expr {$mean - $transistor}]] LSB from the transistors"
}

puts "ready_cycles = [format %.2f $ready_cycles]"
puts "dc_error_lsb = [format %.4f [endpoint::worst $means_in $means]]"
puts "model_error_lsb = [format %.4f [endpoint::largest_difference $means_in $means $model_in $model_means]]"

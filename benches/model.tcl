#!/usr/bin/env tclsh
# Real-number model: linearity and spectrum

set root [pwd]
set library [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
foreach name {ngspice stimulus threshold comparator_noise model_parameters model_run records histogram sinefit} {
    source [file join $library $name.tcl]
}

set corner [ngspice::corner]
set folder [dict get $corner dir]
set seeds {}
for {set seed 1} {$seed <= 20} {incr seed} {
    lappend seeds $seed
}
set sine_cycles 2007

# Measure the comparator, the sampling path and the arrays at this corner
lassign [model_parameters::measure $corner $root $folder $seeds model] parameters capacitor_files noise_uv tau_track_s

# Run the model on each seed's arrays: calibration, ramp and sine, four seeds at a time
set program [model_run::compile $root $folder]
set results {}
set batch 4
for {set first 0} {$first < [llength $seeds]} {incr first $batch} {
    set runs {}
    foreach seed [lrange $seeds $first [expr {$first + $batch - 1}]] \
            capacitors [lrange $capacitor_files $first [expr {$first + $batch - 1}]] {
        set ramp [file join $folder ramp_seed$seed.txt]
        set sine [file join $folder sine_seed$seed.txt]
        lappend runs $seed $ramp $sine [model_run::start $program [file join $folder model_seed$seed.log] [list \
            +parameters=$parameters +capacitors=$capacitors +seed=$seed +ramp=$ramp +sine=$sine]]
    }
    foreach {seed ramp sine run} $runs {
        set text [model_run::finish $run]
        set linearity [histogram::measure $ramp]
        set spectrum [sinefit::measure $sine $sine_cycles]
        puts [format "model: seed %2d, word %s after %s clocks, DNL %.3f LSB, INL %.3f LSB, %d missing, SNDR %.2f dB, SFDR %.1f dB" \
            $seed [model_run::value $text trim_word] [model_run::value $text ready_cycles] [dict get $linearity dnl_worst] \
            [dict get $linearity inl_worst] [dict get $linearity missing] [dict get $spectrum sndr_db] [dict get $spectrum sfdr_db]]
        lappend results [dict create seed $seed linearity $linearity spectrum $spectrum ramp $ramp sine $sine]
    }
}

# Pick the worst seed of each figure
set worst_dnl [lindex $results 0]
set worst_sndr [lindex $results 0]
set missing 0
set inl 0.0
set sfdr ""
set enob ""
foreach result $results {
    set linearity [dict get $result linearity]
    set spectrum [dict get $result spectrum]
    if {[dict get $linearity dnl_worst] > [dict get $worst_dnl linearity dnl_worst]} {
        set worst_dnl $result
    }
    if {[dict get $spectrum sndr_db] < [dict get $worst_sndr spectrum sndr_db]} {
        set worst_sndr $result
    }
    set missing [expr {max($missing, [dict get $linearity missing])}]
    set inl [expr {max($inl, [dict get $linearity inl_worst])}]
    set sfdr [expr {$sfdr eq "" ? [dict get $spectrum sfdr_db] : min($sfdr, [dict get $spectrum sfdr_db])}]
    set enob [expr {$enob eq "" ? [dict get $spectrum enob] : min($enob, [dict get $spectrum enob])}]
}

# Keep the curves of the worst seeds for the datasheet
set handle [open [file join $folder linearity.txt] w]
puts $handle "# DNL and INL of seed [dict get $worst_dnl seed] at [dict get $corner corner], model"
puts $handle "# code dnl_lsb inl_lsb"
set code 1
foreach code_dnl [dict get $worst_dnl linearity dnl] code_inl [dict get $worst_dnl linearity inl] {
    puts $handle [format "%d %.4f %.4f" $code $code_dnl $code_inl]
    incr code
}
close $handle
set handle [open [file join $folder spectrum.txt] w]
puts $handle "# output spectrum of seed [dict get $worst_sndr seed] at [dict get $corner corner], model, 4096 samples at 1 MS/s"
puts $handle "# bin frequency_hz level_dbfs"
set bin 0
foreach level [sinefit::spectrum [records::read_codes [dict get $worst_sndr sine]]] {
    puts $handle [format "%d %.1f %.2f" $bin [expr {$bin * 1.0e6 / 4096}] $level]
    incr bin
}
close $handle

# Report
puts "model: worst DNL on seed [dict get $worst_dnl seed], worst SNDR on seed [dict get $worst_sndr seed]"
puts "dnl_lsb = [format %.4f [dict get $worst_dnl linearity dnl_worst]]"
puts "missing_codes = $missing"
puts "sndr_db = [format %.3f [dict get $worst_sndr spectrum sndr_db]]"
puts "inl_lsb = [format %.4f $inl]"
puts "enob_bits = [format %.3f $enob]"
puts "sfdr_db = [format %.2f $sfdr]"
puts "noise_uv = [format %.1f $noise_uv]"
puts "tau_track_ns = [format %.3f [expr {$tau_track_s * 1e9}]]"

#!/usr/bin/env tclsh
# Offset calibration of the comparator

set library [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
foreach name {ngspice stimulus threshold comparator_noise} {
    source [file join $library $name.tcl]
}

set corner [ngspice::corner]
set root [pwd]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set period $stimulus::period
set reset_release [expr {3.25 * $period}]
set lsb_mv 1.56
set trim_nodes [stimulus::bus trim 11]

# Find the blocks that the netlist from signoff leaves out
#
# A configuration that draws only the comparator and the trim DAC hands over their
# extracted netlists alone, so the other blocks come from their schematics here.
set defined {}
set handle [open [dict get $corner netlist]]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
        lappend defined [string tolower $name]
    }
}
close $handle
foreach block {comparator trim_dac} {
    if {$block ni $defined} {
        error "calibrate: the netlist [dict get $corner netlist] defines no $block"
    }
}
set schematic_blocks {}
foreach block {bias trim_reference cal_switch cdac_array clock_buffer} {
    if {$block ni $defined} {
        lappend schematic_blocks $block
    }
}
if {[llength $schematic_blocks] > 0} {
    puts "calibrate: schematics of [join $schematic_blocks {, }] taken from cells/"
}

# Return the deck lines shared by every run
proc common {title} {
    global corner root schematic_blocks
    set lines [list $title \
        ".include [dict get $corner header]" \
        ".include [dict get $corner netlist]"]
    foreach block $schematic_blocks {
        lappend lines ".include $root/cells/$block.spice"
    }
    lappend lines ".include $root/cells/comparator_trim.spice"
    return $lines
}

# Estimate the comparator noise, preamplifier and latch
puts "calibrate: .noise estimates of the preamplifier and the latch at [dict get $corner corner]"
set noise [comparator_noise::estimate common $folder $vdd]
dict with noise {}
puts "calibrate: preamplifier [format %.1f $preamp_uv] uV, latch [format %.1f $latch_uv] uV through a gain of [format %.2f $preamp_gain] over [format %.0f $integration_ps] ps, comparator [format %.1f $noise_uv] uV rms"

# Search the trim word with the engine, noise at the comparator input
puts "calibrate: engine search with [format %.0f $noise_uv] uV rms of seeded noise"
set stop [expr {$reset_release + 162 * $period}]
set noise_v [expr {$noise_uv * 1e-6}]
set lines [common "* calibrate bench, engine search"]
lappend lines [stimulus::sources $vdd] \
    [stimulus::control rst_n "pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] $vdd)"] \
    [stimulus::control trim_load 0]
foreach node [stimulus::bus trim_in 11] {
    lappend lines [stimulus::control $node 0]
}
lappend lines [stimulus::engine $root $vdd] \
    "* noise acts between the top plate and the comparator, one draw a clock" \
    "Vnoise noisy_p top_p dc 0 trrandom(2 $period [expr {0.25 * $period}] $noise_v 0)" \
    [stimulus::comparator_section noisy_p $trim_nodes] \
    "Xcal top_p top_n vcm cal vdd 0 cal_switch" \
    "* engine outputs that this bench leaves unused" \
    "Cunused_sample sample 0 10f"
foreach node [concat [stimulus::bus up 8] [stimulus::bus dn 8]] {
    lappend lines "Cunused_$node $node 0 10f"
}
# The search runs at reltol=1e-3, which halves it, because the thresholds of the word it
# finds are measured afterwards at the full tolerance.
lappend lines {*}[stimulus::calibration_run $stop $vdd]
ngspice::write [file join $folder search.sp] [join $lines \n]
set log [ngspice::retry [ngspice::start [file join $folder search.sp] [file join $folder search.log]]]
lassign [stimulus::calibration_result $log $vdd $reset_release] word ready_cycles
puts "calibrate: word [join $word {}] after [format %.1f $ready_cycles] clocks"

# Find the input thresholds, one short decision a run
#
# Each search starts where the threshold is expected. The loaded word and the hot run
# start near zero and near the cold threshold, and the full codes about 36 mV either side
# of the zero word's threshold, which is measured first.
set zero [lrepeat 12 0]
set full_positive [concat 0 [lrepeat 11 1]]
set full_negative [concat 1 [lrepeat 11 1]]
set sample [expr {[dict get $corner seed] ne ""}]
set cases [list zero $zero 0 64 loaded $word 0 16]
if {$sample} {
    puts "calibrate: thresholds at [dict get $corner temp] C, and of the found word at 85 C"
} else {
    lappend cases full_positive $full_positive {threshold_zero / 1000 - 0.036} 64 \
        full_negative $full_negative {threshold_zero / 1000 + 0.036} 64
    puts "calibrate: thresholds at [dict get $corner temp] C, and at the full trim codes"
}
set lines [common "* calibrate bench, input thresholds"]
set short_period 20e-9
lappend lines {*}[stimulus::threshold_sources $vdd $short_period] \
    [stimulus::comparator_section top_p $trim_nodes] \
    "Cload comp 0 10f" "Cload_logic clk_logic 0 10f"
foreach node $trim_nodes {
    lappend lines "V$node $node 0 0"
}

# Return the lines that set the trim sources to a word
proc load_word {word} {
    global trim_nodes vdd
    return [lmap node $trim_nodes bit $word {string cat "alter V$node dc = " [expr {$bit * $vdd}]}]
}

lappend lines ".control"
foreach {name tested guess stride} $cases {
    lappend lines {*}[load_word $tested] \
        {*}[threshold::search $name $guess $stride $stimulus::vcm [expr {$vdd / 2}]]
}
if {$sample} {
    lappend lines {*}[load_word $word] "option temp=85" \
        {*}[threshold::search hot {threshold_loaded / 1000} 16 $stimulus::vcm [expr {$vdd / 2}]]
}
lappend lines ".endc" ".end"
ngspice::write [file join $folder thresholds.sp] [join $lines \n]
set log [ngspice::run [file join $folder thresholds.sp] [file join $folder thresholds.log]]
if {$sample && ![regexp {TEMP = 85} $log]} {
    error "calibrate: the hot thresholds did not run at 85 C; see [file join $folder thresholds.log]"
}
set names [concat [lmap {name tested guess stride} $cases {set name}] [expr {$sample ? "hot" : ""}]]
foreach name $names {
    set threshold($name) [ngspice::value $log threshold_$name]
    puts "calibrate: threshold of the $name word [format %+.3f $threshold($name)] mV"
}

# Report
set after [expr {abs($threshold(loaded))}]
puts "offset_after_mv = [format %.4f $after]"
puts "offset_before_mv = [format %.4f $threshold(zero)]"
puts "calibrated = [expr {$after <= $lsb_mv ? 1 : 0}]"
puts "noise_uv = [format %.1f $noise_uv]"
puts "noise_preamp_uv = [format %.1f $preamp_uv]"
puts "noise_latch_uv = [format %.1f $latch_uv]"
puts "latch_integration_ps = [format %.0f $integration_ps]"
puts "search_cycles = [format %.1f $ready_cycles]"
if {$sample} {
    set hot [expr {abs($threshold(hot))}]
    puts "offset_hot_mv = [format %.4f $hot]"
    puts "calibrated_hot = [expr {$hot <= $lsb_mv ? 1 : 0}]"
} else {
    set range [expr {min(abs($threshold(full_positive) - $threshold(zero)), abs($threshold(full_negative) - $threshold(zero)))}]
    puts "trim_range_mv = [format %.3f $range]"
}

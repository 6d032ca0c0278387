#!/usr/bin/env tclsh
# One group of the model's block runs

set library [file dirname [file normalize [info script]]]
foreach name {ngspice stimulus threshold comparator_noise model_parameters} {
    source [file join $library $name.tcl]
}
lassign $argv group out
set corner [ngspice::corner]
set root [pwd]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set common [list model_parameters::top $corner $root]

switch -- $group {
    noise {set result [comparator_noise::estimate $common $folder $vdd]}
    comparator {set result [model_parameters::comparator $common $folder $vdd]}
    sampling {set result [model_parameters::sampling $corner $root $folder]}
    default {error "model_block: no group '$group'; use noise, comparator or sampling"}
}
set handle [open $out w]
puts $handle $result
close $handle

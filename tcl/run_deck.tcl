#!/usr/bin/env tclsh
# One deck and its reruns

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
lassign $argv deck log
if {[catch {ngspice::retry [ngspice::start $deck $log]} message]} {
    puts $message
    exit 1
}

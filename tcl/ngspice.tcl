# ngspice runs for command benches

namespace eval ngspice {}

# Read the corner and files that signoff hands a command bench
proc ngspice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq "" && $name ne "SEED"} {
        error "ngspice: SIGNOFF_$name is not set; run this bench through signoff run or signoff sim"
    }
    return $::env(SIGNOFF_$name)
}

proc ngspice::corner {} {
    set corner [dict create]
    foreach name {HEADER NETLIST DIR CORNER VDD TEMP} {
        dict set corner [string tolower $name] [setting $name]
    }
    dict set corner seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    foreach name {header netlist} {
        if {![file readable [dict get $corner $name]]} {
            error "ngspice: the $name file [dict get $corner $name] is missing"
        }
    }
    return $corner
}

# Write a deck
proc ngspice::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Return the niceness of a command bench's runs: ASATRIM_NICE if set, else 10
proc ngspice::niceness {} {
    if {![info exists ::env(ASATRIM_NICE)]} {
        return 10
    }
    set value $::env(ASATRIM_NICE)
    if {![string is integer -strict $value] || $value < 0 || $value > 19} {
        error "ngspice: ASATRIM_NICE is '$value', not a niceness from 0 to 19"
    }
    return $value
}

# Start one deck in batch mode, its output going to a log
#
# Command benches run ngspice at a lower priority than the decks that signoff starts
# itself, so that the power deck keeps its core. The adc bench, the longest chain, runs
# at a priority between the two, because its 24 conversion parts must finish within its
# time-out while the calibrate runs can wait.
#
# /usr/bin/time writes the run's CPU time beside its log (search.log, search.time), from
# which tcl/run_times.tcl tabulates a whole sign-off run.
proc ngspice::start {deck log {niceness ""}} {
    foreach tool {ngspice nice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            error "ngspice: $tool is not installed"
        }
    }
    if {$niceness eq ""} {
        set niceness [niceness]
    }
    set times [file rootname $log].time
    set command [list /usr/bin/time -f "cpu_seconds %U %S %e" -o $times nice -n $niceness ngspice -b $deck]
    return [list [open [list | {*}$command >& $log] w] $deck $log $niceness]
}

# Wait for a started deck and return its log, failing on any simulator error
proc ngspice::finish {run} {
    lassign $run channel deck log niceness
    set status [catch {close $channel} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set pattern {(?m)^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|timestep too small|Unable to open|no such command|is not a valid|Too (few|many) parameters|Transient op failed|is not available|no such vector}
    if {[regexp -line -- $pattern $text match]} {
        error "ngspice: $deck failed ('[string trim $match]'); see $log"
    }
    if {$status} {
        error "ngspice: $deck exited with an error ($message); see $log"
    }
    return $text
}

# Run one deck and return its log
proc ngspice::run {deck log {niceness ""}} {
    return [finish [start $deck $log $niceness]]
}

# Run a deck, and again with other numerics if it stops on a time step
#
# A run now and then stops with "timestep too small" where the latch regenerates. It is
# run again with the step limit moved from 2 to 1.9 ns, which changes the sequence of
# steps at the same tolerance, then at reltol=1e-4, and then with the step held to
# 0.2 ns. A retry that fails in another way, as the operating point at reltol=1e-4 did
# once, goes on to the next.
proc ngspice::retry {run} {
    lassign $run channel deck log niceness
    if {![catch {finish $run} text]} {
        return $text
    }
    if {![string match -nocase "*timestep too small*" $text]} {
        error $text
    }
    set handle [open $deck]
    set body [read $handle]
    close $handle
    set shifted [regsub -all -line {^(tran \S+ \S+) 0 2n$} $body {\1 0 1.9n}]
    set tight [string map {".option reltol=1e-3" ".option reltol=1e-4"} $body]
    set fine [regsub -all -line {^(tran \S+ \S+)( 0 \S+)?$} $tight {\1 0 0.2n}]
    puts "ngspice: [file tail $deck] stopped on a time step"
    foreach {name changed} [list shifted $shifted tight $tight fine $fine] {
        puts "ngspice: running [file tail $deck] again ($name)"
        set again [file rootname $deck]_$name.sp
        write $again $changed
        if {![catch {run $again [file rootname $log]_$name.log $niceness} text]} {
            return $text
        }
    }
    error $text
}

# Return the last value printed as "name = number"
proc ngspice::value {text name} {
    set found ""
    foreach line [split $text \n] {
        if {[regexp -nocase -- "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        error "ngspice: no value of $name in the log"
    }
    return $found
}

# Real-number model runs in Icarus

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval model_run {
    variable model_sources {model/asatrim_model.sv model/asatrim_model_top.sv rtl/sar_engine.sv benches/model_tb.sv}
}

# Compile Verilog sources with Icarus into a folder and return the program
#
# The sources default to the model, the engine and the model bench. A top module may be
# named, and a failure leaves iverilog's messages in NAME_compile.log.
proc model_run::compile {root folder {name model} {sources ""} {top ""}} {
    variable model_sources
    if {$sources eq ""} {
        set sources $model_sources
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model_run: $tool is not installed"
        }
    }
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "model_run: $path is missing; run the bench from the project's root"
        }
        lappend paths $path
    }
    set program [file join $folder $name.vvp]
    set log [file join $folder ${name}_compile.log]
    set options [expr {$top eq "" ? {} : [list -s $top]}]
    if {[catch {exec iverilog -g2012 -o $program {*}$options {*}$paths >& $log}]} {
        set handle [open $log]
        set text [string trim [read $handle]]
        close $handle
        error "model_run: iverilog failed on [join $sources {, }]: $text"
    }
    return $program
}

# Run the compiled model with plusargs and return its output
proc model_run::run {program log arguments} {
    return [finish [start $program $log $arguments]]
}

# Start the compiled model at a lower priority, its output going to a log
proc model_run::start {program log arguments} {
    if {[auto_execok /usr/bin/time] eq ""} {
        error "model_run: /usr/bin/time is not installed"
    }
    set niceness [ngspice::niceness]
    set times [file rootname $log].time
    return [list [open [list | /usr/bin/time -f "cpu_seconds %U %S %e" -o $times nice -n $niceness vvp -n $program {*}$arguments >& $log] w] $log]
}

# Wait for a started model run and return its output
proc model_run::finish {run} {
    lassign $run channel log
    set status [catch {close $channel} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status || [regexp -line {^(FATAL|ERROR|.*\$fatal)} $text]} {
        error "model_run: the model stopped; see $log"
    }
    return $text
}

# Return the value printed as "name = value" by the model bench
proc model_run::value {text name} {
    if {![regexp -line -- "^$name = (\\S+)$" $text -> value]} {
        error "model_run: the model printed no $name"
    }
    return $value
}

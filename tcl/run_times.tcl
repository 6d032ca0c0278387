#!/usr/bin/env tclsh
# CPU time of a sign-off run, by bench and part
#
# Command benches leave NAME.time beside each ngspice or vvp log, written by /usr/bin/time,
# and decks end their run.log with the line of tcl/cpu_time.tcl. Both hold
# "cpu_seconds USER SYSTEM [WALL]". A run folder that holds neither is listed as having
# no figure, never counted as zero.

namespace eval run_times {}

# Return the user plus system seconds of a time file or a deck log, or "" if it holds none
proc run_times::seconds {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found ""
    foreach line [split $text \n] {
        if {[regexp {^cpu_seconds\s+(\S+)\s+(\S+)(\s+\S+)?\s*$} $line -> user system]} {
            if {![string is double -strict $user] || ![string is double -strict $system] || $user < 0 || $system < 0} {
                error "$path: garbled CPU line '$line'"
            }
            if {$found ne ""} {
                error "$path: more than one CPU line"
            }
            set found [expr {$user + $system}]
        }
    }
    return $found
}

# Return the bench and the part of a run file, from its path below the run's folder
#
# Runs of a planted fault are named after the fault. A part is the log's name less any
# number at its end (convert0 to convert7 are one part), and a deck's part is "deck".
proc run_times::label {relative} {
    set parts [file split $relative]
    set index [lsearch -exact $parts spec]
    if {$index < 0 || $index + 1 >= [llength $parts] - 1} {
        set bench [lindex $parts 0]
        set prefix ""
    } else {
        set bench [lindex $parts [expr {$index + 1}]]
        set prefix [lrange $parts 0 [expr {$index - 1}]]
    }
    set fault [lsearch -exact $prefix faults]
    if {$fault >= 0 && $fault + 1 < [llength $prefix]} {
        set bench "$bench, fault [lindex $prefix [expr {$fault + 1}]]"
    }
    set name [file rootname [file tail $relative]]
    if {$name eq "run"} {
        set part deck
    } else {
        regsub {[0-9]+$} $name {} part
    }
    return [list $bench $part]
}

# Collect every run below a folder as a list of {bench part seconds path}
proc run_times::collect {folder} {
    if {![file isdirectory $folder]} {
        error "run_times: $folder is not a folder"
    }
    set runs {}
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        foreach path [lsort [glob -nocomplain -directory $current *]] {
            if {[file isdirectory $path]} {
                lappend pending $path
                continue
            }
            set relative [string range $path [expr {[string length $folder] + 1}] end]
            set tail [file tail $path]
            if {[file extension $tail] eq ".time"} {
                lappend runs [list {*}[label $relative] [seconds $path] $relative]
            } elseif {$tail eq "run.log.cmd"} {
                # A deck run: signoff started ngspice on run.sp itself
                set handle [open $path]
                set command [read $handle]
                close $handle
                if {![regexp {ngspice -b \S*run\.sp} $command]} {
                    continue
                }
                set log [file join [file dirname $path] run.log]
                set value [expr {[file readable $log] ? [seconds $log] : ""}]
                lappend runs [list {*}[label [file join [file dirname $relative] run.log]] $value \
                    [file join [file dirname $relative] run.log]]
            }
        }
    }
    if {[llength $runs] == 0} {
        error "run_times: no run with a CPU figure or a deck log below $folder"
    }
    return $runs
}

# Return the table rows {bench part runs seconds longest missing}, benches in order of CPU
proc run_times::table {runs} {
    set totals [dict create]
    foreach run $runs {
        lassign $run bench part seconds
        set key [list $bench $part]
        if {![dict exists $totals $key]} {
            dict set totals $key [list 0 0.0 0.0 0]
        }
        lassign [dict get $totals $key] count sum longest missing
        incr count
        if {$seconds eq ""} {
            incr missing
        } else {
            set sum [expr {$sum + $seconds}]
            set longest [expr {max($longest, $seconds)}]
        }
        dict set totals $key [list $count $sum $longest $missing]
    }
    set bench_sum [dict create]
    dict for {key value} $totals {
        set bench [lindex $key 0]
        set sum [expr {[dict exists $bench_sum $bench] ? [dict get $bench_sum $bench] : 0.0}]
        dict set bench_sum $bench [expr {$sum + [lindex $value 1]}]
    }
    set order [lsort -real -decreasing -stride 2 -index 1 [dict get $bench_sum]]
    set rows {}
    foreach {bench sum} $order {
        set parts {}
        dict for {key value} $totals {
            if {[lindex $key 0] eq $bench} {
                lappend parts [list [lindex $key 1] {*}$value]
            }
        }
        foreach part [lsort -real -decreasing -index 2 $parts] {
            lappend rows [list $bench {*}$part]
        }
    }
    return $rows
}

# Return the table in Markdown, in CPU minutes, and the runs with no figure
proc run_times::report {folders} {
    set runs {}
    foreach folder $folders {
        lappend runs {*}[collect $folder]
    }
    set total 0.0
    set lines [list "| Bench | Part | Runs | CPU minutes | Longest run, CPU minutes |" "|---|---|---|---|---|"]
    foreach row [table $runs] {
        lassign $row bench part count sum longest lost
        set total [expr {$total + $sum}]
        set note [expr {$lost > 0 ? " ($lost with no figure)" : ""}]
        lappend lines [format "| %s | %s | %d%s | %.1f | %.2f |" $bench $part $count $note [expr {$sum / 60}] [expr {$longest / 60}]]
    }
    lappend lines [format "| all | | %d | %.1f | |" [llength $runs] [expr {$total / 60}]]
    foreach run $runs {
        if {[lindex $run 2] eq ""} {
            lappend lines "no CPU figure: [lindex $run 3]"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tcl/run_times.tcl RUN_FOLDER ..."
        exit 2
    }
    if {[catch {run_times::report $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}

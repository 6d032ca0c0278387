#!/usr/bin/env tclsh
# CPU time of the calling ngspice
#
# A deck's control block ends with "shell tclsh $ROOT/tcl/cpu_time.tcl", which prints the
# user and system time that the ngspice above this script has used so far, because
# ngspice's own rusage reports wall time only. The line has no "=", so that signoff does
# not take it for a figure.

# Walk up from this process to the simulator
set process [pid]
for {set level 0} {$level < 8} {incr level} {
    if {[catch {open /proc/$process/stat} handle]} {
        puts "cpu_time: cannot read /proc/$process/stat"
        exit 1
    }
    set text [read $handle]
    close $handle
    if {![regexp {^\d+ \((.*)\) (.*)$} $text -> command rest]} {
        puts "cpu_time: /proc/$process/stat is not in the expected form"
        exit 1
    }
    set fields [split [string trim $rest]]
    if {$command eq "ngspice"} {
        set ticks [exec getconf CLK_TCK]
        puts [format "cpu_seconds %.2f %.2f" [expr {double([lindex $fields 11]) / $ticks}] \
            [expr {double([lindex $fields 12]) / $ticks}]]
        exit 0
    }
    set process [lindex $fields 1]
}
puts "cpu_time: no ngspice above process [pid]"
exit 1

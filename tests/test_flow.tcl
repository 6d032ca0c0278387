# Flow figure tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches flow.tcl]

# Write a finished run's files into a fresh work folder
proc fake_run {args} {
    set options [dict merge {
        setup 9.51494 hold 0.122576 setup_printed 9.51 hold_printed 0.12
        drc {} route_counts {178 14 0} complete 1 metrics {}
    } $args]
    set work [makeDirectory flow_[incr ::runs]]
    set logs [file join $work logs ihp-sg13g2 sar_engine base]
    set reports [file join $work reports ihp-sg13g2 sar_engine base]
    file mkdir $logs $reports
    set metrics [dict get $options metrics]
    if {$metrics eq ""} {
        set metrics "\{\n\t\"finish__timing__setup__ws\": [dict get $options setup],\n\t\"finish__timing__hold__ws\": [dict get $options hold]\n\}\n"
    }
    write $logs/6_report.json $metrics
    set report ""
    foreach {section slack} [list "finish report_checks -path_delay min" [dict get $options hold_printed] \
                                  "finish report_checks -path_delay max" [dict get $options setup_printed]] {
        append report "\n==========================================================================\n$section\n"
        append report "--------------------------------------------------------------------------\n"
        append report "Startpoint: ready (rising edge-triggered flip-flop clocked by clk')\n"
        append report "                                  $slack   slack (MET)\n"
    }
    write $reports/6_finish.rpt $report
    write $reports/5_route_drc.rpt [dict get $options drc]
    set log ""
    foreach count [dict get $options route_counts] {
        append log "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    if {[dict get $options complete]} {
        append log "\[INFO DRT-0198\] Complete detail routing.\n"
    }
    write $logs/5_2_route.log $log
    return $work
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set runs 0
set violation "  violation type: Short\n    srcs: net:net12 net:net40\n    bbox = ( 10.2, 20.1 ) - ( 10.4, 20.3 ) on Layer Metal2\n"

test figures-known {the three figures of a clean run, in order} -body {
    flow::figures [fake_run]
} -result {setup_slack_ns 9.51494 hold_slack_ns 0.122576 route_violations 0}

test figures-negative {a negative slack keeps its sign} -body {
    lrange [flow::figures [fake_run hold -0.0412 hold_printed -0.04]] 2 3
} -result {hold_slack_ns -0.0412}

test figures-swapped {setup and hold are not read from each other's sections} -body {
    flow::figures [fake_run setup 0.1225 hold 9.514 setup_printed 9.51 hold_printed 0.12]
} -returnCodes error -match glob -result {setup slack 0.1225 in *6_report.json, but 9.51 in *6_finish.rpt}

test violations-counted {two violations in report and log} -body {
    lindex [flow::figures [fake_run drc "$violation$violation" route_counts {30 2}]] 5
} -result 2

test violations-disagree {a report that lists fewer violations than the log fails} -body {
    flow::figures [fake_run drc $violation route_counts {30 2}]
} -returnCodes error -match glob -result {*5_route_drc.rpt lists 1 violations, but the last iteration in *5_2_route.log counts 2}

test violations-incomplete {a router that did not complete fails} -body {
    flow::figures [fake_run complete 0]
} -returnCodes error -match glob -result {*5_2_route.log: the detailed router did not complete}

test violations-garbled {an unknown line in the violation report fails} -body {
    flow::figures [fake_run drc "routing failed\n"]
} -returnCodes error -match glob -result {*5_route_drc.rpt line 1: expected*}

test metrics-missing {a missing metrics file fails} -body {
    set work [fake_run]
    file delete [file join $work logs ihp-sg13g2 sar_engine base 6_report.json]
    flow::figures $work
} -returnCodes error -match glob -result {*6_report.json is missing}

test metrics-garbled {a metrics file that is not JSON fails} -body {
    flow::figures [fake_run metrics "finish__timing__setup__ws = 9.5\n"]
} -returnCodes error -match glob -result {*6_report.json: not readable as JSON*}

test metrics-no-key {a metrics file without the hold slack fails} -body {
    flow::figures [fake_run metrics "\{\"finish__timing__setup__ws\": 9.5\}"]
} -returnCodes error -match glob -result {*6_report.json: no finish__timing__hold__ws}

test metrics-not-number {a slack that is not a number fails} -body {
    flow::figures [fake_run metrics "\{\"finish__timing__setup__ws\": \"N/A\", \"finish__timing__hold__ws\": 0.1\}"]
} -returnCodes error -match glob -result {*finish__timing__setup__ws is 'N/A', expected a number}

test report-no-section {a final report without the hold section fails} -body {
    set work [fake_run]
    write [file join $work reports ihp-sg13g2 sar_engine base 6_finish.rpt] "finish report_checks -path_delay max\n 9.51 slack (MET)\n"
    flow::figures $work
} -returnCodes error -match glob -result {*6_finish.rpt: no section 'finish report_checks -path_delay min'}

test route-report-missing {a missing violation report fails} -body {
    set work [fake_run]
    file delete [file join $work reports ihp-sg13g2 sar_engine base 5_route_drc.rpt]
    flow::figures $work
} -returnCodes error -match glob -result {*5_route_drc.rpt is missing}

cleanupTests

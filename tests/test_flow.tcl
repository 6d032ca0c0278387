# Flow figure tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches flow.tcl]
set cases [file join [file dirname [info script]] cases]

puts "flow reports and logs, clean and spoiled"

# Write a finished run's files into a fresh work folder
proc fake_run {args} {
    set options [dict merge {
        setup 9.51494 hold 0.122576 setup_printed 9.51 hold_printed 0.12
        drc {} route_counts {178 14 0} complete 1 metrics {}
        violators {} slew 1.8379323482513428 capacitance 0.24303986132144928 fanout 0.0 omit {}
        antenna "\[INFO GRT-0012\] Found 0 antenna violations.\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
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
    set checks [list "finish report_check_types -max_slew -max_cap -max_fanout -violators" [dict get $options violators]]
    foreach {check value limit} [list slew [dict get $options slew] 2.5074000358581543 \
                                      fanout [dict get $options fanout] 8.0 \
                                      capacitance [dict get $options capacitance] 0.30000001192092896] {
        lappend checks "finish max_${check}_check_slack" "$value\n" "finish max_${check}_check_limit" "$limit\n"
    }
    foreach {section body} $checks {
        if {$section ni [dict get $options omit]} {
            append report "\n==========================================================================\n$section\n"
            append report "--------------------------------------------------------------------------\n$body"
        }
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
    append log [dict get $options antenna]
    write $logs/5_2_route.log $log
    return $work
}

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set runs 0
set violation "  violation type: Short\n    srcs: net:net12 net:net40\n    bbox = ( 10.2, 20.1 ) - ( 10.4, 20.3 ) on Layer Metal2\n"

test figures-known {the figures of a clean run, in order} -body {
    flow::figures [fake_run]
} -result {setup_slack_ns 9.51494 hold_slack_ns 0.122576 route_violations 0 slew_slack_ns 1.8379323482513428 capacitance_slack_pf 0.24303986132144928 fanout_slack 0.0 antenna_violations 0}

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

test checks-swapped {slew, capacitance and fanout are not read from each other's sections} -body {
    lrange [flow::figures [fake_run slew 1.25 capacitance 0.125 fanout 2.0]] 6 11
} -result {slew_slack_ns 1.25 capacitance_slack_pf 0.125 fanout_slack 2.0}

test checks-zero {a slack of exactly zero is met} -body {
    lrange [flow::figures [fake_run slew 0.0 capacitance -0.0 fanout 0.0]] 6 11
} -result {slew_slack_ns 0.0 capacitance_slack_pf -0.0 fanout_slack 0.0}

test slew-negative {a negative slew slack fails} -body {
    flow::figures [fake_run slew -0.0123]
} -returnCodes error -match glob -result {*6_finish.rpt: 'finish max_slew_check_slack' is -0.0123, below zero}

test capacitance-negative {a negative capacitance slack fails} -body {
    flow::figures [fake_run capacitance -0.036960154]
} -returnCodes error -match glob -result {*6_finish.rpt: 'finish max_capacitance_check_slack' is -0.036960154, below zero}

test fanout-negative {a negative fanout slack fails} -body {
    flow::figures [fake_run fanout -8.0]
} -returnCodes error -match glob -result {*6_finish.rpt: 'finish max_fanout_check_slack' is -8.0, below zero}

test slew-garbled {a slew slack that is not a number fails} -body {
    flow::figures [fake_run slew "N/A\n"]
} -returnCodes error -match glob -result {*6_finish.rpt line *: expected one number under 'finish max_slew_check_slack', got 'N/A'}

test capacitance-garbled {a capacitance section with two numbers fails} -body {
    flow::figures [fake_run capacitance "0.243\n0.012"]
} -returnCodes error -match glob -result {*6_finish.rpt line *: expected one number under 'finish max_capacitance_check_slack', got '0.012'}

test fanout-garbled {an empty fanout section fails} -body {
    flow::figures [fake_run fanout ""]
} -returnCodes error -match glob -result {*6_finish.rpt: section 'finish max_fanout_check_slack' holds no number}

test slew-no-limit {a slack of 1e30, where no pin has a limit, fails} -body {
    flow::figures [fake_run slew 1.0000000150474662e+30]
} -returnCodes error -match glob -result {*'finish max_slew_check_slack' is 1.0000000150474662e+30, so no limit was checked}

foreach check {slew capacitance fanout} {
    test $check-missing "a final report without the $check slack fails" -body {
        flow::figures [fake_run omit [list "finish max_${check}_check_slack"]]
    } -returnCodes error -match glob -result "*6_finish.rpt: no section 'finish max_${check}_check_slack'"
}

test violators-fanout {a listed fanout violator fails, though every slack is met} -body {
    flow::figures [fake_run violators [read_case flow_violators_fanout.txt]]
} -returnCodes error -match glob -result {*6_finish.rpt: 1 violators under 'finish report_check_types *', first clkbuf_0_clk/X}

test violators-capacitance {every capacitance violator is counted, blank lines between} -body {
    flow::figures [fake_run violators [read_case flow_violators_capacitance.txt] capacitance -0.06]
} -returnCodes error -match glob -result {*6_finish.rpt: 3 violators under 'finish report_check_types *', first place148/X}

test violators-garbled {a violator list cut after its heading fails} -body {
    flow::figures [fake_run violators [read_case flow_violators_cut.txt]]
} -returnCodes error -match glob -result {*6_finish.rpt line *: 'max slew' under 'finish report_check_types *', expected no line}

test violators-missing {a final report without the violator list fails} -body {
    flow::figures [fake_run omit [list "finish report_check_types -max_slew -max_cap -max_fanout -violators"]]
} -returnCodes error -match glob -result {*6_finish.rpt: no section 'finish report_check_types -max_slew -max_cap -max_fanout -violators'}

test antenna-counted {antenna violations left after the last routing fail} -body {
    flow::figures [fake_run antenna "\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 3 pin violations.\n"]
} -returnCodes error -match glob -result {*5_2_route.log: the last antenna check finds 2 net and 3 pin violations}

test antenna-repaired {violations repaired before the last routing are not counted} -body {
    lindex [flow::figures [fake_run antenna [read_case flow_antenna_repaired.log]]] end
} -result 0

test antenna-left {violations left after repair and a second routing fail} -body {
    flow::figures [fake_run antenna [read_case flow_antenna_left.log]]
} -returnCodes error -match glob -result {*5_2_route.log: the last antenna check finds 1 net and 2 pin violations}

test antenna-missing {a log whose only antenna check comes before the last routing fails} -body {
    flow::figures [fake_run antenna "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {*5_2_route.log: no antenna check after the last detailed routing}

test antenna-half {a log without the pin count of the last antenna check fails} -body {
    flow::figures [fake_run antenna "\[INFO GRT-0012\] Found 0 antenna violations.\n\[INFO ANT-0002\] Found 0 net violations.\n"]
} -returnCodes error -match glob -result {*5_2_route.log: no antenna check after the last detailed routing}

test antenna-garbled {an antenna count that is not a number fails} -body {
    flow::figures [fake_run antenna "\[INFO ANT-0002\] Found some net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"]
} -returnCodes error -match glob -result {*5_2_route.log line 5: expected '\[INFO ANT-0002\] Found N net violations.', got '\[INFO ANT-0002\] Found some net violations.'}

cleanupTests

#!/usr/bin/env tclsh
# Engine place and route

package require json

namespace eval flow {}

# Read a whole file
proc flow::contents {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read one number from the flow's metrics
proc flow::metric {path key} {
    set text [contents $path]
    if {![json::validate $text] || [catch {json::json2dict $text} metrics]} {
        error "$path: not readable as JSON"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$path: $key is '$value', expected a number"
    }
    return $value
}

# Read the slack of the first path in one section of a report
proc flow::section_slack {path section} {
    set number 0
    set inside 0
    foreach line [split [contents $path] \n] {
        incr number
        if {$line eq $section} {
            set inside 1
        } elseif {$inside && [string match =====* $line]} {
            break
        } elseif {$inside && [regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]} {
            return $slack
        }
    }
    if {!$inside} {
        error "$path: no section '$section'"
    }
    error "$path line $number: section '$section' ends without a slack line"
}

# Read the body of one section of a report, without its rule
proc flow::section_body {path section} {
    set lines [split [contents $path] \n]
    set start [lsearch -exact $lines $section]
    if {$start < 0} {
        error "$path: no section '$section'"
    }
    set body {}
    set number [expr {$start + 1}]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr number
        if {[string match =====* $line]} {
            break
        }
        if {$number == $start + 2 && [regexp {^-+$} $line]} {
            continue
        }
        lappend body $number $line
    }
    return $body
}

# Read the slack of one electrical check, exactly zero being met
proc flow::check_slack {path section} {
    set value ""
    foreach {number line} [section_body $path $section] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$value ne "" || ![regexp {^\s*(-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*$} $line -> value]} {
            error "$path line $number: expected one number under '$section', got '$line'"
        }
    }
    if {$value eq ""} {
        error "$path: section '$section' holds no number"
    }

    # A slack of 1e30 or more is what the timer returns when no pin has a limit
    if {abs($value) >= 1e29} {
        error "$path: '$section' is $value, so no limit was checked"
    }
    if {$value < 0} {
        error "$path: '$section' is $value, below zero"
    }
    return $value
}

# Check that the list of slew, capacitance and fanout violators is empty
proc flow::violators {path section} {
    set listed {}
    set first ""
    foreach {number line} [section_body $path $section] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(\S+)\s+\S+\s+\S+\s+\S+ \(VIOLATED\)$} $line -> pin]} {
            lappend listed $pin
        } elseif {$first eq ""} {
            set first "$path line $number: '$line'"
        }
    }
    if {[llength $listed] > 0} {
        error "$path: [llength $listed] violators under '$section', first [lindex $listed 0]"
    }
    if {$first ne ""} {
        error "$first under '$section', expected no line"
    }
}

# Read the last antenna check after the last detailed routing
proc flow::antenna_violations {log} {
    set lines [split [contents $log] \n]
    set complete [lsearch -all -regexp $lines {^\[INFO DRT-0198\] Complete detail routing}]
    if {[llength $complete] == 0} {
        error "$log: the detailed router did not complete"
    }
    set nets ""
    set pins ""
    set number [expr {[lindex $complete end] + 1}]
    foreach line [lrange $lines $number end] {
        incr number
        if {[string match {\[INFO ANT-0002\]*} $line]} {
            if {![regexp {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $line -> nets]} {
                error "$log line $number: expected '\[INFO ANT-0002\] Found N net violations.', got '$line'"
            }
        } elseif {[string match {\[INFO ANT-0001\]*} $line]} {
            if {![regexp {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $line -> pins]} {
                error "$log line $number: expected '\[INFO ANT-0001\] Found N pin violations.', got '$line'"
            }
        }
    }
    if {$nets eq "" || $pins eq ""} {
        error "$log: no antenna check after the last detailed routing"
    }
    if {$nets > 0 || $pins > 0} {
        error "$log: the last antenna check finds $nets net and $pins pin violations"
    }
    return $nets
}

# Count the detailed router's violations in its report and check the count against its log
proc flow::route_violations {report log} {
    set count 0
    set number 0
    foreach line [split [contents $report] \n] {
        incr number
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {$count == 0 && [string trim $line] ne ""} {
            error "$report line $number: expected '  violation type: ...', got '$line'"
        }
    }
    set text [contents $log]
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $text]} {
        error "$log: the detailed router did not complete"
    }
    set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} $text]
    if {[llength $counts] == 0} {
        error "$log: no 'Number of violations = N.' line"
    }
    set last [lindex $counts end]
    if {$last != $count} {
        error "$report lists $count violations, but the last iteration in $log counts $last"
    }
    return $count
}

# Read the figures of a finished run
proc flow::figures {work} {
    set logs [file join $work logs ihp-sg13g2 sar_engine base]
    set reports [file join $work reports ihp-sg13g2 sar_engine base]
    set metrics [file join $logs 6_report.json]
    set final [file join $reports 6_finish.rpt]
    set setup [metric $metrics finish__timing__setup__ws]
    set hold [metric $metrics finish__timing__hold__ws]

    # Check the metrics against the final report, which prints two decimals
    foreach {name value section} [list setup $setup "finish report_checks -path_delay max" \
                                       hold $hold "finish report_checks -path_delay min"] {
        set printed [section_slack $final $section]
        if {abs($printed - $value) > 0.006} {
            error "$name slack $value in $metrics, but $printed in $final"
        }
    }
    set route_log [file join $logs 5_2_route.log]
    set violations [route_violations [file join $reports 5_route_drc.rpt] $route_log]

    # Fail on any slew, capacitance, fanout or antenna violation
    violators $final "finish report_check_types -max_slew -max_cap -max_fanout -violators"
    set slew [check_slack $final "finish max_slew_check_slack"]
    set capacitance [check_slack $final "finish max_capacitance_check_slack"]
    set fanout [check_slack $final "finish max_fanout_check_slack"]
    set antenna [antenna_violations $route_log]
    return [list setup_slack_ns $setup hold_slack_ns $hold route_violations $violations \
                slew_slack_ns $slew capacitance_slack_pf $capacitance fanout_slack $fanout \
                antenna_violations $antenna]
}

# Run the stock flow in the bench's own folder
proc flow::run {root folder} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "PDK_ROOT must name a folder that holds ihp-sg13g2"
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # Start from an empty work folder, because make would keep the results of an older run
    set work [file join $folder flow]
    file delete -force $work
    file mkdir $work
    set log [file join $folder flow.log]
    puts "flow: running the stock flow in $work, log in $log"
    set output [open $log w]
    set input [open [list | make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work finish 2>@1] r]
    set number 0
    set first_error ""
    while {[gets $input line] >= 0} {
        incr number
        puts $output $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: stage $stage"
        }
        if {$first_error eq "" && [regexp {^\[ERROR |^Error: } $line]} {
            set first_error "$log line $number: $line"
        }
    }
    close $output
    if {[catch {close $input} message]} {
        if {$first_error eq ""} {
            set first_error "no error line; see $log"
        }
        error "the flow failed ($message), first error at $first_error"
    }
    return $work
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "flow: SIGNOFF_DIR is not set; run this bench through signoff run or signoff sim"
        exit 1
    }
    if {[catch {flow::figures [flow::run [pwd] $::env(SIGNOFF_DIR)]} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# Output code records

namespace eval records {}

# Read one decimal code a line, in conversion order
#
# Leading zeros and spaces are allowed, as $fdisplay pads with them. Each code
# is read with scan, because Tcl would take a leading zero as an octal number.
proc records::read_codes {path {count ""}} {
    if {![file readable $path]} {
        error "records: no code record at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Check every line, allowing blank lines only at the end
    set codes {}
    set blank ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            if {$blank eq ""} {
                set blank $number
            }
            continue
        }
        if {$blank ne ""} {
            error "records: $path line $number holds a code after the blank line $blank, and blank lines are allowed only at the end"
        }
        if {![regexp {^([+-]?)0*([0-9]+)$} $line -> sign digits]} {
            error "records: $path line $number holds '$line', not an integer code from 0 to 1023"
        }
        if {[string length $digits] > 4} {
            error "records: $path line $number holds '$line', outside 0 to 1023"
        }
        scan $digits %d code
        if {$sign eq "-" && $code != 0} {
            set code [expr {-$code}]
        }
        if {$code < 0 || $code > 1023} {
            error "records: $path line $number holds '$line', outside 0 to 1023"
        }
        lappend codes $code
    }

    # Check the length
    if {[llength $codes] == 0} {
        error "records: $path holds no code"
    }
    if {$count ne "" && [llength $codes] != $count} {
        error "records: $path holds [llength $codes] codes, not $count"
    }
    return $codes
}

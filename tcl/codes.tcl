# Codes read at the rising edge of done

namespace eval codes {}

# Read a wrdata table of time, done and the code bits 9 down to 0
proc codes::read_table {path} {
    if {![file readable $path]} {
        error "codes: no waveform table at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "codes: $path line $number holds '$value', not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "codes: $path holds fewer than two time points"
    }
    return $rows
}

# Return {time code} at each rising edge of done, reading the bits at that edge
#
# wrdata writes a time column before every vector, so a row is
# t done t bit9 t bit8 ... t bit0.
proc codes::at_done {rows threshold} {
    set found {}
    set previous ""
    foreach row $rows {
        if {[llength $row] != 22} {
            error "codes: a row holds [llength $row] columns, not 22 (time and value of done and 10 bits)"
        }
        set time [lindex $row 0]
        set done [lindex $row 1]
        if {$previous ne "" && $previous < $threshold && $done >= $threshold} {
            set code 0
            for {set bit 0} {$bit < 10} {incr bit} {
                set level [lindex $row [expr {3 + 2 * $bit}]]
                set code [expr {$code * 2 + ($level >= $threshold)}]
            }
            lappend found [list $time $code]
        }
        set previous $done
    }
    return $found
}

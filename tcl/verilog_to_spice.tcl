# Gate-level Verilog to SPICE

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh verilog_to_spice.tcl GATES.v CELLS.spice SUBCKT OUT.spice"
}
lassign $argv verilog_file cells_file subckt_name out_file

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the kit's subcircuit pin orders
set cell_pins [dict create]
set cells_text [regsub -all {\n\+} [read_text $cells_file] " "]
foreach line [split $cells_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cell_pins [string tolower $cell] [string toupper [regexp -all -inline {\S+} $pins]]
    }
}
puts "verilog_to_spice: [dict size $cell_pins] subcircuits in $cells_file"

# Strip comments and attributes
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text
regsub -all {\(\*.*?\*\)} $text "" text

# Normalise escaped identifiers
proc clean_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return $name
}

# Split into statements
set statements [list]
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement ne ""} {
        lappend statements $statement
    }
}

set module_name ""
set port_order [list]
set port_ranges [dict create]
set instances [list]
set aliases [list]

foreach statement $statements {

    # Module header and port list
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name port_list]} {
        if {$module_name ne ""} {
            fail "more than one module in $verilog_file"
        }
        set module_name $name
        foreach port [split $port_list ","] {
            lappend port_order [clean_name $port]
        }
        continue
    }

    # Port directions and widths
    if {[regexp {^(input|output|inout) (?:wire )?(?:\[(\d+):(\d+)\] )?(\S+)$} $statement -> direction msb lsb name]} {
        set name [clean_name $name]
        if {$msb eq ""} {
            dict set port_ranges $name [list]
        } else {
            dict set port_ranges $name [list $msb $lsb]
        }
        continue
    }

    if {[regexp {^(wire|reg) } $statement] || $statement eq "endmodule"} {
        continue
    }

    # Net aliases
    if {[regexp {^assign (\S+(?: \[\d+\])?) = (\S+(?: \[\d+\])?)$} $statement -> left right]} {
        lappend aliases [list [clean_name $left] [clean_name $right]]
        continue
    }

    # Cell instances connected by name
    if {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
            dict set pins [string toupper $pin] [clean_name $net]
        }
        lappend instances [list $cell [clean_name $instance] $pins]
        continue
    }

    fail "cannot parse statement: $statement"
}

if {$module_name eq ""} {
    fail "no module in $verilog_file"
}
puts "verilog_to_spice: module $module_name, [llength $port_order] ports, [llength $instances] cells, [llength $aliases] aliases"

# Expand the ports, MSB first
set port_bits [list]
set port_names [dict create]
foreach port $port_order {
    if {![dict exists $port_ranges $port]} {
        fail "port $port has no direction"
    }
    set range [dict get $port_ranges $port]
    if {[llength $range] == 0} {
        lappend port_bits $port
        dict set port_names $port $port
        continue
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
        lappend port_bits "$port$i"
        dict set port_names "$port\[$i\]" "$port$i"
        dict set port_names "$port \[$i\]" "$port$i"
    }
}

# Name a net for SPICE
proc spice_net {net} {
    global port_names
    set net [string trim $net]
    if {[dict exists $port_names $net]} {
        return [dict get $port_names $net]
    }
    switch -regexp -- $net {
        {^1'b1$} { return vdd }
        {^1'b0$} { return vss }
        {^1'b[xz]$} { fail "undefined constant $net" }
    }
    if {[regexp {^(\S+) ?\[(\d+)\]$} $net -> base index]} {
        set net "${base}_$index"
    }
    return "n_[regsub -all {[^A-Za-z0-9_]} $net _]"
}

# Merge aliased nets, keeping the port name
set representative [dict create]
proc find_net {net} {
    global representative
    while {[dict exists $representative $net]} {
        set net [dict get $representative $net]
    }
    return $net
}
proc is_fixed {net} {
    global port_bits
    return [expr {$net in $port_bits || $net in {vdd vss}}]
}
foreach alias $aliases {
    set left [find_net [spice_net [lindex $alias 0]]]
    set right [find_net [spice_net [lindex $alias 1]]]
    if {$left eq $right} {
        continue
    }
    if {[is_fixed $left] && [is_fixed $right]} {
        fail "assign joins $left and $right, which needs a buffer or tie cell"
    }
    if {[is_fixed $left]} {
        dict set representative $right $left
    } else {
        dict set representative $left $right
    }
}

# Write the subcircuit
set lines [list "* $subckt_name from $module_name" ""]
set header ".subckt $subckt_name"
set width [string length $header]
foreach bit [concat $port_bits {vdd vss}] {
    if {$width + [string length $bit] > 100} {
        append header "\n+"
        set width 1
    }
    append header " $bit"
    incr width [expr {[string length $bit] + 1}]
}
lappend lines $header

set floating 0
foreach entry $instances {
    lassign $entry cell instance pins
    set key [string tolower $cell]
    if {![dict exists $cell_pins $key]} {
        fail "cell $cell of instance $instance is not in $cells_file"
    }
    set nodes [list]
    foreach pin [dict get $cell_pins $key] {
        if {$pin eq "VDD"} {
            lappend nodes vdd
        } elseif {$pin eq "VSS"} {
            lappend nodes vss
        } elseif {[dict exists $pins $pin] && [string trim [dict get $pins $pin]] ne ""} {
            lappend nodes [find_net [spice_net [dict get $pins $pin]]]
        } else {
            lappend nodes "float_[incr floating]"
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni [dict get $cell_pins $key]} {
            fail "pin $pin of $instance is not a pin of $cell"
        }
    }
    lappend lines "x[regsub -all {[^A-Za-z0-9_]} $instance {}] [join $nodes] $cell"
}
lappend lines ".ends $subckt_name" ""

set channel [open $out_file w]
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "verilog_to_spice: wrote $out_file with [llength $instances] cells and $floating unconnected outputs"

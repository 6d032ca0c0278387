# Trim DAC layout

drc off
units microns
load trim_dac

# Paint a box, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    set left [format %.3fum [expr {min($x1, $x2)}]]
    set right [format %.3fum [expr {max($x1, $x2)}]]
    box values $left [format %.3fum $y1] $right [format %.3fum $y2]
    paint $layer
}

proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal low to metal high, with pads on the metals between
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
        if {$level > $low} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Place one gencell with the origin of its cell at x y
proc place {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] dx dy
    popstack
    select cell $name
    move to [format %.3fum [expr {$x + $dx}]] [format %.3fum [expr {$y + $dy}]]
    select clear
}

# Place one transistor, its contacts on metal1 only
proc device {name type x y args} {
    place $name $type $x $y nf 1 viasrc 0 viadrn 0 viagate 0 {*}$args
}

# Draw a tie with a row of contacts along its middle. Draw n-well ties 1 um
# wide, because the GDS puts nBuLay under them (NBL.a).
proc tie {type x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect $type $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${type}c [expr {$x1 + 0.07}] [expr {$middle - 0.08}] [expr {$x2 - 0.07}] [expr {$middle + 0.08}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Label a port on metal in the top cell
proc label_port {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Count trailing zeros, so that 1, 2, 3, 4 ... give 0, 1, 0, 2 ...
proc ruler {n} {
    set rank 0
    while {($n >> $rank) % 2 == 0} {incr rank}
    return $rank
}

# Set out the array: rows of 11 fine or 18 coarse units, a dummy unit at
# each end and a dummy row at the bottom and top
set row_pitch 5.4
set row_types {dummy fine fine coarse fine fine fine coarse fine fine dummy}
set fine_pitch 10.08
set array_right 111.0
set sink_x 113.25
set bottom -1.35
set bus_nets {tcoarse tfine t10_on t9_on t8_on t7_on t6_on t5_on t4_on t3_on t2_on t1_on t0_on}
proc bus_x {net} {
    return [expr {-3.0 - 0.6 * [lsearch $::bus_nets $net]}]
}

# Describe each unit: source half width, drain offset, gate contact y, contact top
dict set unit fine   {type sg13_lv_nmos w 0.5 l 8 half 4.34 drain 4.19 gate -0.375 contact 0.275 switch 5.0 pitch 10.08 count 11}
dict set unit coarse {type sg13_lv_nmos w 1   l 4 half 2.34 drain 2.19 gate -0.625 contact 0.525 switch 3.0 pitch 6.16 count 18}
dict set unit dummy  [dict get $unit fine]

# Spread the fine units: t0 in the centre, then point-symmetric pairs, from
# the edge inwards, take t5 to t1 by the ruler sequence of the pair index
set pairs {}
foreach row {1 2 4 5 6 8 9} {
    for {set column 1} {$column < 10} {incr column} {
        set partner [expr {10 - $row}],[expr {10 - $column}]
        if {"$row,$column" < $partner} {
            set distance [expr {hypot(($column - 5) * $fine_pitch, ($row - 5) * $row_pitch)}]
            lappend pairs [list $distance $row,$column $partner]
        }
    }
}
set bits [dict create 5,5 0]
set index 0
foreach pair [lsort -real -decreasing -index 0 [lsort -index 1 $pairs]] {
    set bit [expr {5 - [ruler [incr index]]}]
    dict set bits [lindex $pair 1] $bit
    dict set bits [lindex $pair 2] $bit
}

# Spread the coarse units by the ruler sequence along row 3, turned by half a
# row so that t6 sits in the middle, and row 7 as its mirror. One of the two
# t6 units is spare and is drawn as a dummy.
for {set index 0} {$index < 16} {incr index} {
    set bit [expr {10 - [ruler [expr {($index + 8) % 16 + 1}]]}]
    dict set bits 3,[expr {$index + 1}] $bit
    dict set bits 7,[expr {16 - $index}] $bit
}
dict set bits 3,8 dummy

# Draw the unit array
puts "trim_dac: unit array"
set bus_bottom {}
set bus_top {}
for {set row 0} {$row < 11} {incr row} {
    set kind [lindex $row_types $row]
    set geometry [dict get $unit $kind]
    dict with geometry {}
    set y [expr {$row * $row_pitch}]
    set gate_net [expr {$kind eq "coarse" ? "tcoarse" : "tfine"}]
    set top_bit [expr {$kind eq "coarse" ? 10 : 5}]
    set reach {}

    # Tie the substrate under the row
    tie ptap -0.5 [expr {$y - 1.35}] $array_right [expr {$y - 1.05}]
    rect metal1 -2.0 [expr {$y - 1.35}] 112.5 [expr {$y - 1.05}]

    for {set column 0} {$column < $count} {incr column} {
        set xs [expr {$half + $column * $pitch}]
        set xw [expr {$xs + $switch}]
        set bit dummy
        if {[dict exists $bits $row,$column]} {set bit [dict get $bits $row,$column]}
        device source_${row}_$column $type $xs $y w $w l $l topc 0 botc 1

        # A dummy is the long device alone, with every terminal on vss so that LVS drops
        # it. Only the long devices need like neighbours, and a dummy switch would cost a
        # device evaluation in every simulation of the extracted cell.
        if {$bit eq "dummy"} {
            rect metal1 [expr {$xs - $drain - 0.13}] [expr {$y - 1.05}] [expr {$xs + $drain + 0.13}] [expr {$y + $contact}]
            continue
        }
        device switch_${row}_$column sg13_lv_nmos $xw [expr {$y + 0.19}] w 0.5 l 0.13 topc 1 botc 0

        # Join source and switch, switch source to the substrate tie
        rect metal1 [expr {$xs + $drain - 0.13}] [expr {$y - 0.085}] [expr {$xw - 0.125}] [expr {$y + 0.275}]
        rect metal1 [expr {$xw + 0.125}] [expr {$y - 1.05}] [expr {$xw + 0.385}] [expr {$y + 0.275}]

        # Take the gate to the bias track below the row, which ends at the last unit
        set bias_end [expr {$xs + 0.3}]
        rect metal1 [expr {$xs - 0.3}] [expr {$y + $gate - 0.11}] [expr {$xs + 0.3}] [expr {$y + $gate + 0.11}]
        via 1 $xs [expr {$y + $gate}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - 1.35}] [expr {$xs + 0.1}] [expr {$y + $gate + 0.15}]
        via 2 $xs [expr {$y - 1.2}]

        # Take the drain to the sink track, which starts at the first unit
        if {![info exists sink_start]} {set sink_start [expr {$xs - $drain - 0.3}]}
        via 1 [expr {$xs - $drain}] [expr {$y + 0.095}]
        rect metal2 [expr {$xs - $drain - 0.1}] [expr {$y - 0.055}] [expr {$xs - $drain + 0.1}] [expr {$y + 1.1}]
        via 2 [expr {$xs - $drain}] [expr {$y + 0.95}]

        # Take the switch gate to the track of its bit
        set track [expr {$y + 1.4 + 0.45 * ($top_bit - $bit)}]
        dict set reach $bit [expr {$xw + 0.3}]
        rect metal1 [expr {$xw - 0.16}] [expr {$y + 0.485}] [expr {$xw + 0.16}] [expr {$y + 0.8}]
        via 1 $xw [expr {$y + 0.69}]
        rect metal2 [expr {$xw - 0.1}] [expr {$y + 0.54}] [expr {$xw + 0.1}] [expr {$track + 0.15}]
        via 2 $xw $track
    }
    if {$kind eq "dummy"} continue

    # Run the row tracks: bias below, sink and one track a bit above
    rect metal3 [expr {[bus_x $gate_net] - 0.3}] [expr {$y - 1.3}] $bias_end [expr {$y - 1.1}]
    via 3 [bus_x $gate_net] [expr {$y - 1.2}]
    dict set bus_top $gate_net [expr {$y - 1.05}]
    rect metal3 $sink_start [expr {$y + 0.85}] [expr {$sink_x + 0.3}] [expr {$y + 1.05}]
    via 3 $sink_x [expr {$y + 0.95}]
    unset sink_start
    dict for {bit end} $reach {
        set net t${bit}_on
        set track [expr {$y + 1.4 + 0.45 * ($top_bit - $bit)}]
        rect metal3 [expr {[bus_x $net] - 0.3}] [expr {$track - 0.1}] $end [expr {$track + 0.1}]
        via 3 [bus_x $net] $track
        if {![dict exists $bus_bottom $net]} {dict set bus_bottom $net [expr {$track - 0.15}]}
    }
}

# Join the row ties on the right
set top_row_y [expr {10 * $row_pitch}]
rect metal1 111.5 $bottom 112.5 [expr {$top_row_y - 1.05}]

puts "trim_dac: top band"

# Lay out the top band: buffers on the left, polarity block in the middle,
# cascode rail on the right, one vdd line along the top edge
set centre 55.25
set pol_y 59.0
set driver_y [expr {$pol_y - 1.9}]
set buffer_y [expr {$pol_y - 2.7}]
set gate_y [expr {$pol_y + 2.5}]
set vcas_y [expr {$pol_y + 3.2}]
set tcoarse_y [expr {$pol_y - 3.7}]
set top [expr {$pol_y + 4.6}]
set vdd_y [expr {$top - 0.6}]

# A mirror of -1 flips the inverter left to right
proc inverter {name x y {mirror 1}} {
    device ${name}_n sg13_lv_nmos $x $y w 0.3 l 0.13 topc 1 botc 0
    device ${name}_p sg13_lv_pmos $x [expr {$y + 1.2}] w 0.6 l 0.13 topc 0 botc 1

    # Join gates and bring out the input on metal2
    rect metal1 [expr {$x - $mirror * 0.13}] [expr {$y + 0.195}] [expr {$x + $mirror * 0.13}] [expr {$y + 0.855}]
    rect metal1 [expr {$x - $mirror * 0.13}] [expr {$y + 0.44}] [expr {$x + $mirror * 0.5}] [expr {$y + 0.66}]
    via 1 [expr {$x + $mirror * 0.35}] [expr {$y + 0.55}]
    rect metal2 [expr {$x + $mirror * 0.25}] [expr {$y + 0.4}] [expr {$x + $mirror * 0.45}] [expr {$y + 0.7}]

    # Join drains on metal2
    rect metal1 [expr {$x - $mirror * 0.385}] [expr {$y - 0.4}] [expr {$x - $mirror * 0.125}] [expr {$y - 0.015}]
    via 1 [expr {$x - $mirror * 0.255}] [expr {$y - 0.25}]
    via 1 [expr {$x - $mirror * 0.255}] [expr {$y + 1.295}]
    rect metal2 [expr {$x - $mirror * 0.355}] [expr {$y - 0.4}] [expr {$x - $mirror * 0.155}] [expr {$y + 1.445}]

    # Take the sources to the ties
    rect metal1 [expr {$x + $mirror * 0.125}] [expr {$y - 1.0}] [expr {$x + $mirror * 0.385}] [expr {$y - 0.015}]
    rect metal1 [expr {$x + $mirror * 0.125}] [expr {$y + 1.065}] [expr {$x + $mirror * 0.385}] [expr {$y + 2.2}]
}

# Place the control buffers, t0 on the left, each a pin and a restoring inverter
set buffer_pitch 2.6
for {set bit 0} {$bit < 12} {incr bit} {
    set x [expr {1.0 + $bit * $buffer_pitch}]
    inverter buffer${bit}_on $x $buffer_y
    inverter buffer${bit}_in [expr {$x + 1.2}] $buffer_y
    rect metal2 [expr {$x + 0.25}] [expr {$buffer_y + 0.45}] [expr {$x + 1.045}] [expr {$buffer_y + 0.65}]

    # Bring the input up to the cell edge
    rect metal2 [expr {$x + 1.45}] [expr {$buffer_y + 0.4}] [expr {$x + 1.65}] $top
    label_port t$bit metal2 [expr {$x + 1.45}] [expr {$top - 0.4}] [expr {$x + 1.65}] $top [expr {14 - $bit}]

    # Take the output to its track, which runs left to the bus
    if {$bit == 11} continue
    set xo [expr {$x - 0.255}]
    set net t${bit}_on
    set track [expr {$pol_y - 1.95 + 0.45 * (10 - $bit)}]
    rect metal2 [expr {$xo - 0.1}] [expr {$buffer_y - 0.4}] [expr {$xo + 0.1}] [expr {$track + 0.15}]
    via 2 $xo $track
    rect metal3 [expr {[bus_x $net] - 0.3}] [expr {$track - 0.1}] [expr {$xo + 0.2}] [expr {$track + 0.1}]
    via 3 [bus_x $net] $track
    dict set bus_top $net [expr {$track + 0.15}]
}
set buffer_right [expr {1.0 + 11 * $buffer_pitch + 1.2}]
rect nwell 0.2 [expr {$buffer_y + 0.685}] [expr {$buffer_right + 0.8}] [expr {$buffer_y + 3.45}]
tie ntap 0.5 [expr {$buffer_y + 2.2}] [expr {$buffer_right + 0.5}] [expr {$buffer_y + 3.2}]
tie ptap 0.5 [expr {$buffer_y - 1.3}] [expr {$buffer_right + 0.5}] [expr {$buffer_y - 1.0}]
rect metal1 -2.0 $bottom -1.0 [expr {$buffer_y - 1.0}]
rect metal1 -2.0 [expr {$buffer_y - 1.3}] 0.5 [expr {$buffer_y - 1.0}]
label_port vss metal1 -2.0 $bottom -1.0 [expr {$bottom + 0.4}] 18

# Join the buffer well tie to the vdd line
rect metal1 0.5 [expr {$buffer_y + 3.2}] 1.0 $vdd_y
rect metal1 [expr {$buffer_right}] [expr {$buffer_y + 3.2}] [expr {$buffer_right + 0.5}] $vdd_y

# Place the polarity cascodes, mirrored about the array centre
device pol_p sg13_lv_nmos [expr {$centre - 0.6}] $pol_y w 4 l 0.13 topc 1 botc 0
device pol_n sg13_lv_nmos [expr {$centre + 0.6}] $pol_y w 4 l 0.13 topc 1 botc 0

# Take the shared source down to a sink track in the top dummy row, so that
# it crosses neither drain and pre_p and pre_n keep equal loads
set sink_y [expr {$top_row_y + 0.6}]
rect metal1 [expr {$centre - 0.475}] [expr {$pol_y - 1.2}] [expr {$centre + 0.475}] [expr {$pol_y + 0.5}]
via 1 $centre [expr {$pol_y - 1.0}]
rect metal2 [expr {$centre - 0.1}] [expr {$sink_y - 0.15}] [expr {$centre + 0.1}] [expr {$pol_y - 0.85}]
via 2 $centre $sink_y
rect metal3 [expr {$centre - 0.3}] [expr {$sink_y - 0.1}] [expr {$sink_x + 0.3}] [expr {$sink_y + 0.1}]
via 3 $sink_x $sink_y
rect metal4 [expr {$sink_x - 0.15}] [expr {$row_pitch + 0.8}] [expr {$sink_x + 0.15}] [expr {$sink_y + 0.15}]

# Place the drivers, mirrored, fed along their own tracks from the t11 buffer
set t11_x [expr {1.0 + 11 * $buffer_pitch}]
foreach {side sign net xo track} [list \
        p -1 pre_p [expr {$t11_x + 0.945}] [expr {$driver_y - 0.5}] \
        n 1 pre_n [expr {$t11_x - 0.255}] [expr {$driver_y - 1.0}]] {
    set xp [expr {$centre + $sign * 0.6}]
    set xd [expr {$centre + $sign * 3.0}]
    set xpre [expr {$xp + $sign * 0.255}]
    inverter driver_$side $xd $driver_y $sign

    # Bring the drain up to the cell edge
    via 1 $xpre $pol_y
    rect metal2 [expr {$xpre - 0.1}] [expr {$pol_y - 0.15}] [expr {$xpre + 0.1}] $top
    label_port $net metal2 [expr {$xpre - 0.1}] [expr {$top - 0.4}] [expr {$xpre + 0.1}] $top [expr {$side eq "p" ? 1 : 2}]

    # Join the driver output to the cascode gate
    set xdo [expr {$xd - $sign * 0.255}]
    rect metal2 [expr {$xdo - 0.1}] [expr {$driver_y + 1.4}] [expr {$xdo + 0.1}] [expr {$gate_y + 0.15}]
    via 1 $xdo $gate_y
    rect metal1 [expr {$xdo + $sign * 0.15}] [expr {$gate_y - 0.11}] [expr {$xp - $sign * 0.15}] [expr {$gate_y + 0.11}]
    rect metal1 [expr {$xp - 0.13}] [expr {$pol_y + 2.045}] [expr {$xp + 0.13}] [expr {$gate_y + 0.11}]

    # Feed the driver input
    set xi [expr {$xd + $sign * 0.35}]
    rect metal2 [expr {$xi - 0.1}] [expr {$track - 0.15}] [expr {$xi + 0.1}] [expr {$driver_y + 0.7}]
    via 2 $xi $track
    via 2 $xo $track
    rect metal3 [expr {$xo - 0.2}] [expr {$track - 0.1}] [expr {$xi + 0.2}] [expr {$track + 0.1}]

    # Tie the well to vcas. Keep it wider than 2.28 um, because the PDK's GDS
    # reader turns a narrower well with nBuLay into a pnp.
    rect nwell [expr {$xd - 1.3}] [expr {$driver_y + 0.685}] [expr {$xd + 1.3}] [expr {$driver_y + 3.45}]
    tie ntap [expr {$xd - $sign * 0.5}] [expr {$driver_y + 2.2}] [expr {$xd + $sign * 0.9}] [expr {$driver_y + 3.2}]
    via 1 [expr {$xd + $sign * 0.7}] [expr {$driver_y + 2.7}]
    rect metal2 [expr {$xd + $sign * 0.7 - 0.1}] [expr {$driver_y + 2.55}] [expr {$xd + $sign * 0.7 + 0.1}] [expr {$vcas_y + 0.15}]
    via 2 [expr {$xd + $sign * 0.7}] $vcas_y
}

# Place the cascode rail right of the drivers, the NMOS pair drawn like one coarse unit
set xs [expr {$centre + 7.35}]
set xw [expr {$xs + 3.0}]
set rail_y [expr {$driver_y + 0.05}]
device cas_n sg13_lv_nmos $xs $rail_y w 1 l 4 topc 0 botc 1
device cas_s sg13_lv_nmos $xw [expr {$rail_y + 0.19}] w 0.5 l 0.13 topc 1 botc 0
rect metal1 [expr {$xs + 2.06}] [expr {$rail_y - 0.085}] [expr {$xw - 0.125}] [expr {$rail_y + 0.275}]
rect metal1 [expr {$xw + 0.125}] [expr {$rail_y - 1.05}] [expr {$xw + 0.385}] [expr {$rail_y + 0.275}]

# Bias the cascode gate from its own tcoarse track
rect metal1 [expr {$xs - 0.3}] [expr {$rail_y - 0.735}] [expr {$xs + 0.3}] [expr {$rail_y - 0.515}]
via 1 $xs [expr {$rail_y - 0.625}]
rect metal2 [expr {$xs - 0.1}] [expr {$tcoarse_y - 0.15}] [expr {$xs + 0.1}] [expr {$rail_y - 0.475}]
via 2 $xs $tcoarse_y
rect metal3 [expr {[bus_x tcoarse] - 0.3}] [expr {$tcoarse_y - 0.1}] [expr {$xs + 0.3}] [expr {$tcoarse_y + 0.1}]
via 3 [bus_x tcoarse] $tcoarse_y
dict set bus_top tcoarse [expr {$tcoarse_y + 0.15}]

# Join the cascode drain to vcas
via 1 [expr {$xs - 2.19}] [expr {$rail_y + 0.095}]
rect metal2 [expr {$xs - 2.29}] [expr {$rail_y - 0.055}] [expr {$xs - 2.09}] [expr {$vcas_y + 0.15}]
via 2 [expr {$xs - 2.19}] $vcas_y

# Place the diode-connected PMOS with its own well tie on vdd
set xp [expr {$xw + 2.2}]
set yp [expr {$pol_y + 1.0}]
device cas_p sg13_lv_pmos $xp $yp w 4 l 1 topc 1 botc 0
rect metal1 [expr {$xp - 0.82}] [expr {$yp + 1.5}] [expr {$xp - 0.2}] [expr {$yp + 2.205}]
via 1 [expr {$xp - 0.51}] [expr {$yp + 1.85}]
rect metal2 [expr {$xp - 0.61}] [expr {$yp + 1.55}] [expr {$xp - 0.41}] [expr {$vcas_y + 0.15}]
via 2 [expr {$xp - 0.51}] $vcas_y
rect nwell [expr {$xp - 1.2}] [expr {$yp - 2.7}] [expr {$xp + 2.6}] [expr {$yp + 2.3}]
tie ntap [expr {$xp + 1.3}] [expr {$pol_y - 1.4}] [expr {$xp + 2.3}] [expr {$yp + 1.5}]
rect metal1 [expr {$xp + 0.56}] [expr {$yp - 0.5}] [expr {$xp + 1.3}] [expr {$yp + 0.5}]
rect metal1 [expr {$xp + 1.3}] [expr {$yp + 1.5}] [expr {$xp + 2.3}] $top

# Tie the switch copy gate to vdd
rect metal1 [expr {$xw - 0.16}] [expr {$rail_y + 0.485}] [expr {$xw + 0.16}] [expr {$rail_y + 0.8}]
via 1 $xw [expr {$rail_y + 0.69}]
rect metal2 [expr {$xw - 0.15}] [expr {$rail_y + 0.59}] [expr {$xp + 1.95}] [expr {$rail_y + 0.79}]
via 1 [expr {$xp + 1.8}] [expr {$rail_y + 0.69}]

# Place the hold capacitor, top plate to vcas and bottom plate to the substrate tie
set cap_x [expr {$xp + 5.8}]
set cap_y [expr {$pol_y + 0.2}]
place hold cap_cmim $cap_x $cap_y w 5 l 5
rect metal5 [expr {$cap_x - 0.3}] [expr {$driver_y - 1.35}] [expr {$cap_x + 0.3}] $cap_y
stack $cap_x [expr {$driver_y - 1.15}] 1 5
rect metal6 $cap_x [expr {$cap_y - 0.82}] [expr {$cap_x + 4.8}] [expr {$cap_y + 0.82}]
rect via5 [expr {$cap_x + 3.8}] [expr {$cap_y - 0.31}] [expr {$cap_x + 4.42}] [expr {$cap_y + 0.31}]
rect metal5 [expr {$cap_x + 3.7}] [expr {$cap_y - 0.41}] [expr {$cap_x + 5.1}] [expr {$cap_y + 0.41}]
via 4 [expr {$cap_x + 4.8}] $cap_y
rect metal4 [expr {$cap_x + 4.65}] [expr {$cap_y - 0.2}] [expr {$cap_x + 4.95}] [expr {$vcas_y + 0.15}]
via 3 [expr {$cap_x + 4.8}] $vcas_y
rect metal3 [expr {$centre - 3.9}] [expr {$vcas_y - 0.1}] [expr {$cap_x + 5.1}] [expr {$vcas_y + 0.1}]

# Tie the substrate under the polarity block and rail, joined to the top dummy row
tie ptap [expr {$centre - 4.2}] [expr {$driver_y - 1.3}] [expr {$cap_x + 0.5}] [expr {$driver_y - 1.0}]
rect metal1 [expr {$centre - 1.5}] [expr {$top_row_y + 0.275}] [expr {$centre - 1.0}] [expr {$driver_y - 1.0}]
rect metal1 [expr {$centre + 1.0}] [expr {$top_row_y + 0.275}] [expr {$centre + 1.5}] [expr {$driver_y - 1.0}]

# Run the vdd line along the top edge from the buffers to the rail
rect metal1 0.5 $vdd_y [expr {$xp + 2.3}] $top
label_port vdd metal1 0.5 $vdd_y 1.5 $top 17

# Run the buses down the left side
foreach net $bus_nets {
    set low [expr {$net in {tcoarse tfine} ? $bottom : [dict get $bus_bottom $net]}]
    rect metal4 [expr {[bus_x $net] - 0.15}] $low [expr {[bus_x $net] + 0.15}] [dict get $bus_top $net]
}
label_port tcoarse metal4 [expr {[bus_x tcoarse] - 0.15}] $bottom [expr {[bus_x tcoarse] + 0.15}] [expr {$bottom + 0.4}] 15
label_port tfine metal4 [expr {[bus_x tfine] - 0.15}] $bottom [expr {[bus_x tfine] + 0.15}] [expr {$bottom + 0.4}] 16

# Write the GDS
puts "trim_dac: writing trim_dac.gds"
gds write trim_dac
quit -noprompt

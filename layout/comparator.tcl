# Comparator layout

# Start from no GDS, so that a failed run leaves nothing behind
file delete -force comparator.gds

# Snap to the 5 nm grid
proc fmt {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    set xa [fmt [expr {min($x1, $x2)}]]
    set xb [fmt [expr {max($x1, $x2)}]]
    set ya [fmt [expr {min($y1, $y2)}]]
    set yb [fmt [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via and its two pads
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {type x y {half 0.15}} {
    foreach metal $::via_metals($type) {
        square $metal $x $y $half
    }
    square $type $x $y 0.1
}

# Stack vias, with pads of minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.2
    }
}

# Drop from TopMetal1 to metal4
proc topvia {x y} {
    via via4 $x $y 0.2
    square m5 $x $y 0.41
    square via5 $x $y 0.31
    square m6 $x $y 0.85
}

# Generate each device cell once
array set device_def {}
proc device_cell {type args} {
    set key [concat $type $args]
    if {![info exists ::device_def($key)]} {
        set ::device_def($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return $::device_def($key)
}

# Find a label in a generated cell. Dlast names the unlabelled last diffusion of an even
# finger count, the mirror image of D0.
array set label_cache {}
proc cell_label {def name} {
    set mirror 0
    if {$name eq "Dlast"} {
        set name D0
        set mirror 1
    }
    if {![info exists ::label_cache($def,$name)]} {
        load $def
        box values 0 0 0 0
        findlabel $name
        set b [box values]
        set ::label_cache($def,$name) [list [lindex $b 0] [lindex $b 1]]
        load comparator
    }
    lassign $::label_cache($def,$name) x y
    if {$mirror} {
        set x [expr {-$x}]
    }
    return [list $x $y]
}

# Place a cell by its origin, as drawn (0) or mirrored left to right (h)
array set placed {}
proc place {inst def x y {orient 0}} {
    load comparator
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $def child 0 0 parent [fmt $x]um [fmt $y]um
    } else {
        getcell $def child 0 0 parent [fmt $x]um [fmt $y]um $orient
    }
    identify $inst
    set ::placed($inst) [list $def $x $y $orient]
}

# Locate a terminal of a placed cell
proc term {inst name} {
    lassign $::placed($inst) def x0 y0 orient
    lassign [cell_label $def $name] lx ly
    if {$orient eq "h"} {
        set lx [expr {-$lx}]
    }
    return [list [fmt [expr {$x0 + $lx}]] [fmt [expr {$y0 + $ly}]]]
}

# Bring a terminal to metal2. The generator's gate via1 of a 0.5 um device sits too close
# to its drain and source vias (M2.b), so those cells are drawn without it and the gate is
# lifted away from the device on metal1 to a via1 of its own.
array set lifted {}
proc pin {inst name} {
    lassign $::placed($inst) def x0 y0
    lassign [term $inst $name] x y
    if {[string index $name 0] ne "G" || [string first "viagate 0" [cellname list property $def parameters]] < 0} {
        return [list $x $y]
    }
    if {![info exists ::lifted($inst,$name)]} {
        set dir [expr {$y > $y0 ? 1 : -1}]
        set yv [fmt [expr {$y + $dir * 0.4}]]
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yv
        via via1 $x $yv
        set ::lifted($inst,$name) [list $x $yv]
    }
    return $::lifted($inst,$name)
}

# Collect metal3 tracks, each as long as its connections
array set track_y {}
array set track_x {}
proc track {name y} {
    set ::track_y($name) $y
    set ::track_x($name) {}
}

proc reach {name x} {
    lappend ::track_x($name) $x
}

# Paint every track
proc paint_tracks {} {
    foreach name [array names ::track_y] {
        set xs $::track_x($name)
        if {[llength $xs] == 0} continue
        set y $::track_y($name)
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
}

# Run metal2 from a point to a track
proc stub {name x y} {
    set ty $::track_y($name)
    if {$ty > $y} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
    }
    square m3 $x $ty 0.15
    square via2 $x $ty 0.1
    reach $name $x
}

# Wire a terminal to a track
proc connect {name inst term_name} {
    lassign [pin $inst $term_name] x y
    stub $name $x $y
}

# Join a pMOS gate to the nMOS gate above it and to a track
proc link {name pinst pgate ninst ngate} {
    lassign [pin $pinst $pgate] x y1
    lassign [pin $ninst $ngate] x2 y2
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    square m3 $x $::track_y($name) 0.15
    square via2 $x $::track_y($name) 0.1
    reach $name $x
}

# Run a metal4 lane
proc lane {x y1 y2} {
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Join a lane to a track
proc drop {name x} {
    via via3 $x $::track_y($name)
    reach $name $x
}

# Draw tap strips
proc tap_strip {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

proc ptap {x1 x2 y} {
    tap_strip psc psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ntap {x1 x2 y} {
    tap_strip nsc nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Label a port
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    label $name c $layer
}

# Generate the devices
set nmos_in    [device_cell sg13_lv_nmos w 5 l 0.2 nf 1 topc 1 botc 0]
set nmos_tail  [device_cell sg13_lv_nmos w 2 l 1 nf 8 topc 0 botc 1]
set rload      [device_cell rppd w 1 l 30 nx 6 bar 0 guard 1]
set cap_neut   [device_cell cap_cmim w 1.78 l 1.78]
set cap_bw     [device_cell cap_cmim w 4 l 4]

set n_sa_2     [device_cell sg13_lv_nmos w 2 l 0.13 nf 1 topc 0 botc 1]
set n_sa_1     [device_cell sg13_lv_nmos w 1 l 0.13 nf 1 topc 0 botc 1]
set p_sa_1     [device_cell sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0]
set p_sa_05    [device_cell sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0]
set p_1        [device_cell sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0]
set p_2        [device_cell sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0]
set n_05       [device_cell sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0 botc 1 viagate 0]
set n_1        [device_cell sg13_lv_nmos w 1 l 0.13 nf 1 topc 0 botc 1]

cellname create comparator
load comparator

# Columns shared by the whole cell
set x_edge  9.4
set x_vss   8.0
set x_vdd   8.6
set x_pre   5.6
set x_ring  4.75

# Stack the rows and tracks from the bottom up (a step of 0 shares a level)
set y 0
foreach {kind name step} {
    row   ptap_bottom  0.5
    track nbias        0.9
    row   tail         1.9
    track t1_vss       1.7
    track t1_tail      0.65
    track pre_p_low    0.65
    track pre_n_low    0.65
    track t1_tail_up   0.65
    track t1_dummy     0.65
    row   quad         3.1
    track t2_dummy     3.5
    track inp_gate     0.65
    track inn_gate     0.65
    track t2_vss       0.65
    track mid_a        0.8
    row   res          16
    track pre_p_top    16.9
    track pre_n_top    0
    track vdd_pre      0.65
    row   ptap_latch   0.95
    track c0_out_a     0.8
    track c0_pre_p     0.65
    track c0_pre_n     0
    track c0_out_b     0.65
    track c0_clk_i     0.65
    row   n1           1.75
    track c1_vss       1.7
    track c1_sa_tail   0.65
    track c1_x_a       0.65
    track c1_x_b       0
    track c1_out_a     0.65
    track c1_out_b     0
    track c1_vdd       0.65
    row   p1           1.2
    track c2_clk_i     1.4
    track c2_out_a     0.65
    track c2_out_b     0.65
    track c2_clk_b     0.65
    row   ntap         0.325
    track c2_comp      0.325
    track c2_q_dummy   0
    track c2_q_b       0.65
    track c2_q         0
    track c2_set       0.65
    track c2_reset     0
    track c2_sr_a      0.65
    track c2_sr_b      0
    track c2_vdd       0.65
    row   p2           1.55
    track c3_clk       1.8
    track c3_clk_b     0.65
    track c3_out_a     0.65
    track c3_out_b     0
    track c3_set       0.65
    track c3_reset     0
    track c3_q         0.65
    track c3_q_b       0.65
    row   n2           1.25
    track c4_vss       1.3
    track c4_clk_i     0.65
    track c4_clk_b     0.65
    track c4_set       0.65
    track c4_reset     0
    track c4_q_b       0.65
    track c4_q         0
    track c4_comp      0.65
    track c4_q_dummy   0
    row   ptap_top     0.75
} {
    set y [expr {$y + $step}]
    if {$kind eq "track"} {
        track $name $y
    } else {
        set y_$name $y
    }
}

# Place the tail, ground on the outer diffusions
place tail $nmos_tail 0 $y_tail
for {set i 0} {$i < 8} {incr i} {
    connect nbias tail G$i
}
for {set i 0} {$i < 8} {incr i 2} {
    connect t1_vss tail D$i
    connect t1_tail tail S[expr {$i + 1}]
}
connect t1_vss tail Dlast

# Place the input quad, dummy A B B A dummy, where A is half of XMin_p and B half of XMin_n.
# The drains of A and B face each other, so that both outputs see the same neighbours.
set quad {
    dum_l  -4.0 0 t2_dummy t1_dummy  t1_dummy
    in_p_l -2.4 h inp_gate pre_n_low t1_tail_up
    in_n_l -0.8 0 inn_gate pre_p_low t1_tail_up
    in_n_r  0.8 h inn_gate pre_p_low t1_tail_up
    in_p_r  2.4 0 inp_gate pre_n_low t1_tail_up
    dum_r   4.0 h t2_dummy t1_dummy  t1_dummy
}
foreach {inst x orient gate drain source} $quad {
    place $inst $nmos_in $x $y_quad $orient
    connect $gate $inst G
    connect $drain $inst D
    connect $source $inst S
}

# Put the tail on both sides of the output tracks, for the same reason
foreach x {-3.2 3.2} {
    rect m2 [expr {$x - 0.1}] [expr {$::track_y(t1_tail) - 0.15}] [expr {$x + 0.1}] [expr {$::track_y(t1_tail_up) + 0.15}]
    foreach name {t1_tail t1_tail_up} {
        square m3 $x $::track_y($name) 0.15
        square via2 $x $::track_y($name) 0.1
        reach $name $x
    }
}

# Match the lengths of mirrored tracks
reach pre_p_low 5.0
reach pre_n_low -5.0
reach t1_tail_up -4.14
reach t1_tail_up 4.14
reach inn_gate -2.4
reach c0_clk_i -2.3
reach c0_clk_i 2.3

# Place the loads as dummy A B B A dummy in 30 um segments, where A is XRload_p and B XRload_n.
# Each load is two segments in series, joined at the bottom, and each dummy is shorted to the
# guard ring.
place rload $rload 0 $y_res
foreach i {0 5} {
    lassign [term rload R1_$i] x y
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.9}]
    lassign [term rload R2_$i] x y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.9}] [expr {$x + 0.15}] $y
}
lassign [term rload R2_2] x1 y1
lassign [term rload R2_3] x2 y2
rect m2 $x1 [expr {$y1 - 0.14}] $x2 [expr {$y1 + 0.14}]
connect mid_a rload R2_1
connect mid_a rload R2_4
connect pre_p_top rload R1_1
connect vdd_pre rload R1_2
connect pre_n_top rload R1_3
connect vdd_pre rload R1_4
reach pre_p_top [lindex [term rload R1_2] 0]
reach vdd_pre -$x_edge

# Ground the guard ring
foreach side {-1 1} {
    rect m1 [expr {$side * $x_ring}] [expr {$y_res - 0.2}] [expr {$side * $x_vss}] [expr {$y_res + 0.2}]
    stack [expr {$side * $x_vss}] $y_res 1 4
}

# Place the capacitors over the loads
set y_neut [expr {$y_res - 11.3}]
set y_neut_via [expr {$y_res - 14.1}]
set y_bw [expr {$y_res - 2.3}]
set y_bw_via [expr {$y_res - 7.3}]
place cneut_p $cap_neut -2.9 $y_neut
place cneut_n $cap_neut 2.9 $y_neut
place cbw_p $cap_bw -2.9 $y_bw
place cbw_n $cap_bw 2.9 $y_bw
foreach side {-1 1} gate {inp_gate inn_gate} {
    set xc [expr {$side * 2.9}]
    set xt [expr {$side * $x_pre}]
    set xg [expr {$side * $x_vss}]

    # Take the neutralisation top plate to the input
    rect m6 [expr {$xc - 0.82}] [expr {$y_neut_via - 0.85}] [expr {$xc + 0.82}] $y_neut
    topvia $xc $y_neut_via
    lane $xc $::track_y($gate) $y_neut_via
    drop $gate $xc

    # Take the neutralisation bottom plate to the output
    rect m5 $xt [expr {$y_neut - 0.3}] $xc [expr {$y_neut + 0.3}]
    via via4 $xt $y_neut

    # Take the bandwidth top plate to the output
    rect m6 [expr {$xc - 0.82}] [expr {$y_bw_via - 0.85}] [expr {$xc + 0.82}] $y_bw
    rect m6 $xt [expr {$y_bw_via - 0.85}] $xc [expr {$y_bw_via + 0.85}]
    topvia $xt $y_bw_via

    # Ground the bandwidth bottom plate
    rect m5 $xg [expr {$y_bw - 0.3}] $xc [expr {$y_bw + 0.3}]
    via via4 $xg $y_bw
}

# Run the preamplifier outputs up to the latch
lane -$x_pre $::track_y(pre_p_low) $::track_y(c0_pre_p)
lane $x_pre $::track_y(pre_n_low) $::track_y(c0_pre_n)
foreach name {pre_p_low pre_p_top c0_pre_p} {
    drop $name -$x_pre
}
foreach name {pre_n_low pre_n_top c0_pre_n} {
    drop $name $x_pre
}

# Place the StrongARM nMOS, gates down
place sa_tail_l $n_sa_1 -0.55 $y_n1 h
place sa_tail_r $n_sa_1 0.55 $y_n1
place sa_ip $n_sa_2 -1.7 $y_n1
place sa_in $n_sa_2 1.7 $y_n1 h
place sa_na $n_sa_1 -3.3 $y_n1
place sa_nb $n_sa_1 3.3 $y_n1 h
foreach side {l r} {
    connect c0_clk_i sa_tail_$side G
    connect c1_sa_tail sa_tail_$side D
    connect c1_vss sa_tail_$side S
}
foreach side {a b} pair {ip in} pre {pre_p pre_n} other {b a} {
    connect c0_$pre sa_$pair G
    connect c1_sa_tail sa_$pair S
    connect c1_x_$side sa_$pair D
    connect c0_out_$other sa_n$side G
    connect c1_x_$side sa_n$side S
    connect c1_out_$side sa_n$side D
}

# Place the StrongARM pMOS and resets, gates up
place sa_pa $p_sa_1 -3.9 $y_p1
place sa_pb $p_sa_1 3.9 $y_p1 h
place rs_oa $p_sa_05 -2.3 $y_p1
place rs_ob $p_sa_05 2.3 $y_p1 h
place rs_xa $p_sa_05 -0.9 $y_p1
place rs_xb $p_sa_05 0.9 $y_p1 h
foreach side {a b} other {b a} {
    connect c2_out_$other sa_p$side G
    connect c1_out_$side sa_p$side D
    connect c1_vdd sa_p$side S
    connect c2_clk_i rs_o$side G
    connect c1_out_$side rs_o$side D
    connect c1_vdd rs_o$side S
    connect c2_clk_i rs_x$side G
    connect c1_x_$side rs_x$side D
    connect c1_vdd rs_x$side S
}

# Place the clock buffer, pMOS below and nMOS above
place ck1p $p_1 0 $y_p2
place ck1n $n_05 0 $y_n2
place ck2p_l $p_2 -1.3 $y_p2
place ck2p_r $p_2 1.3 $y_p2 h
place ck2n_l $n_1 -1.3 $y_n2
place ck2n_r $n_1 1.3 $y_n2 h
link c3_clk ck1p G ck1n G
connect c2_clk_b ck1p D
connect c2_vdd ck1p S
connect c4_clk_b ck1n D
connect c4_vss ck1n S
foreach side {l r} {
    link c3_clk_b ck2p_$side G ck2n_$side G
    connect c2_clk_i ck2p_$side D
    connect c2_vdd ck2p_$side S
    connect c4_clk_i ck2n_$side D
    connect c4_vss ck2n_$side S
}

# Place the output inverters, SR latch and output buffer
foreach side {a b} sign {-1 1} orient {0 h} flip {h 0} out {set reset} mine {q_b q} theirs {q q_b} \
        buffer {comp q_dummy} {
    place lo_p$side $p_1 [expr {$sign * 2.6}] $y_p2 $orient
    place lo_n$side $n_05 [expr {$sign * 2.6}] $y_n2 $orient
    place sr_p2$side $p_1 [expr {$sign * 3.9}] $y_p2 $flip
    place sr_n2$side $n_05 [expr {$sign * 3.9}] $y_n2 $flip
    place sr_p1$side $p_1 [expr {$sign * 5.2}] $y_p2 $flip
    place sr_n1$side $n_05 [expr {$sign * 5.2}] $y_n2 $flip
    place buf_p$side $p_1 [expr {$sign * 6.5}] $y_p2 $orient
    place buf_n$side $n_05 [expr {$sign * 6.5}] $y_n2 $orient

    link c3_out_$side lo_p$side G lo_n$side G
    connect c2_$out lo_p$side D
    connect c2_vdd lo_p$side S
    connect c4_$out lo_n$side D
    connect c4_vss lo_n$side S

    link c3_$theirs sr_p2$side G sr_n2$side G
    connect c2_$mine sr_p2$side D
    connect c2_sr_$side sr_p2$side S
    connect c4_$mine sr_n2$side D
    connect c4_vss sr_n2$side S

    link c3_$out sr_p1$side G sr_n1$side G
    connect c2_sr_$side sr_p1$side D
    connect c2_vdd sr_p1$side S
    connect c4_$mine sr_n1$side D
    connect c4_vss sr_n1$side S

    link c3_$mine buf_p$side G buf_n$side G
    connect c2_$buffer buf_p$side D
    connect c2_vdd buf_p$side S
    connect c4_$buffer buf_n$side D
    connect c4_vss buf_n$side S
}

# Run the latch nets between channels
lane 0 $::track_y(c0_clk_i) $::track_y(c4_clk_i)
foreach name {c0_clk_i c2_clk_i c4_clk_i} {
    drop $name 0
}
lane 0.65 $::track_y(c2_clk_b) $::track_y(c4_clk_b)
foreach name {c2_clk_b c3_clk_b c4_clk_b} {
    drop $name 0.65
}
foreach side {a b} sign {-1 1} out {set reset} mine {q_b q} buffer {comp q_dummy} {
    set x [expr {$sign * 4.55}]
    lane $x $::track_y(c0_out_$side) $::track_y(c3_out_$side)
    foreach channel {c0 c1 c2 c3} {
        drop ${channel}_out_$side $x
    }
    set x [expr {$sign * 3.3}]
    lane $x $::track_y(c2_$out) $::track_y(c4_$out)
    foreach channel {c2 c3 c4} {
        drop ${channel}_$out $x
    }
    set x [expr {$sign * 5.85}]
    lane $x $::track_y(c2_$mine) $::track_y(c4_$mine)
    foreach channel {c2 c3 c4} {
        drop ${channel}_$mine $x
    }
    set x [expr {$sign * 7.4}]
    lane $x $::track_y(c2_$buffer) $::track_y(c4_$buffer)
    foreach channel {c2 c4} {
        drop ${channel}_$buffer $x
    }
}

# Tie the substrate and the n-well
ptap -8.3 8.3 $y_ptap_bottom
ptap -8.3 8.3 $::track_y(t1_vss)
ptap -8.3 8.3 $y_ptap_latch
ptap -8.3 8.3 $y_ptap_top
rect nwell -9.1 [expr {$y_p1 - 1.3}] 9.1 [expr {$y_p2 + 1.7}]
ntap -8.6 8.6 $y_ntap

# Run ground and the latch supply at both edges
foreach side {-1 1} {
    set x [expr {$side * $x_vss}]
    lane $x $y_ptap_bottom $y_ptap_top
    foreach y [list $y_ptap_bottom $::track_y(t1_vss) $y_ptap_latch $y_ptap_top] {
        stack $x $y 1 4
    }
    foreach name {t1_vss t1_dummy t2_dummy t2_vss c1_vss c4_vss} {
        drop $name $x
    }
    set x [expr {$side * $x_vdd}]
    lane $x $::track_y(c1_vdd) $::track_y(c2_vdd)
    stack $x $y_ntap 1 4
    foreach name {c1_vdd c2_vdd} {
        drop $name $x
    }
}

# Label the ports on metal3 at the edges
set ports {
    inp inp_gate -1
    inn inn_gate 1
    clk c3_clk -1
    comp c4_comp -1
    pre_p c0_pre_p -1
    pre_n c0_pre_n 1
    nbias nbias -1
    vdd_pre vdd_pre 1
    vdd_latch c2_vdd -1
    vss t1_vss -1
}
foreach {name track side} $ports {
    set x [expr {$side * $x_edge}]
    reach $track $x
    port_label $name m3 $x $::track_y($track)
}
paint_tracks

# Cover the loads with EXTBlock. Magic writes none over rppd, and reads a resistor back only
# under it, so it is given as a mask hint: the poly of the array grown by 0.18 um.
property MASKHINTS_EXTBLOCK [list -4.38 [fmt [expr {$y_res - 15.61}]] 4.38 [fmt [expr {$y_res + 15.61}]]]

gds write comparator.gds
quit -noprompt

# Parameters of the real-number model from block runs

namespace eval model_parameters {
    # Input sweep that finds each trim word's preamplifier crossing, and the trim bits
    variable sweep {dc Vdiff -0.045 0.045 0.001}
    variable bits 11
}

# Return a deck's first lines for a title
proc model_parameters::top {corner root title} {
    return [list $title ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include $root/cells/comparator_trim.spice"]
}

# Write a copy of the header whose capacitor section is the mismatch section, with a seed
proc model_parameters::mismatch_header {header path seed} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^(\.lib\s+\S*cornerCAP\.lib\s+cap_\w+?)(_mismatch)?\s*$} $text {\1_mismatch} text]
    if {$count != 1} {
        error "model_parameters: $header holds $count capacitor sections, one expected"
    }
    if {[regsub -all -line {^(\.option\s.*)\mseed=\d+} $text "\\1seed=$seed" text] != 1} {
        error "model_parameters: $header holds no '.option seed=' line"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Return the threshold at word zero and the step of every trim bit, in volts
#
# The threshold at word zero comes from transient decisions, latch included. The steps
# come from the input at which the preamplifier outputs cross, one DC sweep a word,
# because a fine step of about 35 uV is below the grid of the transient search. The
# latch sees only the preamplifier's difference, so its own offset cancels in a step.
proc model_parameters::comparator {common folder vdd} {
    variable sweep
    variable bits
    set trim_nodes [stimulus::bus trim 11]

    # Threshold at word zero
    set lines [{*}$common "* model parameters, comparator threshold at word zero"]
    set short_period 20e-9
    lappend lines {*}[stimulus::threshold_sources $vdd $short_period] \
        [stimulus::comparator_section top_p [lrepeat 12 0]] "Cload comp 0 10f" "Cload_logic clk_logic 0 10f" \
        ".control" {*}[threshold::search zero 0 64 $stimulus::vcm [expr {$vdd / 2}]] ".endc" ".end"
    ngspice::write [file join $folder threshold.sp] [join $lines \n]
    set log [ngspice::run [file join $folder threshold.sp] [file join $folder threshold.log]]
    set threshold_zero [expr {[ngspice::value $log threshold_zero] / 1000.0}]

    # Words: zero, the polarity alone, and each bit with either polarity
    set words [list zero [lrepeat 12 0] polarity [concat 1 [lrepeat 11 0]]]
    foreach polarity {0 1} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set word [lrepeat 12 0]
            lset word 0 $polarity
            lset word [expr {11 - $bit}] 1
            lappend words step_${polarity}_$bit $word
        }
    }

    # Preamplifier crossing of each word
    set lines [{*}$common "* model parameters, trim steps"]
    lappend lines "Vdd vdd 0 $vdd" "Xbias nbias vdd 0 bias" "Xtrim_reference vcm tcoarse tfine vdd 0 trim_reference" \
        "Vcm vcm 0 $stimulus::vcm" "Vclk clk_comp 0 0" \
        "Vdiff difference 0 0" \
        "Ep top_p vcm difference 0 0.5" "En top_n vcm difference 0 -0.5" \
        "Xcomparator top_p top_n clk_comp comp [join $trim_nodes] nbias tcoarse tfine vdd vdd 0 comparator_trim" \
        "Cload comp 0 10f" [stimulus::latch_start]
    foreach node $trim_nodes {
        lappend lines "V$node $node 0 0"
    }
    lappend lines ".control"
    foreach {name word} $words {
        foreach node $trim_nodes bit $word {
            lappend lines "alter V$node dc = [expr {$bit * $vdd}]"
        }
        lappend lines $sweep \
            "let crossing_difference = v(xcomparator.pre_p) - v(xcomparator.pre_n)" \
            "meas dc crossing_$name when crossing_difference=0" \
            "echo \"crossing_$name = \$&crossing_$name\"" \
            "set run_plot = \$curplot" "setplot const" "destroy \$run_plot"
    }
    lappend lines ".endc" ".end"
    ngspice::write [file join $folder trim_steps.sp] [join $lines \n]
    set log [ngspice::run [file join $folder trim_steps.sp] [file join $folder trim_steps.log]]
    set zero [ngspice::value $log crossing_zero]
    set polarity [ngspice::value $log crossing_polarity]
    set result [dict create threshold_zero_v $threshold_zero step_polarity_v [expr {$polarity - $zero}]]
    foreach polarity_bit {0 1} base [list $zero $polarity] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set result step_${polarity_bit}_$bit \
                [expr {[ngspice::value $log crossing_step_${polarity_bit}_$bit] - $base}]
        }
    }
    return $result
}

# Return the sampling path's tracking time constant and its sampling-charge table
#
# Both runs use the circuit of the sampling bench: bootstrap switches fed through 2 kOhm,
# both arrays with their bottom-plate switches, and the comparator's input pair. The
# table holds the error of the sampled difference at the bench's eight inputs, and the
# result also holds the bench's alpha.
proc model_parameters::sampling {corner root folder} {
    set handle [open [file join $root benches sampling.sp]]
    # Put in the project's root where signoff would, for the deck's CPU time line
    set deck [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set control [string first "\n.control" $deck]
    if {$control < 0} {
        error "model_parameters: benches/sampling.sp holds no .control block"
    }
    set circuit [string range $deck 0 $control]
    set includes [list ".include [dict get $corner header]" ".include [dict get $corner netlist]"]
    set circuit [string map [list "{vdd}" [dict get $corner vdd]] $circuit]
    set title [lindex [split $circuit \n] 0]
    set body [join [lrange [split $circuit \n] 1 end] \n]

    # Tracking time constant, from a 0.4 V step through the closed switches
    set step 0.4
    set lines [list "$title, tracking step" {*}$includes $body ".control" "set num_threads=1" \
        "alterparam dval = $step" "reset" "tran 0.1n 60n" \
        "let tracked = v(top_p) - v(top_n)" \
        "meas tran first_time when tracked=[expr {$step * (1 - exp(-1))}] rise=1" \
        "meas tran second_time when tracked=[expr {$step * (1 - exp(-2))}] rise=1" \
        "let tau_track = second_time - first_time" \
        "echo \"tau_track_s = \$&tau_track\"" ".endc" ".end"]
    ngspice::write [file join $folder tracking.sp] [join $lines \n]
    set log [ngspice::run [file join $folder tracking.sp] [file join $folder tracking.log]]
    set tau [ngspice::value $log tau_track_s]
    if {$tau <= 0} {
        error "model_parameters: tracking time constant of $tau s; see [file join $folder tracking.log]"
    }

    # Sampling-charge table, the sampling bench's own runs
    #
    # Each run samples an input, applies the ideal code and prints the sampled value as
    # the DAC sees it, residue plus code, on the scale of the measured alpha. The table
    # keeps its whole error from the input, offset and gain included, because the
    # model's DAC takes the same alpha.
    set lines [list $title {*}$includes $body [string range $deck [expr {$control + 1}] end]]
    ngspice::write [file join $folder sampling.sp] [join $lines \n]
    set log [ngspice::run [file join $folder sampling.sp] [file join $folder sampling.log]]
    set alpha [ngspice::value $log alpha]
    set result [dict create tau_track_s $tau alpha $alpha]
    set index 0
    foreach line [split $log \n] {
        if {[regexp {^input (\S+) sampled (\S+) V$} $line -> input sampled]} {
            if {![string is double -strict $input] || ![string is double -strict $sampled]} {
                error "model_parameters: sampling.log line '$line' is garbled"
            }
            if {$index > 0 && $input <= [dict get $result table_input_[expr {$index - 1}]]} {
                error "model_parameters: sampling.log gives the inputs out of order at '$line'"
            }
            dict set result table_input_$index $input
            dict set result table_error_$index [expr {$sampled - $input}]
            incr index
        }
    }
    if {$index != 8} {
        error "model_parameters: sampling.log holds $index sampled values, 8 expected"
    }
    return $result
}

# Return the plate capacitances and top-plate parasitics of both arrays
#
# Each top plate is driven with 0.5 V of AC against the other, and each bottom plate
# sits on its own source at vcm, whose current is its plate's capacitance. The arrays
# run alone, once with nominal capacitors and once a seed. The rest of the top-plate
# capacitance, from the sampling switches, cal switch and comparator, is taken from
# the attenuation alpha that the sampling bench's circuit shows when every plate moves
# from vcm to a reference, because the comparator's input capacitance changes with the
# top-plate voltage: a small-signal run put alpha 0.12 % higher, about one LSB over full
# scale.
proc model_parameters::array_lines {title header netlist} {
    set lines [list $title ".include $header" ".include $netlist" \
        "Vcm vcm 0 $stimulus::vcm" \
        "Vtop_p top_p 0 dc $stimulus::vcm ac 0.5" "Vtop_n top_n 0 dc $stimulus::vcm ac -0.5" \
        "Xarray_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bp9 0 cdac_array" \
        "Xarray_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bn9 0 cdac_array"]
    foreach side {p n} {
        for {set plate 9} {$plate >= 0} {incr plate -1} {
            lappend lines "Vb$side$plate b$side$plate 0 $stimulus::vcm"
        }
    }
    # print gives eleven digits where echo gives six, which two seeds' MSB plates shared
    lappend lines ".control" "set num_threads=1" "op" "ac lin 1 1meg 1meg" "let omega = 2 * pi * 1e6"
    foreach side {p n} {
        for {set plate 9} {$plate >= 0} {incr plate -1} {
            lappend lines "let cap_${side}_$plate = mag(i(vb$side$plate)) / omega / 0.5" \
                "print cap_${side}_$plate"
        }
        lappend lines "let top_$side = mag(i(vtop_$side)) / omega / 0.5" "print top_$side"
    }
    lappend lines ".endc" ".end"
    return $lines
}

proc model_parameters::arrays {corner folder seeds alpha} {
    set header [dict get $corner header]
    set netlist [dict get $corner netlist]

    # Nominal arrays, and the loads that make up alpha
    ngspice::write [file join $folder arrays_nominal.sp] \
        [join [array_lines "* model parameters, nominal arrays" $header $netlist] \n]
    set nominal [ngspice::run [file join $folder arrays_nominal.sp] [file join $folder arrays_nominal.log]]
    foreach side {p n} {
        set sum 0.0
        for {set plate 0} {$plate <= 9} {incr plate} {
            set sum [expr {$sum + [ngspice::value $nominal cap_${side}_$plate]}]
        }
        set load($side) [expr {$sum / $alpha - [ngspice::value $nominal top_$side]}]
        if {$load($side) <= 0} {
            error "model_parameters: alpha $alpha leaves the top plate of side $side a load of $load($side) F"
        }
    }

    # Each seed, or the nominal arrays when no seed is given
    set results {}
    set runs [expr {[llength $seeds] > 0 ? $seeds : {nominal}}]
    foreach seed $runs {
        if {$seed eq "nominal"} {
            set text $nominal
        } else {
            set seeded [file join $folder header_seed$seed.spice]
            mismatch_header $header $seeded $seed
            ngspice::write [file join $folder arrays_seed$seed.sp] \
                [join [array_lines "* model parameters, arrays with mismatch, seed $seed" $seeded $netlist] \n]
            set text [ngspice::run [file join $folder arrays_seed$seed.sp] [file join $folder arrays_seed$seed.log]]
        }
        set result [dict create]
        foreach side {p n} {
            set sum 0.0
            for {set plate 0} {$plate <= 9} {incr plate} {
                set value [ngspice::value $text cap_${side}_$plate]
                dict set result cap_${side}_$plate $value
                set sum [expr {$sum + $value}]
            }
            dict set result parasitic_$side [expr {[ngspice::value $text top_$side] - $sum + $load($side)}]
        }
        lappend results $result
    }

    # Each seed must draw its own mismatch
    set seen {}
    foreach result $results seed $runs {
        set msb [dict get $result cap_p_8]
        if {[dict exists $seen $msb]} {
            error "model_parameters: seeds [dict get $seen $msb] and $seed give the same MSB capacitance $msb F"
        }
        dict set seen $msb $seed
    }
    return $results
}

# Write a parameter file of "name value" lines
proc model_parameters::write {path values} {
    set handle [open $path w]
    dict for {name value} $values {
        puts $handle "$name $value"
    }
    close $handle
}

# Measure every parameter at a corner and write the parameter files
#
# Returns the common parameter file and one capacitor file a seed, or one file of the
# nominal arrays when no seed is given. prefix starts each progress line. The noise, the
# comparator and the sampling runs go side by side, each group in its own process whose
# ngspice runs at a lower priority, and the arrays follow, because they need the sampling
# bench's alpha.
proc model_parameters::measure {corner root folder seeds prefix} {
    set script [file join $root tcl model_block.tcl]
    puts "$prefix: comparator noise, threshold and trim steps, tracking and sampling table at [dict get $corner corner], side by side"
    set runs {}
    foreach group {noise comparator sampling} {
        set out [file join $folder block_$group.txt]
        file delete $out
        lappend runs $group $out [open [list | tclsh $script $group $out 2>@1] r]
    }
    foreach {group out channel} $runs {
        set text [read $channel]
        if {[catch {close $channel}] || ![file readable $out]} {
            error "model_parameters: the $group runs failed: [string trim $text]"
        }
        set handle [open $out]
        set result($group) [string trim [read $handle]]
        close $handle
        if {[catch {dict size $result($group)}]} {
            error "model_parameters: $out holds no parameters of the $group runs"
        }
    }
    set noise $result(noise)
    set parameters [dict merge $result(comparator) $result(sampling)]
    puts "$prefix: comparator [format %.1f [dict get $noise noise_uv]] uV rms (preamplifier [format %.1f [dict get $noise preamp_uv]], latch [format %.1f [dict get $noise latch_uv]]), a .noise estimate"
    puts "$prefix: threshold at word zero [format %+.3f [expr {[dict get $parameters threshold_zero_v] * 1e3}]] mV, coarse MSB step [format %+.3f [expr {[dict get $parameters step_0_10] * 1e3}]] mV, fine LSB step [format %+.4f [expr {[dict get $parameters step_0_0] * 1e3}]] mV"
    puts "$prefix: tracking time constant [format %.2f [expr {[dict get $parameters tau_track_s] * 1e9}]] ns, alpha [format %.5f [dict get $parameters alpha]]"

    puts "$prefix: capacitor arrays, [expr {[llength $seeds] > 0 ? "[llength $seeds] mismatch seeds" : "nominal"}]"
    set alpha [dict get $parameters alpha]
    dict unset parameters alpha
    set arrays [arrays $corner $folder $seeds $alpha]

    dict set parameters noise_rms_v [expr {[dict get $noise noise_uv] * 1e-6}]
    dict set parameters temperature_c [dict get $corner temp]
    dict set parameters vcm $stimulus::vcm
    dict set parameters vrefp $stimulus::vrefp
    dict set parameters vrefn $stimulus::vrefn
    set path [file join $folder parameters.txt]
    write $path $parameters

    set capacitor_files {}
    foreach array $arrays seed [expr {[llength $seeds] > 0 ? $seeds : {nominal}}] {
        set capacitors [file join $folder capacitors_$seed.txt]
        write $capacitors $array
        lappend capacitor_files $capacitors
    }
    return [list $path $capacitor_files [dict get $noise noise_uv] [dict get $parameters tau_track_s]]
}

# Deck pieces shared by the whole-circuit benches

namespace eval stimulus {
    variable period 71.428571e-9
    variable vcm 0.70
    variable vrefp 1.1200
    variable vrefn 0.2800
}

# Return a bus of nodes, most significant first
proc stimulus::bus {name high} {
    set nodes {}
    for {set bit $high} {$bit >= 0} {incr bit -1} {
        lappend nodes $name$bit
    }
    return $nodes
}

# Supplies, references and clock, each behind its source impedance
proc stimulus::sources {vdd} {
    variable period
    variable vcm
    variable vrefp
    variable vrefn
    set half [expr {$period / 2}]
    return [join [list \
        "* supply and references" \
        "Vdd vdd_source 0 $vdd" \
        "Rdd vdd_source vdd 1" \
        "Vrefp vrefp_source 0 $vrefp" \
        "Rrefp vrefp_source vrefp 10" \
        "Vrefn vrefn_source 0 $vrefn" \
        "Rrefn vrefn_source vrefn 10" \
        "Vcm vcm_source 0 $vcm" \
        "Rcm vcm_source vcm 10" \
        "" \
        "* 14 MHz clock, 100 ps edges, falling edges at whole periods" \
        "Vclk clk_source 0 pulse(0 $vdd $half 100p 100p [expr {$half - 100e-12}] $period)" \
        "Rclk clk_source clk 50"] \n]
}

# Supply, vcm, a short-period clock and both inputs for threshold runs, top plates on 1 kOhm
proc stimulus::threshold_sources {vdd period} {
    variable vcm
    return [list "Vdd vdd_source 0 $vdd" "Rdd vdd_source vdd 1" \
        "Vcm vcm_source 0 $vcm" "Rcm vcm_source vcm 10" \
        "Vclk clk_source 0 pulse(0 $vdd 1n 100p 100p [expr {$period / 2 - 100e-12}] $period)" \
        "Rclk clk_source clk 50" \
        "Vinp inp_source 0 $vcm" "Rinp inp_source top_p 1k" \
        "Vinn inn_source 0 $vcm" "Rinn inn_source top_n 1k"]
}

# The comparator with its trim, bias and trim reference, both arrays with their plates
# at vcm as its top-plate load, and the clock buffer
proc stimulus::comparator_section {inp trim} {
    return [join [list \
        "* comparator, references and top-plate load" \
        "Xbias nbias vdd 0 bias" \
        "Xtrim_reference vcm tcoarse tfine vdd 0 trim_reference" \
        "Xcomparator $inp top_n clk_comp comp [join $trim] nbias tcoarse tfine vdd vdd 0 comparator_trim" \
        "Xarray_p top_p vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array" \
        "Xarray_n top_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array" \
        "Xclock clk clk_comp clk_logic vdd 0 clock_buffer" \
        [latch_start]] \n]
}

# A digital control driven from the bench through a resistor, as a level or PWL
proc stimulus::control {name value} {
    return "V$name ${name}_source 0 $value\nR$name ${name}_source $name 100"
}

# The engine in d_cosim with its bridges; digital outputs load 10 fF each
proc stimulus::engine {root vdd} {
    set inputs [concat clk_logic rst_n comp trim_load [bus trim_in 11]]
    set outputs [concat sample cal [bus up 8] [bus dn 8] [bus trim 11] [bus code 9] done ready]
    set lines [list "* engine, co-simulated"]
    set digital_in {}
    foreach node $inputs {
        lappend digital_in d_$node
    }
    set digital_out {}
    foreach node $outputs {
        lappend digital_out d_$node
    }
    lappend lines "Aengine_in \[$inputs\] \[$digital_in\] to_digital"
    lappend lines "Aengine \[$digital_in\] \[$digital_out\] engine"
    lappend lines "Aengine_out \[$digital_out\] \[$outputs\] to_analog"
    foreach node {code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ready} {
        lappend lines "Cload_$node $node 0 10f"
    }
    set threshold [expr {$vdd / 2.0}]
    lappend lines ".model to_digital adc_bridge(in_low=$threshold in_high=$threshold rise_delay=100p fall_delay=100p)"
    lappend lines ".model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2.0}] input_load=1e-15 t_rise=100p t_fall=100p)"
    lappend lines ".model engine d_cosim(simulation=\"$root/build/cosim/sar_engine_cosim.so\")"
    return [join $lines \n]
}

# Return the options and control block of a whole-circuit transient
#
# The step may grow to 2 ns, where ngspice would cap it at the print step. Runs that let
# it grow to 5 ns stopped on a time step where the latch regenerates.
#
# The current tolerance is 100 pA instead of 1 pA, which gives the same words and codes
# in about three quarters of the CPU time. About one run in eight or ten still stops
# with "timestep too small" at or just after a rising clock edge, at either tolerance,
# and is run again by ngspice::retry.
proc stimulus::transient {step stop saved} {
    return [list ".option reltol=1e-3 abstol=1e-10" ".control" "save [join $saved]" "tran $step $stop 0 2n"]
}

# Return the deck's end for a calibration run, which reads ready and the trim word
#
# The run stops as soon as ready has risen. The engine sets the last trim bit two clocks
# before ready, so the word is read one clock before the rising edge of ready, clear of
# the last time point: at 85 C and 1.14 V a search failed to converge there after the
# stop, and a read at the edge itself fell outside the data. stop is the latest end, past
# the 160 clocks that ready may take, so a run whose ready never rises fails on the
# missing measure.
proc stimulus::calibration_run {stop vdd} {
    variable period
    set trim [bus trim 11]
    set half [expr {$vdd / 2}]
    set lines [transient 2n $stop [concat v(ready) [lmap node $trim {string cat v( $node )}]]]
    set lines [linsert $lines end-1 "stop when v(ready) > $half"]
    lappend lines "meas tran ready_at when v(ready)=$half rise=1" "let read_at = ready_at - $period"
    foreach node $trim {
        lappend lines "meas tran level_$node find v($node) at=\$&read_at"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Return the trim word and the clocks from reset release to ready, from a calibration run's log
proc stimulus::calibration_result {log vdd reset_release} {
    variable period
    set word {}
    foreach node [bus trim 11] {
        lappend word [expr {[ngspice::value $log level_$node] > $vdd / 2 ? 1 : 0}]
    }
    return [list $word [expr {([ngspice::value $log ready_at] - $reset_release) / $period}]]
}

# The analog core between the pins and the engine
proc stimulus::core {} {
    set nodes [concat vinp vinn vrefp vrefn vcm clk sample cal [bus up 8] [bus dn 8] [bus trim 11] comp clk_logic vdd vdd vdd 0]
    return "Xcore $nodes asatrim_core\n[latch_start]"
}

# Start the comparator's SR latch on one side
#
# With the clock low the latch holds, so the operating point has a metastable
# solution as well as the two stable ones, and found it when the top plates were
# equal. The nodeset only picks the side to start from.
proc stimulus::latch_start {} {
    return ".nodeset v(comp)=0"
}

# Comparator noise estimate

namespace eval comparator_noise {}

# Return the control lines of a gain and noise run from vdiff to a differential output
#
# The noise is integrated from 1 kHz to the stop frequency at the output and referred to
# the input through the gain at 10 kHz.
proc comparator_noise::noise_run {name plus minus stop} {
    return [list "ac dec 20 1k 10g" \
        "let gain_vector = mag(v($plus) - v($minus))" \
        "meas ac gain find gain_vector at=10k" \
        "echo \"${name}_gain = \$&gain\"" \
        "noise v($plus,$minus) vdiff dec 20 1k $stop 1" \
        "setplot noise2" \
        "let noise_uv = onoise_total / ac1.gain * 1e6" \
        "echo \"${name}_noise_uv = \$&noise_uv\"" \
        "setplot ac1"]
}

# Estimate the input-referred noise of the preamplifier and the latch, in uV rms
#
# common is a command that returns a deck's first lines (title, header, netlist and the
# comparator_trim level) for a title. The result is a dict of preamp_uv, latch_uv,
# noise_uv, preamp_gain and integration_ps.
proc comparator_noise::estimate {common folder vdd} {
    set half [expr {$vdd / 2}]

    # Preamplifier noise, and the latch's integration time
    set lines [{*}$common "* comparator noise, preamplifier"]
    lappend lines "Vdd vdd 0 $vdd" "Xbias nbias vdd 0 bias" "Xtrim_reference vcm tcoarse tfine vdd 0 trim_reference" \
        "Vcm vcm 0 $stimulus::vcm" \
        "Vdiff difference 0 dc 0 ac 1" \
        "Ep top_p vcm difference 0 0.5" "En top_n vcm difference 0 -0.5" \
        "Vclk clk_comp 0 dc 0 pulse(0 $vdd 1n 100p 100p 5n 10n)" \
        "Xcomparator top_p top_n clk_comp comp [join [lrepeat 12 0]] nbias tcoarse tfine vdd vdd 0 comparator_trim" \
        "Cload comp 0 10f" [stimulus::latch_start] \
        ".control" "op" \
        "let preamp_level = v(xcomparator.pre_p)" \
        "echo \"preamp_output_v = \$&preamp_level\"" \
        {*}[noise_run preamp xcomparator.pre_p xcomparator.pre_n 10g] \
        "* integration ends when the lower latch output has fallen to half the supply" \
        "tran 5p 4n" \
        "let out_a = v(xcomparator.xcomparator.out_a)" "let out_b = v(xcomparator.xcomparator.out_b)" \
        "let lower_output = (out_a + out_b) / 2 - abs(out_a - out_b) / 2" \
        "meas tran clock_edge when v(clk_comp)=$half rise=1" \
        "meas tran output_edge when lower_output=$half fall=1" \
        "let integration_ps = (output_edge - clock_edge) * 1e12" \
        "echo \"integration_ps = \$&integration_ps\"" \
        ".endc" ".end"
    ngspice::write [file join $folder noise.sp] [join $lines \n]
    set log [ngspice::run [file join $folder noise.sp] [file join $folder noise.log]]
    set preamp_uv [ngspice::value $log preamp_noise_uv]
    set preamp_gain [ngspice::value $log preamp_gain]
    set preamp_level [ngspice::value $log preamp_output_v]
    set integration_ps [ngspice::value $log integration_ps]
    if {$integration_ps <= 0} {
        error "comparator_noise: latch integration time of $integration_ps ps; see [file join $folder noise.log]"
    }

    # Latch noise over its integration time, referred to the input
    #
    # The preamplifier outputs are driven from the bench at their operating point, so only
    # the latch's own devices add noise. The outputs are held at the supply, as at the start
    # of integration, and the difference of their currents is sensed. An integrator over a
    # time T has a noise bandwidth of 1/(2T).
    set bandwidth [expr {1.0 / (2 * $integration_ps * 1e-12)}]
    set lines [{*}$common "* comparator noise, latch in the integration phase"]
    lappend lines "Vdd vdd 0 $vdd" "Xbias nbias vdd 0 bias" \
        "Vcm vcm 0 $stimulus::vcm" \
        "Vclk clk_comp 0 $vdd" \
        "Vpre preamp_level 0 $preamp_level" \
        "Vdiff difference 0 dc 0 ac 1" \
        "Epre_p pre_p preamp_level difference 0 0.5" "Epre_n pre_n preamp_level difference 0 -0.5" \
        "Xlatch vcm vcm clk_comp comp pre_p pre_n nbias vdd vdd 0 comparator" \
        "Cload comp 0 10f" \
        "Vhold_a xlatch.out_a 0 $vdd" "Vhold_b xlatch.out_b 0 $vdd" \
        "Hsense_a sense_a 0 Vhold_a 1k" "Hsense_b sense_b 0 Vhold_b 1k" \
        ".control" "op" {*}[noise_run latch sense_a sense_b [format %.4g $bandwidth]] \
        ".endc" ".end"
    ngspice::write [file join $folder latch_noise.sp] [join $lines \n]
    set log [ngspice::run [file join $folder latch_noise.sp] [file join $folder latch_noise.log]]
    set latch_uv [expr {[ngspice::value $log latch_noise_uv] / $preamp_gain}]
    return [dict create preamp_uv $preamp_uv latch_uv $latch_uv noise_uv [expr {hypot($preamp_uv, $latch_uv)}] \
        preamp_gain $preamp_gain integration_ps $integration_ps]
}

* Bias and trim reference start-up after a supply ramp
.param ramp_us=1
.include $ROOT/cells/comparator_trim.spice

* ramped supply and vcm
vsup vdd_s 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vdd_s vdd 10
vvcm vcm_s 0 pwl(0 0 {ramp_us*1u} 0.7)
rvcm vcm_s vcm 10

* blocks under test, each through its own ammeter
vmeas_bias vdd vdd_bias 0
vmeas_ref vdd vdd_ref 0
Xbias nbias vdd_bias 0 bias
Xref vcm tcoarse tfine vdd_ref 0 trim_reference

* Comparator load with clock low and trim zero, on its own supply resistor
* because its SR latch can resolve late and kick the shared supply.
rsup_comp vdd_s vdd_comp 10
vclk clk_s 0 0
rclk clk_s clk 50
rinp vcm inp 2k
rinn vcm inn 2k
ctopp inp 0 3.2p
ctopn inn 0 3.2p
Xload inp inn clk comp 0 0 0 0 0 0 0 0 0 0 0 0 nbias tcoarse tfine vdd_comp vdd_comp 0 comparator_trim
ccomp comp 0 10f

* Copy on a steady supply whose operating point is pushed into the biased
* state, so that the band comes from the design current even without start-up.
vsup_f vdd_f_s 0 {vdd}
rsup_f vdd_f_s vdd_f 10
vvcm_f vcm_f_s 0 0.7
rvcm_f vcm_f_s vcm_f 10
vmeas_bias_f vdd_f vdd_bias_f 0
vmeas_ref_f vdd_f vdd_ref_f 0
Xbias_f nbias_f vdd_bias_f 0 bias
Xref_f vcm_f tcoarse_f tfine_f vdd_ref_f 0 trim_reference
.nodeset v(nbias_f)=0.42 v(xbias_f.pgate)=0.55 v(xref_f.pgate)=0.62 v(tcoarse_f)=0.34 v(tfine_f)=0.2

* Breakpoints every 50 ns after the ramp keep the time step fine where
* settling is judged while the ramp itself runs with a coarse step.
vgrid grid 0 pulse(0 1 {ramp_us*1u} 1n 1n 24n 50n)
rgrid grid 0 1meg

.csparam ramp_c={ramp_us}
.option method=gear reltol=1e-4
.control
set num_threads=1
let ramp_end = ramp_c*1e-6
let tstop = ramp_end + 20e-6
let tend = tstop - 10e-9
let tmax = ramp_end/100
if tmax < 20e-9
  let tmax = 20e-9
end
tran $&tmax $&tstop 0 $&tmax

* deviation of each supply current from its design value
let err_bias = abs(i(vmeas_bias)/i(vmeas_bias_f) - 1)
let err_ref = abs(i(vmeas_ref)/i(vmeas_ref_f) - 1)
meas tran i_bias find i(vmeas_bias_f) at=$&tend
meas tran i_ref find i(vmeas_ref_f) at=$&tend
let design_bias_ua = i_bias*1e6
let design_ref_ua = i_ref*1e6
echo "design_bias_ua = $&design_bias_ua"
echo "design_ref_ua = $&design_ref_ua"

* last entry into the band, and still inside at the end
meas tran t_bias when err_bias=0.02 cross=last
meas tran t_ref when err_ref=0.02 cross=last
meas tran end_bias find err_bias at=$&tend
meas tran end_ref find err_ref at=$&tend
let t_last = t_bias
if t_ref > t_last
  let t_last = t_ref
end
let settle = (t_last - ramp_end)*1e6
if settle < 0
  let settle = 0
end
let end_worst = end_bias
if end_ref > end_worst
  let end_worst = end_ref
end
if end_worst < 0.02
  echo "settle_us = $&settle"
else
  echo "current outside the band at the end of the run"
end
shell tclsh $ROOT/tcl/cpu_time.tcl
.endc
.end

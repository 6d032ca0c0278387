ASATRIM power at 1 MS/s, engine in transistors
.include $ROOT/cells/comparator_trim.spice
.include $ROOT/cells/asatrim_core.spice
.include $ROOT/build/engine/sar_engine_gates.spice

* operating point of the measurement
.param period=71.428571n
.param vcm_level=0.70 vrefp_level=1.1200 vrefn_level=0.2800
.param input_v=0.0505

* supply, references and clock behind their source impedances
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.1

* Each supply group is fed from the supply through its own ammeter, which keeps the
* single supply of the first landing's deck. With a source behind 0.1 Ohm for each
* group the run stopped on a time step at node vdd_pre.
Vdd_pre vdd vdd_pre 0
Vdd_latch vdd vdd_latch 0
Vdd_dac vdd vdd_dac 0
Vdd_engine vdd vdd_engine 0
Vrefp vrefp_source 0 {vrefp_level}
Rrefp vrefp_source vrefp 10
Vrefn vrefn_source 0 {vrefn_level}
Rrefn vrefn_source vrefn 10
Vcm vcm_source 0 {vcm_level}
Rcm vcm_source vcm 10
Vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50

* DC input through the pixel-column impedance
Vinp vinp_source 0 {vcm_level+input_v/2}
Rinp vinp_source vinp 2k
Vinn vinn_source 0 {vcm_level-input_v/2}
Rinn vinn_source vinn 2k

* Reset is released a quarter clock after the operating point, which already holds every
* register of the engine in reset. The synchroniser then releases the engine at the second
* falling edge, and the word found at tt_1p20V_27C is loaded.
Vrst rst_source 0 pwl(0 0 {0.25*period} 0 {0.25*period+100p} {vdd})
Rrst rst_source rst_n 100
Vload load_source 0 {vdd}
Rload load_source trim_load 100
Rtrim_in11 vdd_engine trim_in11 100
Rtrim_in10 0 trim_in10 100
Rtrim_in9 0 trim_in9 100
Rtrim_in8 0 trim_in8 100
Rtrim_in7 0 trim_in7 100
Rtrim_in6 0 trim_in6 100
Rtrim_in5 0 trim_in5 100
Rtrim_in4 0 trim_in4 100
Rtrim_in3 0 trim_in3 100
Rtrim_in2 0 trim_in2 100
Rtrim_in1 0 trim_in1 100
Rtrim_in0 0 trim_in0 100

* converter and engine
Xcore vinp vinn vrefp vrefn vcm clk sample cal up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp clk_logic vdd_pre vdd_latch vdd_dac 0 asatrim_core
Xengine clk_logic rst_n comp trim_load trim_in11 trim_in10 trim_in9 trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ sample cal up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ready vdd_engine 0 sar_engine_gates

* pin loads
Cload_code9 code9 0 10f
Cload_code8 code8 0 10f
Cload_code7 code7 0 10f
Cload_code6 code6 0 10f
Cload_code5 code5 0 10f
Cload_code4 code4 0 10f
Cload_code3 code3 0 10f
Cload_code2 code2 0 10f
Cload_code1 code1 0 10f
Cload_code0 code0 0 10f
Cload_done done 0 10f
Cload_ready ready 0 10f

* Start the comparator's SR latch on one side, since it holds while the clock is low
.nodeset v(comp)=0

* The trapezoidal rule took two thirds of the CPU time of gear on this deck. With steps
* of up to 2 ns it stopped on a time step, so the step stays at 1 ns. The plain rule
* (xmu=0.5) stopped on a time step at node vdd at 2.07 us once the trim gate lines had
* their 3.7 pF; xmu=0.49 went through and gave the same power within 0.1 %.
.option method=trap xmu=0.49

.control
save v(done) v(ready) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(Vdd_pre) i(Vdd_latch) i(Vdd_dac) i(Vdd_engine) i(Vrefp) i(Vrefn) i(Vcm)
+ v(vdd_source) v(vrefp_source) v(vrefn_source) v(vcm_source)
* The second done comes at clock 31, 2.22 us
tran 1n 2.25u

* The first done ends the warm-up conversion, so the frame up to the second one is measured.
meas tran first_edge when v(done)=0.6 rise=1
meas tran second_edge when v(done)=0.6 rise=2
let pre_power = v(vdd_source)*i(Vdd_pre)
let latch_power = v(vdd_source)*i(Vdd_latch)
let dac_power = v(vdd_source)*i(Vdd_dac) - (v(vrefp_source)*i(Vrefp) + v(vrefn_source)*i(Vrefn) + v(vcm_source)*i(Vcm))
let engine_power = v(vdd_source)*i(Vdd_engine)
meas tran energy_pre integ pre_power from=$&first_edge to=$&second_edge
meas tran energy_latch integ latch_power from=$&first_edge to=$&second_edge
meas tran energy_dac integ dac_power from=$&first_edge to=$&second_edge
meas tran energy_engine integ engine_power from=$&first_edge to=$&second_edge
meas tran ready_level find v(ready) at=$&first_edge
let code_value = (v(code9) gt 0.6)*512 + (v(code8) gt 0.6)*256 + (v(code7) gt 0.6)*128 + (v(code6) gt 0.6)*64 + (v(code5) gt 0.6)*32 + (v(code4) gt 0.6)*16 + (v(code3) gt 0.6)*8 + (v(code2) gt 0.6)*4 + (v(code1) gt 0.6)*2 + (v(code0) gt 0.6)
meas tran code_read find code_value at=$&second_edge

* print a figure only for a converter seen converting
let frame_clocks = (second_edge - first_edge) / 71.428571e-9
let lsb = 2 * (1.1200 - 0.2800) * 0.985 / 1024
let code_error = abs(code_read + 0.5 - 512 - 0.0505 / lsb)
echo "power_frame_clocks = $&frame_clocks"
echo "power_code = $&code_read"
let converting = (ready_level gt 0.6) and (abs(frame_clocks - 14) lt 0.5) and (code_error le 1)
if converting
  let frame = second_edge - first_edge
  let power_pre_uw = energy_pre / frame * 1e6
  let power_latch_uw = energy_latch / frame * 1e6
  let power_dac_uw = energy_dac / frame * 1e6
  let power_engine_uw = energy_engine / frame * 1e6
  let power_uw = power_pre_uw + power_latch_uw + power_dac_uw + power_engine_uw
  echo "power_pre_uw = $&power_pre_uw"
  echo "power_latch_uw = $&power_latch_uw"
  echo "power_dac_uw = $&power_dac_uw"
  echo "power_engine_uw = $&power_engine_uw"
  echo "power_uw = $&power_uw"
else
  echo "power: not converting, so no figure"
end
shell tclsh $ROOT/tcl/cpu_time.tcl
.endc
.end

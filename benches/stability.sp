* Trim reference loop gain
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 10
vvcm vcm_s 0 0.7
rvcm vcm_s vcm 10

* The closed cell sits beside the open loop, which it also brings into the
* netlist, and gives the operating point to compare with.
Xclosed vcm tcoarse_c tfine_c vdd 0 trim_reference

* loop broken at the OTA output, closed for DC through the inductor
Xloop vcm pgate ota_out tcoarse tfine vdd 0 trim_reference_loop
lbreak ota_out pgate 1meg
cinject pgate inject 1
vinject inject 0 dc 0 ac 1

* A second copy takes its gate line from the OTA output, so that the open
* output sees the gate, Miller and mirror load that it drives when closed.
Xreplica vcm ota_out replica_out tcoarse_r tfine_r vdd 0 trim_reference_loop

.option method=gear reltol=1e-4
.control
set num_threads=1
op
print v(pgate) v(ota_out) v(xloop.fb) v(xclosed.pgate) v(tcoarse) v(tcoarse_c)
ac dec 50 10 1e10
let loop = -v(ota_out)/v(pgate)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg at=ugf_hz
let phase_margin = 180 + phase_ugf
echo "phase_margin_deg = $&phase_margin"
shell tclsh $ROOT/tcl/cpu_time.tcl
.endc
.end

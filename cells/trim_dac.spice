* Offset trim current DAC

* pin inverter and restoring inverter of one control bit
.subckt trim_dac_buffer pin pin_b on vdd vss
XMin_n pin_b pin vss vss sg13_lv_nmos w=0.3u l=0.13u           ; first gate seen by the pin
XMin_p pin_b pin vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMon_n on pin_b vss vss sg13_lv_nmos w=0.3u l=0.13u            ; drives the unit switches of the bit
XMon_p on pin_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends trim_dac_buffer

* Units are nested instances rather than m copies, so that every unit
* draws its own mismatch.
.subckt trim_dac_coarse1 sink gate on vss
XMsource sink gate switched vss sg13_lv_nmos w=1u l=4u         ; unit, long for matching and output resistance
XMswitch switched on vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit switch, tens of mV drop
.ends trim_dac_coarse1

.subckt trim_dac_coarse2 sink gate on vss
Xa sink gate on vss trim_dac_coarse1
Xb sink gate on vss trim_dac_coarse1
.ends trim_dac_coarse2

.subckt trim_dac_coarse4 sink gate on vss
Xa sink gate on vss trim_dac_coarse2
Xb sink gate on vss trim_dac_coarse2
.ends trim_dac_coarse4

.subckt trim_dac_coarse8 sink gate on vss
Xa sink gate on vss trim_dac_coarse4
Xb sink gate on vss trim_dac_coarse4
.ends trim_dac_coarse8

.subckt trim_dac_coarse16 sink gate on vss
Xa sink gate on vss trim_dac_coarse8
Xb sink gate on vss trim_dac_coarse8
.ends trim_dac_coarse16

.subckt trim_dac_fine1 sink gate on vss
XMsource sink gate switched vss sg13_lv_nmos w=0.5u l=8u       ; 1/32 of a coarse unit from the fine line
XMswitch switched on vss vss sg13_lv_nmos w=0.5u l=0.13u       ; unit switch, tens of mV drop
.ends trim_dac_fine1

.subckt trim_dac_fine2 sink gate on vss
Xa sink gate on vss trim_dac_fine1
Xb sink gate on vss trim_dac_fine1
.ends trim_dac_fine2

.subckt trim_dac_fine4 sink gate on vss
Xa sink gate on vss trim_dac_fine2
Xb sink gate on vss trim_dac_fine2
.ends trim_dac_fine4

.subckt trim_dac_fine8 sink gate on vss
Xa sink gate on vss trim_dac_fine4
Xb sink gate on vss trim_dac_fine4
.ends trim_dac_fine8

.subckt trim_dac_fine16 sink gate on vss
Xa sink gate on vss trim_dac_fine8
Xb sink gate on vss trim_dac_fine8
.ends trim_dac_fine16

.subckt trim_dac_fine32 sink gate on vss
Xa sink gate on vss trim_dac_fine16
Xb sink gate on vss trim_dac_fine16
.ends trim_dac_fine32

.subckt trim_dac pre_p pre_n t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tcoarse tfine vdd vss

* control buffers
Xbuffer11 t11 t11_b t11_on vdd vss trim_dac_buffer
Xbuffer10 t10 t10_b t10_on vdd vss trim_dac_buffer
Xbuffer9 t9 t9_b t9_on vdd vss trim_dac_buffer
Xbuffer8 t8 t8_b t8_on vdd vss trim_dac_buffer
Xbuffer7 t7 t7_b t7_on vdd vss trim_dac_buffer
Xbuffer6 t6 t6_b t6_on vdd vss trim_dac_buffer
Xbuffer5 t5 t5_b t5_on vdd vss trim_dac_buffer
Xbuffer4 t4 t4_b t4_on vdd vss trim_dac_buffer
Xbuffer3 t3 t3_b t3_on vdd vss trim_dac_buffer
Xbuffer2 t2 t2_b t2_on vdd vss trim_dac_buffer
Xbuffer1 t1 t1_b t1_on vdd vss trim_dac_buffer
Xbuffer0 t0 t0_b t0_on vdd vss trim_dac_buffer

* cascode rail, one PMOS gate-source drop below vdd
XMcas_p vcas vcas vdd vdd sg13_lv_pmos w=4u l=1u              ; wide, so vcas stays high at the slow corner
XMcas_n vcas tcoarse cas_s vss sg13_lv_nmos w=1u l=4u         ; one coarse unit current
XMcas_s cas_s vdd vss vss sg13_lv_nmos w=0.5u l=0.13u         ; copy of the unit switch
XCcas vcas vss cap_cmim w=5u l=5u                             ; holds vcas through polarity edges

* polarity drivers on the cascode rail
XMdp_n pol_p t11_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMdp_p pol_p t11_b vcas vcas sg13_lv_pmos w=0.6u l=0.13u
XMdn_n pol_n t11_on vss vss sg13_lv_nmos w=0.3u l=0.13u
XMdn_p pol_n t11_on vcas vcas sg13_lv_pmos w=0.6u l=0.13u

* Each polarity switch is a cascode while on, so that the unit drains load
* neither preamp output and the latch kickback stays balanced.
XMpol_p pre_p pol_p sink vss sg13_lv_nmos w=4u l=0.13u       ; t11 high sinks from pre_p
XMpol_n pre_n pol_n sink vss sg13_lv_nmos w=4u l=0.13u       ; t11 low sinks from pre_n

* coarse sinks, t10 to t6 weigh 16 to 1 units
Xcoarse4 sink tcoarse t10_on vss trim_dac_coarse16
Xcoarse3 sink tcoarse t9_on vss trim_dac_coarse8
Xcoarse2 sink tcoarse t8_on vss trim_dac_coarse4
Xcoarse1 sink tcoarse t7_on vss trim_dac_coarse2
Xcoarse0 sink tcoarse t6_on vss trim_dac_coarse1

* fine sinks, t5 to t0 weigh 32 to 1 fine units
Xfine5 sink tfine t5_on vss trim_dac_fine32
Xfine4 sink tfine t4_on vss trim_dac_fine16
Xfine3 sink tfine t3_on vss trim_dac_fine8
Xfine2 sink tfine t2_on vss trim_dac_fine4
Xfine1 sink tfine t1_on vss trim_dac_fine2
Xfine0 sink tfine t0_on vss trim_dac_fine1

.ends trim_dac

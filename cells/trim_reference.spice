* Trim current reference

.subckt trim_reference vcm tcoarse tfine vdd vss
Xloop vcm pgate pgate tcoarse tfine vdd vss trim_reference_loop
.ends trim_reference

* The loop is kept open between ota_out and pgate so that the stability
* testbench can break it at the OTA output with the same devices.
.subckt trim_reference_loop vcm pgate ota_out tcoarse tfine vdd vss

* OTA, fb on the diode side
XMota_a ota_d fb ota_tail vss sg13_lv_nmos w=2u l=1u          ; input pair, long for low offset
XMota_b ota_out vcm ota_tail vss sg13_lv_nmos w=2u l=1u       ; input pair, long for low offset
XMota_la ota_d ota_d vdd vdd sg13_lv_pmos w=0.5u l=4u         ; same current density as the PMOS units
XMota_lb ota_out ota_d vdd vdd sg13_lv_pmos w=0.5u l=4u       ; same current density as the PMOS units
XMota_t ota_tail ntail vss vss sg13_lv_nmos w=1u l=4u         ; tail, one unit current
XMota_d ntail ntail vss vss sg13_lv_nmos w=1u l=4u            ; tail mirror input

* PMOS units, one unit current each
XMr1 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMr2 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMr3 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMr4 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMr5 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMr6 fb pgate vdd vdd sg13_lv_pmos w=1u l=4u                  ; six units force vcm across the resistor
XMc1 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMc2 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMc3 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMc4 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMc5 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMc6 tcoarse pgate vdd vdd sg13_lv_pmos w=1u l=4u             ; six units feed the coarse replica
XMf1 tfine pgate vdd vdd sg13_lv_pmos w=1u l=4u               ; one unit feeds the fine replica
XMt1 ntail pgate vdd vdd sg13_lv_pmos w=1u l=4u               ; one unit biases the OTA tail

* reference resistor
XRtrim fb vss vss rppd w=0.5u l=48u b=7                       ; 200 kOhm, vcm over R sets six unit currents

* compensation
XCc pgate comp_mid cap_cmim w=14u l=14u                       ; Miller, splits the gate and fb poles
XRz comp_mid fb vss rppd w=0.5u l=76u                         ; 40 kOhm moves the Miller zero into the left half-plane

* coarse replica, six trim DAC units with their switches on
XMrc1 tcoarse tcoarse rc1 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMrc2 tcoarse tcoarse rc2 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMrc3 tcoarse tcoarse rc3 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMrc4 tcoarse tcoarse rc4 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMrc5 tcoarse tcoarse rc5 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMrc6 tcoarse tcoarse rc6 vss sg13_lv_nmos w=1u l=4u          ; copy of the DAC unit
XMsc1 rc1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch
XMsc2 rc2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch
XMsc3 rc3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch
XMsc4 rc4 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch
XMsc5 rc5 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch
XMsc6 rc6 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u             ; copy of the unit switch

* fine replica, 32 units carry one unit current
XMrf tfine tfine rf vss sg13_lv_nmos w=0.5u l=8u m=32         ; 32 copies of the fine DAC unit
XMsf rf vdd vss vss sg13_lv_nmos w=0.5u l=0.13u m=32          ; 32 copies of the unit switch

* decoupling
* A full-scale decision pulls the trim DAC's sink low, its on units fall into triode and
* couple charge into their gate lines; when hot the units run in weak inversion, so a few
* mV left on a line at the next decision move the trim by several per cent. About 3.7 pF
* a line keeps that shift near 0.28 mV at ff, 1.14 V, 85 C (1.09 mV with 38 fF).
XCdc tcoarse vss cap_cmim w=50u l=50u                         ; holds the coarse gate line through a kick
XCdf tfine vss cap_cmim w=50u l=50u                           ; holds the fine gate line through a kick

* start-up
XMsu_pull sense vss vdd vdd sg13_lv_pmos w=0.3u l=20u         ; weak pull-up, tens of nA
XMsu_det sense ntail vss vss sg13_lv_nmos w=2u l=0.5u         ; releases once the OTA tail is biased
XMsu_kick pgate sense vss vss sg13_lv_nmos w=0.5u l=0.5u      ; pulls the PMOS units on while dead

.ends trim_reference_loop

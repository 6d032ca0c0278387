* bootstrapped top-plate sampling switch

.subckt bootstrap_switch vin top sample vdd vss

* input inverter
XMinvp sampleb sample vdd vdd sg13_lv_pmos w=1u l=0.13u    ; drives four small gates within 100 ps
XMinvn sampleb sample vss vss sg13_lv_nmos w=0.5u l=0.13u  ; half the PMOS width for balanced edges

* delayed hold signal for the bottom plate and well
* Both are grounded only after the switch is off, so vin is not pulled at the sampling instant, and released only after the gate has charged, so the bottom plate is not pulled below vss.
XMdel1p sampled sampleb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak first stage sets about 150 ps
XMdel1n sampled sampleb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width for delay
XMdel2p sampleb_late sampled vdd vdd sg13_lv_pmos w=3u l=0.13u    ; stiff against the bottom plate and well steps coupled back
XMdel2n sampleb_late sampled vss vss sg13_lv_nmos w=1.5u l=0.13u  ; half the PMOS width

* boost capacitor, precharged to vdd in hold
Xcboost boost_top boost_bot cap_cmim w=14u l=14u           ; 296 fF, 14 times the 21 fF on the gate node
XMcharge vdd gate boost_top boost_top sg13_lv_pmos w=1u l=0.13u  ; recharges the boost capacitor in hold, off while gate is boosted
XMbotoff boost_bot sampleb_late vss vss sg13_lv_nmos w=5u l=0.13u     ; grounds the bottom plate only after the switch is off, stiff against the charge-sharing step at track start

* boost path while tracking
XMbotin boost_bot gate vin well sg13_lv_nmos w=1u l=0.13u        ; lifts the bottom plate to vin
XMtop boost_top pgate gate boost_top sg13_lv_pmos w=2u l=0.13u   ; connects the boosted plate to the switch gate
XMfollow pgate gate boost_bot well sg13_lv_nmos w=0.5u l=0.13u   ; holds pgate at vin so Mtop sees vdd, not vin + vdd
XMkick pgate sample boost_bot well sg13_lv_nmos w=0.5u l=0.13u   ; starts the loop before gate rises
XMrelease pgate sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; turns Mtop off in hold
XMrelboost pgate gate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u ; lifts pgate to the boosted plate as the gate falls, so Mtop stops feeding the discharge

* gate discharge in hold
* Three devices in series share the boosted gate voltage, and the upper two sit in their own isolated p-wells, so no terminal pair sees vin + vdd.
XMcasc1 gate boost_top mid1 well sg13_lv_nmos w=1u l=0.13u       ; half of Mcasc2, so mid1 drops faster than mid2 while discharging
XMcasc2 mid1 casc_bias mid2 mid2 sg13_lv_nmos w=4u l=0.13u       ; own isolated p-well at its source
XMgateoff mid2 sampleb vss vss sg13_lv_nmos w=4u l=0.13u         ; fast fall makes the injected charge independent of vin
Xcmid2 mid2 vss cap_cmim w=3u l=3u                               ; 14 fF slows mid2 so mid1 can follow it down

* cascode bias near three quarters of vdd
* With its gate at vdd, Mcasc2 leaks enough at ff_1p26V_85C to lift mid2 above vdd while tracking, so its gate sits lower.
* A lower bias would let mid2 fall too far below mid1 while the gate discharges.
XMbias1 vdd vdd casc_bias vss sg13_lv_nmos w=0.15u l=2u          ; long and narrow, 0.16 uA at ff_1p26V_85C
XMbias2 casc_bias casc_bias bias_mid vss sg13_lv_nmos w=0.15u l=2u  ; equal diodes divide vdd
XMbias3 bias_mid bias_mid bias_low vss sg13_lv_nmos w=0.15u l=2u    ; equal diodes divide vdd
XMbias4 bias_low bias_low bias_bottom vss sg13_lv_nmos w=0.15u l=2u ; equal diodes divide vdd
XMbias5 bias_bottom bias_bottom vss vss sg13_lv_nmos w=0.15u l=2u ; equal diodes divide vdd
Xcbias casc_bias vss cap_cmim w=8u l=8u                         ; 98 fF holds the bias against the 2 V step on mid1

* switch and its isolated p-well
* The well follows vin while tracking to cancel body effect, and is grounded in hold so no junction to top can forward-bias.
XMswitch top gate vin well sg13_lv_nmos w=4u l=0.13u             ; Ron below 300 ohm at ss_1p14V_0C over 0.3 to 1.1 V
XMwellin vin gate well well sg13_lv_nmos w=0.5u l=0.13u          ; ties the well to vin while tracking
XMwelloff well sampleb_late vss vss sg13_lv_nmos w=1u l=0.13u         ; grounds the well after the switch is off

.ends bootstrap_switch

* calibration switch on both top plates

.subckt cal_switch top_p top_n vcm cal vdd vss

* input inverter and buffer
XMinv1p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u         ; drives the five PMOS gates
XMinv1n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u       ; half the PMOS width
XMinv2p calon calb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; drives the three NMOS gates
XMinv2n calon calb vss vss sg13_lv_nmos w=0.5u l=0.13u     ; half the PMOS width

* transmission gates to vcm
* Long channels keep the off leakage far below the 0.26 nA that would droop 3.2 pF by 0.08 mV in 1 us.
XMpn top_p calon vcm vss sg13_lv_nmos w=2u l=0.5u          ; long channel for leakage, wide to settle within a clock
XMpp top_p calb vcm vdd sg13_lv_pmos w=4u l=0.5u           ; conducts near vcm where the NMOS is weak
XMnn top_n calon vcm vss sg13_lv_nmos w=2u l=0.5u          ; as top_p
XMnp top_n calb vcm vdd sg13_lv_pmos w=4u l=0.5u           ; as top_p

* equaliser
* The plates are shorted to each other as well, so that their difference settles in
* a few ns even while the common mode still moves towards vcm.
XMen top_p calon top_n vss sg13_lv_nmos w=2u l=0.5u        ; long channel for leakage
XMep top_p calb top_n vdd sg13_lv_pmos w=8u l=0.5u         ; about 4 kOhm near vcm at ss_1p14V_0C

.ends cal_switch

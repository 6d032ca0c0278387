* calibration switch on both top plates

.subckt cal_switch top_p top_n vcm cal vdd vss

* input inverter and buffer
XMinv1p calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; light load, three gates
XMinv1n calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u       ; half the PMOS width
XMinv2p calon calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; light load, two gates
XMinv2n calon calb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; half the PMOS width

* transmission gates to vcm
* Long channels keep the off leakage far below the 0.26 nA that would droop 3.2 pF by 0.08 mV in 1 us.
XMpn top_p calon vcm vss sg13_lv_nmos w=0.3u l=0.5u        ; long channel for leakage, speed only matters over a calibration step
XMpp top_p calb vcm vdd sg13_lv_pmos w=0.6u l=0.5u         ; conducts near vcm where the NMOS is weak
XMnn top_n calon vcm vss sg13_lv_nmos w=0.3u l=0.5u        ; as top_p
XMnp top_n calb vcm vdd sg13_lv_pmos w=0.6u l=0.5u         ; as top_p

.ends cal_switch

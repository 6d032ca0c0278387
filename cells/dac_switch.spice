* bottom-plate switches and drivers, one side

.subckt dac_switch_bit hi lo b vrefp vcm vrefn vdd vss wp=0.3u wn=0.3u wtp=0.3u wtn=0.3u

* input inverters
XMhip hib hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; three gate loads
XMhin hib hi vss vss sg13_lv_nmos w=0.3u l=0.13u        ; half the PMOS width
XMlop lob lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; three gate loads
XMlon lob lo vss vss sg13_lv_nmos w=0.3u l=0.13u        ; half the PMOS width

* vcm gate drive, off when either input is high
XMmidpa midb hib vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; NAND pull-up
XMmidpb midb lob vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; NAND pull-up
XMmidna midb hib midx vss sg13_lv_nmos w=0.6u l=0.13u   ; stacked pair at twice the width
XMmidnb midx lob vss vss sg13_lv_nmos w=0.6u l=0.13u    ; stacked pair at twice the width
XMmidip mid midb vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; drives the vcm NMOS gate of the MSB
XMmidin mid midb vss vss sg13_lv_nmos w=0.6u l=0.13u    ; half the PMOS width

* reference gate drive, on only after the vcm gate is off
XMhpa hpx hib hpy vdd sg13_lv_pmos w=1.2u l=0.13u      ; stacked pair at twice the width
XMhpb hpy mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; stacked pair at twice the width
XMhna hpx hib vss vss sg13_lv_nmos w=0.3u l=0.13u       ; NOR pull-down
XMhnb hpx mid vss vss sg13_lv_nmos w=0.3u l=0.13u       ; NOR pull-down
XMhgp hgate hpx vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; drives the vrefp PMOS gate of the MSB
XMhgn hgate hpx vss vss sg13_lv_nmos w=0.6u l=0.13u     ; half the PMOS width
XMlpa lgate lob lpy vdd sg13_lv_pmos w=2.4u l=0.13u    ; stacked pair, drives the vrefn NMOS gate
XMlpb lpy mid vdd vdd sg13_lv_pmos w=2.4u l=0.13u       ; stacked pair at twice the width
XMlna lgate lob vss vss sg13_lv_nmos w=0.6u l=0.13u     ; NOR pull-down
XMlnb lgate mid vss vss sg13_lv_nmos w=0.6u l=0.13u     ; NOR pull-down

* plate switches
XMrefp b hgate vrefp vdd sg13_lv_pmos w={wp} l=0.13u    ; scaled with the plate weight
XMrefn b lgate vrefn vss sg13_lv_nmos w={wn} l=0.13u    ; scaled with the plate weight
XMcmn b mid vcm vss sg13_lv_nmos w={wtn} l=0.13u        ; scaled with the plate weight
XMcmp b midb vcm vdd sg13_lv_pmos w={wtp} l=0.13u       ; scaled with the plate weight

.ends dac_switch_bit

.subckt dac_switch hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vrefp vcm vrefn vdd vss

* switches scaled with plate weight
* The vcm gates are wider than the reference switches because at vcm both devices of the gate have little overdrive at ss_1p14V_0C.
* Bits 3 to 0 stop at 0.3 um.
* The MSB sizes settle the 256-unit plate to 0.1 LSB in about 16 ns at ss_1p14V_0C.
Xbit8 hi8 lo8 b8 vrefp vcm vrefn vdd vss dac_switch_bit wp=8u wn=4u wtp=12u wtn=6u
Xbit7 hi7 lo7 b7 vrefp vcm vrefn vdd vss dac_switch_bit wp=4u wn=2u wtp=6u wtn=3u
Xbit6 hi6 lo6 b6 vrefp vcm vrefn vdd vss dac_switch_bit wp=2u wn=1u wtp=3u wtn=1.5u
Xbit5 hi5 lo5 b5 vrefp vcm vrefn vdd vss dac_switch_bit wp=1u wn=0.5u wtp=1.5u wtn=0.75u
Xbit4 hi4 lo4 b4 vrefp vcm vrefn vdd vss dac_switch_bit wp=0.5u wn=0.3u wtp=0.75u wtn=0.375u
Xbit3 hi3 lo3 b3 vrefp vcm vrefn vdd vss dac_switch_bit wp=0.3u wn=0.3u wtp=0.375u wtn=0.3u
Xbit2 hi2 lo2 b2 vrefp vcm vrefn vdd vss dac_switch_bit wp=0.3u wn=0.3u wtp=0.3u wtn=0.3u
Xbit1 hi1 lo1 b1 vrefp vcm vrefn vdd vss dac_switch_bit wp=0.3u wn=0.3u wtp=0.3u wtn=0.3u
Xbit0 hi0 lo0 b0 vrefp vcm vrefn vdd vss dac_switch_bit wp=0.3u wn=0.3u wtp=0.3u wtn=0.3u

.ends dac_switch

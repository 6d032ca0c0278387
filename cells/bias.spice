* Constant-gm bias with start-up

.subckt bias nbias vdd vss

* beta multiplier
XMp_a nbias pgate vdd vdd sg13_lv_pmos w=4u l=1u      ; mirror, long for output resistance
XMp_b pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u      ; mirror, long for output resistance
XMn_a nbias nbias vss vss sg13_lv_nmos w=2u l=1u      ; unit of the preamp tail mirror
XMn_b1 pgate nbias src vss sg13_lv_nmos w=2u l=1u     ; four units make K = 4
XMn_b2 pgate nbias src vss sg13_lv_nmos w=2u l=1u     ; four units make K = 4
XMn_b3 pgate nbias src vss sg13_lv_nmos w=2u l=1u     ; four units make K = 4
XMn_b4 pgate nbias src vss sg13_lv_nmos w=2u l=1u     ; four units make K = 4
XRbias src vss vss rppd w=1u l=42u                    ; about 8 uA a branch, preamp gm follows 1/R

* A 1 MOhm bleed keeps the zero-current state stable, so that only the
* start-up branch, and never device leakage, brings the bias up.
XMbleed_a nbias vdd bleed vss sg13_lv_nmos w=0.3u l=40u ; long channel as a 0.5 MOhm resistor
XMbleed_b bleed vdd vss vss sg13_lv_nmos w=0.3u l=40u ; long channel as a 0.5 MOhm resistor

* decoupling
XCn nbias vss cap_cmim w=10u l=10u                    ; quiet tail gate against latch kickback
XCp vdd pgate cap_cmim w=5u l=5u                      ; holds the mirror off while vdd ramps

* start-up
XMsu_pull sense vss vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak pull-up, tens of nA
XMsu_det sense nbias vss vss sg13_lv_nmos w=1u l=0.5u ; releases once nbias is up
XMsu_kick pgate sense vss vss sg13_lv_nmos w=0.5u l=0.5u ; pulls the mirror on while dead

.ends bias

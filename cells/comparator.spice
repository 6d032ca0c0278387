* Preamplifier and StrongARM comparator

.subckt comparator inp inn clk comp pre_p pre_n nbias vdd_pre vdd_latch vss

* clock buffer
XMck1n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u     ; first gate seen by the clock pin
XMck1p clk_b clk vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u
XMck2n clk_i clk_b vss vss sg13_lv_nmos w=2u l=0.13u     ; drives latch tail and four resets
XMck2p clk_i clk_b vdd_latch vdd_latch sg13_lv_pmos w=4u l=0.13u

* preamplifier
XMin_p pre_n inp tail vss sg13_lv_nmos w=10u l=0.2u      ; 2 um2 keeps top-plate gate charge small, short for gm
XMin_n pre_p inn tail vss sg13_lv_nmos w=10u l=0.2u      ; 2 um2 keeps top-plate gate charge small, short for gm

* Each input drives the opposite output through a copy of its pair device's
* gate-drain capacitance, so the charge drawn from the floating top plate stays
* linear when the pair is steered.
XCneut_p inp pre_p cap_cmim w=1.78u l=1.78u              ; about 5 fF, cancels the Miller charge of XMin_p
XCneut_n inn pre_n cap_cmim w=1.78u l=1.78u              ; about 5 fF, cancels the Miller charge of XMin_n
XRload_n vdd_pre pre_n vss rppd w=1u l=60u                   ; 16 kOhm sets gain near 5.5
XRload_p vdd_pre pre_p vss rppd w=1u l=60u                   ; 16 kOhm sets gain near 5.5
XMtail tail nbias vss vss sg13_lv_nmos w=2u l=1u m=8     ; eight bias units give 60 uA
XCbw_p pre_p vss cap_cmim w=4u l=4u                      ; limits noise bandwidth, keeps 200 MHz
XCbw_n pre_n vss cap_cmim w=4u l=4u                      ; limits noise bandwidth, keeps 200 MHz

* StrongARM latch
XMsa_tail sa_tail clk_i vss vss sg13_lv_nmos w=2u l=0.13u ; fast discharge for regeneration
XMsa_ip x_a pre_p sa_tail vss sg13_lv_nmos w=2u l=0.13u   ; input pair, gm over small load
XMsa_in x_b pre_n sa_tail vss sg13_lv_nmos w=2u l=0.13u   ; input pair, gm over small load
XMsa_na out_a out_b x_a vss sg13_lv_nmos w=1u l=0.13u     ; cross-coupled pair
XMsa_nb out_b out_a x_b vss sg13_lv_nmos w=1u l=0.13u     ; cross-coupled pair
XMsa_pa out_a out_b vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u     ; cross-coupled pair
XMsa_pb out_b out_a vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u     ; cross-coupled pair
XMrs_oa out_a clk_i vdd_latch vdd_latch sg13_lv_pmos w=0.5u l=0.13u   ; reset, minimum load
XMrs_ob out_b clk_i vdd_latch vdd_latch sg13_lv_pmos w=0.5u l=0.13u   ; reset, minimum load
XMrs_xa x_a clk_i vdd_latch vdd_latch sg13_lv_pmos w=0.5u l=0.13u     ; reset internal node against memory
XMrs_xb x_b clk_i vdd_latch vdd_latch sg13_lv_pmos w=0.5u l=0.13u     ; reset internal node against memory

* latch output inverters, a fixed load whatever the SR state
XMlo_an set out_a vss vss sg13_lv_nmos w=0.5u l=0.13u      ; same load on both latch outputs
XMlo_ap set out_a vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u
XMlo_bn reset out_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; same load on both latch outputs
XMlo_bp reset out_b vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u

* NOR SR latch, set when out_a falls
XMsr_pa1 sr_a set vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u        ; stacked, double width
XMsr_pa2 q_b q sr_a vdd_latch sg13_lv_pmos w=1u l=0.13u          ; stacked, double width
XMsr_na1 q_b set vss vss sg13_lv_nmos w=0.5u l=0.13u       ; NOR pull-down
XMsr_na2 q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u         ; NOR pull-down
XMsr_pb1 sr_b reset vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u      ; stacked, double width
XMsr_pb2 q q_b sr_b vdd_latch sg13_lv_pmos w=1u l=0.13u          ; stacked, double width
XMsr_nb1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u       ; NOR pull-down
XMsr_nb2 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u         ; NOR pull-down

* output buffer
XMout_n comp q_b vss vss sg13_lv_nmos w=0.5u l=0.13u      ; drives the 10 fF bridge
XMout_p comp q_b vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u        ; drives the 10 fF bridge
XMdum_n q_dummy q vss vss sg13_lv_nmos w=0.5u l=0.13u     ; balances the load on q
XMdum_p q_dummy q vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u       ; balances the load on q

.ends comparator

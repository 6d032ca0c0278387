* clock buffer to the comparator and the engine

.subckt clock_buffer clk_in clk_comp clk_logic vdd vss

* input inverter
XMinp clkb clk_in vdd vdd sg13_lv_pmos w=3u l=0.13u       ; drives both output stages, about 15 fF
XMinn clkb clk_in vss vss sg13_lv_nmos w=1.5u l=0.13u     ; half the PMOS width

* comparator clock
XMcompp clk_comp clkb vdd vdd sg13_lv_pmos w=6u l=0.13u   ; 50 fF latch clock with 100 ps edges at ss_1p14V_0C
XMcompn clk_comp clkb vss vss sg13_lv_nmos w=3u l=0.13u   ; half the PMOS width

* engine clock
XMlogicp clk_logic clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; 10 fF bridge input
XMlogicn clk_logic clkb vss vss sg13_lv_nmos w=0.75u l=0.13u ; half the PMOS width

.ends clock_buffer

* Comparator with offset trim

.subckt comparator_trim inp inn clk comp t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 nbias tcoarse tfine vdd_pre vdd_latch vss
Xcomparator inp inn clk comp pre_p pre_n nbias vdd_pre vdd_latch vss comparator
Xtrim pre_p pre_n t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tcoarse tfine vdd_pre vss trim_dac

* estimated route from the comparator to the trim DAC, which lies in neither cell
Cwire_pre_p pre_p vss 5f
Cwire_pre_n pre_n vss 5f
.ends comparator_trim

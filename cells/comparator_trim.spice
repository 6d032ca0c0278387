* Comparator with offset trim

.subckt comparator_trim inp inn clk comp t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 nbias tcoarse tfine vdd vss
Xcomparator inp inn clk comp pre_p pre_n nbias vdd vss comparator
Xtrim pre_p pre_n t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tcoarse tfine vdd vss trim_dac
.ends comparator_trim

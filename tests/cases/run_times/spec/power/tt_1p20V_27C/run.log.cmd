cd /project/build/spec/power/tt_1p20V_27C && stdbuf -oL ngspice -b /project/build/spec/power/tt_1p20V_27C/run.sp

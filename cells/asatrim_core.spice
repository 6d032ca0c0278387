* ASATRIM analog core

.subckt asatrim_core vinp vinn vrefp vrefn vcm clk sample cal
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ comp clk_logic vdd_pre vdd_latch vdd_dac vss

* sampling switches
Xsample_p vinp top_p sample vdd_dac vss bootstrap_switch
Xsample_n vinn top_n sample vdd_dac vss bootstrap_switch
Xcal top_p top_n vcm cal vdd_dac vss cal_switch

* capacitor arrays, dummy plates at vcm
Xarray_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss cdac_array
Xarray_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss cdac_array

* bottom-plate switches, the n side driven the opposite way
Xswitch_p up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vcm vrefn vdd_dac vss dac_switch
Xswitch_n dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefp vcm vrefn vdd_dac vss dac_switch

* comparator with trim, and its references on the preamplifier supply
Xbias nbias vdd_pre vss bias
Xtrim_reference vcm tcoarse tfine vdd_pre vss trim_reference
Xcomparator top_p top_n clk_comp comp
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ nbias tcoarse tfine vdd_pre vdd_latch vss comparator_trim

* clock
Xclock clk clk_comp clk_logic vdd_latch vss clock_buffer

.ends asatrim_core

* sampling path linearity and top-plate attenuation

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
.param vrefp_v=1.1200 vrefn_v=0.2800
Vrp vrefp_src 0 {vrefp_v}
Rrp vrefp_src vrefp 10
Vrn vrefn_src 0 {vrefn_v}
Rrn vrefn_src vrefn 10
Vcm vcm_src 0 0.7
Rcm vcm_src vcm 10

* differential input, one DC level a run
.param dval=0 uval=0 qinj=0
Vinp inp_src 0 {0.7 + dval/2}
Rinp inp_src vinp 2k
Vinn inn_src 0 {0.7 - dval/2}
Rinn inn_src vinn 2k

* control timing: reset to vcm, precharge, track, hold, then the code
.param ttrack=20n thold=230n tinj=240n tcode=260n
Vsample sample 0 PWL(0 0 {ttrack} 0 {ttrack+0.1n} {vdd} {thold} {vdd} {thold+0.1n} 0)
* Start with the calibration switch closed, so the operating point sees no floating top plate.
Vcal cal 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Vclk clk 0 0

* code bits, 1 moves the p-side plate to vrefn (dn) and 0 to vrefp (up)
.param b8={floor(uval/256)-2*floor(uval/512)} b7={floor(uval/128)-2*floor(uval/256)}
.param b6={floor(uval/64)-2*floor(uval/128)} b5={floor(uval/32)-2*floor(uval/64)}
.param b4={floor(uval/16)-2*floor(uval/32)} b3={floor(uval/8)-2*floor(uval/16)}
.param b2={floor(uval/4)-2*floor(uval/8)} b1={floor(uval/2)-2*floor(uval/4)}
.param b0={uval-2*floor(uval/2)}
Vup8 up8 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b8)})
Vdn8 dn8 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b8})
Vup7 up7 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b7)})
Vdn7 dn7 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b7})
Vup6 up6 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b6)})
Vdn6 dn6 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b6})
Vup5 up5 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b5)})
Vdn5 dn5 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b5})
Vup4 up4 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b4)})
Vdn4 dn4 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b4})
Vup3 up3 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b3)})
Vdn3 dn3 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b3})
Vup2 up2 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b2)})
Vdn2 dn2 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b2})
Vup1 up1 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b1)})
Vdn1 dn1 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b1})
Vup0 up0 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*(1-b0)})
Vdn0 dn0 0 PWL(0 0 {tcode} 0 {tcode+0.1n} {vdd*b0})

* sampling switches and calibration switch
Xswp vinp top_p sample vdd vss bootstrap_switch
Xswn vinn top_n sample vdd vss bootstrap_switch
Xcal top_p top_n vcm cal vdd vss cal_switch

* capacitor arrays, dummy units at vcm
Xdacp top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss cdac_array
Xdacn top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss cdac_array

* bottom-plate switches, the n side mirrored
Xswitchp up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vcm vrefn vdd vss dac_switch
Xswitchn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefp vcm vrefn vdd vss dac_switch

* comparator on the top plates with its own bias, latch held in reset
Xcomp top_p top_n clk comp pre_p pre_n nbias vdd vdd vss comparator
Xbias nbias vdd vss bias

* charge step for the capacitance measurement, zero in the linearity runs
Iinjp 0 top_p PULSE(0 {qinj/5n} {tinj} 0.1n 0.1n 4.9n 1)
Iinjn top_n 0 PULSE(0 {qinj/5n} {tinj} 0.1n 0.1n 4.9n 1)

.option method=gear reltol=1e-4
.save v(top_p) v(top_n) v(bp8) v(bn8) v(vrefp) v(vrefn)

.control
set num_threads=1
* measure top-plate capacitance and attenuation with a zero input
echo "running the attenuation measurement"
alterparam dval = 0
alterparam uval = 0
alterparam qinj = 50f
reset
tran 1n 320n
meas tran tp0 find v(top_p) at=238n
meas tran tn0 find v(top_n) at=238n
meas tran tp1 find v(top_p) at=255n
meas tran tn1 find v(top_n) at=255n
meas tran tp2 find v(top_p) at=318n
meas tran tn2 find v(top_n) at=318n
meas tran bp1 find v(bp8) at=255n
meas tran bn1 find v(bn8) at=255n
meas tran bp2 find v(bp8) at=318n
meas tran bn2 find v(bn8) at=318n
meas tran vrp0 find v(vrefp) at=318n
meas tran vrn0 find v(vrefn) at=318n
let ctop_p = 50e-15/(tp1-tp0)
let ctop_n = 50e-15/(tn0-tn1)
let ctop_ff = 0.5*(ctop_p+ctop_n)*1e15
let alpha = (512/511)*((tp2-tn2)-(tp1-tn1))/((bp2-bn2)-(bp1-bn1))
let carray_ff = alpha*ctop_ff
let cpar_ff = ctop_ff - carray_ff
echo "ctop_ff = $&ctop_ff"
echo "carray_ff = $&carray_ff"
echo "cparasitic_ff = $&cpar_ff"
echo "alpha = $&alpha"
set alpha_value = "$&alpha"
let lsb_measured = alpha*(vrp0-vrn0)/512
set lsb_value = "$&lsb_measured"

* sample eight inputs and apply the ideal code to each
* Results are kept in shell variables, because each transient starts a new plot.
alterparam qinj = 0
set elist = ( )
foreach din -0.752 -0.5371428571 -0.3222857143 -0.1074285714 0.1074285714 0.3222857143 0.5371428571 0.752
  let u = floor(($din / $lsb_value + 511)/2 + 0.5)
  let u = max(0, min(511, u))
  set code = "$&u"
  echo "running input $din V with code word $code"
  alterparam dval = $din
  alterparam uval = $code
  reset
  tran 1n 320n
  meas tran rp find v(top_p) at=318n
  meas tran rn find v(top_n) at=318n
  meas tran vrp find v(vrefp) at=318n
  meas tran vrn find v(vrefn) at=318n
  let step = $alpha_value*(vrp-vrn)/512
  let e = (rp-rn) + step*(2*$code - 511)
  echo "input $din sampled $&e V"
  set elist = ( $elist $&e )
  set step_value = "$&step"
end

* compare with the line through the end points
set first = $elist[1]
set last = $elist[8]
let slope = ($last - $first)/1.504
let worst = 0
let index = 0
foreach ev $elist
  let dev = ($ev - $first - slope*index*1.504/7)/$step_value
  echo "input $&index deviation $&dev LSB"
  if abs(dev) > worst
    let worst = abs(dev)
  end
  let index = index + 1
end
echo "sampling_error_lsb = $&worst"
shell tclsh $ROOT/tcl/cpu_time.tcl
.endc

.end

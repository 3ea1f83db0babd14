settle bench: sampling step and branch 8 step of the split array with its switches
* The first run steps every branch from vcm to the rails to read the gain g of the array, and the
* second drives a full-scale step 0.5 dB below 2 g vdd, then opens the sampling switches and steps
* branch 8 the way a conversion of that input would, which brings the top plates towards vcm. Both
* low-side top plates start off vcm and unequal, so the reset must bring them back.
.param amp=0 all=1

vavdd avdd 0 {vdd}
vvcm vcm 0 0.6
vclk clk 0 0
vip vip 0 pwl(0 {0.6-amp} 60n {0.6-amp} 60.1n {0.6+amp})
vin vin 0 pwl(0 {0.6+amp} 60n {0.6+amp} 60.1n {0.6-amp})
vtrk trk 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n {vdd*(1-all)} 260n {vdd*(1-all)} 260.1n 0)
vconv conv 0 pwl(0 0 45n 0 45.1n {vdd*all} 270n {vdd*all} 270.1n {vdd})
vhi0 hi0 0 {vdd*all}
vhi1 hi1 0 {vdd*all}
vhi2 hi2 0 {vdd*all}
vhi3 hi3 0 {vdd*all}
vhi4 hi4 0 {vdd*all}
vhi5 hi5 0 {vdd*all}
vhi6 hi6 0 {vdd*all}
vhi7 hi7 0 {vdd*all}
vhi8 hi8 0 {vdd*all}
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
vlo8 lo8 0 {vdd*(1-all)}

* a source of no effect whose corners every 20 ps put time points on the branch step's tail, which lasts
* about 0.25 ns at ff_cold, where the step is otherwise 50 ps
vgrid grid 0 pwl(0 0
+ 270.10n 0 270.12n 0 270.14n 0 270.16n 0 270.18n 0 270.20n 0 270.22n 0 270.24n 0
+ 270.26n 0 270.28n 0 270.30n 0 270.32n 0 270.34n 0 270.36n 0 270.38n 0 270.40n 0
+ 270.42n 0 270.44n 0 270.46n 0 270.48n 0 270.50n 0 270.52n 0 270.54n 0 270.56n 0
+ 270.58n 0 270.60n 0 270.62n 0 270.64n 0 270.66n 0 270.68n 0 270.70n 0 270.72n 0
+ 270.74n 0 270.76n 0 270.78n 0 270.80n 0 270.82n 0 270.84n 0 270.86n 0 270.88n 0
+ 270.90n 0 270.92n 0 270.94n 0 270.96n 0 270.98n 0 271.00n 0 271.02n 0 271.04n 0
+ 271.06n 0 271.08n 0 271.10n 0 271.12n 0 271.14n 0 271.16n 0 271.18n 0 271.20n 0
+ 271.22n 0 271.24n 0 271.26n 0 271.28n 0 271.30n 0 271.32n 0 271.34n 0 271.36n 0
+ 271.38n 0 271.40n 0 271.42n 0 271.44n 0 271.46n 0 271.48n 0 271.50n 0 271.52n 0
+ 271.54n 0 271.56n 0 271.58n 0 271.60n 0 271.62n 0 271.64n 0 271.66n 0 271.68n 0
+ 271.70n 0 271.72n 0 271.74n 0 271.76n 0 271.78n 0 271.80n 0 271.82n 0 271.84n 0
+ 271.86n 0 271.88n 0 271.90n 0 271.92n 0 271.94n 0 271.96n 0 271.98n 0 272.00n 0)
rgrid grid 0 1k

xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler
xcdac top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7 bot_p8
+ bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 bot_n8 lowtop_p lowtop_n 0 cdac
xdacsw conv hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 vcm
+ bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7 bot_p8
+ bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 bot_n8 avdd 0 dacsw
xcomparator top_p top_n clk q qb avdd 0 comparator

* the top plates float until the first track, the low-side ones start 0.3 V apart
.ic v(top_p)=0.6 v(top_n)=0.6 v(lowtop_p)=0.45 v(lowtop_n)=0.75

.control
set noaskquit
option numdgt=10
tran 0.02n 60n 0 0.05n
meas tran supply find v(avdd) at=1n
let diff = v(top_p) - v(top_n)
meas tran before find diff at=44n
meas tran after find diff at=60n
let gain = (after - before) / supply
let peak = gain * supply / 2 * 10^(-0.5/20)
print gain
alterparam amp = $&peak
alterparam all = 0
reset
tran 0.01n 330n 0 0.05n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(top_p) v(top_n) v(bot_p8) v(bot_n8) v(lowtop_p) v(lowtop_n) v(vip) v(vin)
set filetype=ascii
write settle.raw
.endc
.end

hold bench: droop of the held top plates over one conversion time at the corner's full scale
* The first run steps every bottom plate from vcm to the rails to read the gain g of the array. The
* second samples the negative full scale 0.5 dB below 2 g vdd for 50 ns, opens the switches and swings
* the inputs to the other extreme at once, then does the same from the positive full scale. The droop
* is read from 5 ns after each opening, once the charge injected there has settled, for 150 ns. The
* low-side top plates start 0.3 V apart, and the reset must bring them together within the 50 ns.
.param amp=0 all=1

vavdd avdd 0 {vdd}
vvcm vcm 0 0.6
vclk clk 0 0
vip vip 0 pwl(0 {0.6-amp} 54n {0.6-amp} 54.1n {0.6+amp} 274n {0.6+amp} 274.1n {0.6-amp})
vin vin 0 pwl(0 {0.6+amp} 54n {0.6+amp} 54.1n {0.6-amp} 274n {0.6-amp} 274.1n {0.6+amp})
vtrk trk 0 pwl(0 0 2n 0 2.1n {vdd} 52n {vdd} 52.1n 0 212n 0 212.1n {vdd} 272n {vdd} 272.1n 0)
vbotp botp 0 pwl(0 0.6 57n 0.6 57.1n {0.6+all*(vdd-0.6)})
vbotn botn 0 pwl(0 0.6 57n 0.6 57.1n {0.6-all*0.6})

xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler
xcdac top_p top_n botp botp botp botp botp botp botp botp botp
+ botn botn botn botn botn botn botn botn botn lowtop_p lowtop_n 0 cdac
xcomparator top_p top_n clk q qb avdd 0 comparator

.ic v(top_p)=0.6 v(top_n)=0.6 v(lowtop_p)=0.45 v(lowtop_n)=0.75

.control
set noaskquit
option numdgt=10
tran 0.05n 72n 0 0.1n
meas tran supply find v(avdd) at=1n
let diff = v(top_p) - v(top_n)
meas tran before find diff at=56n
meas tran after find diff at=72n
let gain = (after - before) / supply
let peak = gain * supply / 2 * 10^(-0.5/20)
print gain
alterparam amp = $&peak
alterparam all = 0
reset
tran 0.05n 432n 0 0.2n
* the lsb of 2 g vdd / 1024 follows from the peak that the first run set
meas tran low find v(vip) at=30n
let lsb_mv = 2 * (0.6 - low) * 10^(0.5/20) / 512 * 1000
meas tran lowtop_p_end find v(lowtop_p) at=51.9n
meas tran lowtop_n_end find v(lowtop_n) at=51.9n
let lowtop_offset_mv = abs(lowtop_p_end - lowtop_n_end) * 1000
let diff = v(top_p) - v(top_n)
meas tran first_start find diff at=57n
meas tran first_end find diff at=207n
meas tran second_start find diff at=277n
meas tran second_end find diff at=427n
let droop_first = abs(first_end - first_start) * 1000 / lsb_mv
let droop_second = abs(second_end - second_start) * 1000 / lsb_mv
let droop_lsb = (droop_first + droop_second + abs(droop_first - droop_second)) / 2
print lsb_mv lowtop_offset_mv droop_first droop_second droop_lsb
.endc
.end

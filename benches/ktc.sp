ktc bench: kT/C noise of the sampling network while the top plates track
* The bottom plates sit on quiet sources at vcm. The charge that the top plates hold when the switches
* open does not depend on the bottom-plate switches, so their noise is left out of the sampled figure.

vavdd avdd 0 {vdd}
vvcm vcm 0 0.6
vclk clk 0 0
vip vip 0 dc 0.6 ac 1
vin vin 0 dc 0.6
vtrk trk 0 {vdd}
vbot bot 0 0.6

xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler
xcdac top_p top_n bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot lowtop_p lowtop_n 0 cdac
xcomparator top_p top_n clk q qb avdd 0 comparator

.control
set noaskquit
option numdgt=10
noise v(top_p,top_n) vip dec 20 1k 100g
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc
.end

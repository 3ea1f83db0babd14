* voltages: the four cells of the settle bench, one device or two each, as the post reads them
.subckt sampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd avss
XMS top_p trk vip avss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt cdac top_p top_n lowtop_p avss
Cpbridge top_p lowtop_p cap_cmim w=4.19u l=4.19u
.ends
.subckt dacsw conv bot_p avdd avss
XN bot_p conv avss avss sg13_lv_nmos w=1u l=0.13u ng=1
XP bot_p conv avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt comparator vip vin avdd avss
XR1 avdd vip avss rppd w=0.5u l=25.98u
.ends

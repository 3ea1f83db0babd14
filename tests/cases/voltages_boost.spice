* voltages: an nmos switch with its gate boosted to 2.2 V over a grounded bulk, source and drain at 0.75 V,
* and an rppd beside it, for which the kit states no voltage maximum
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.subckt switch in out gate bulk
XM1 out gate in bulk sg13_lv_nmos w=1u l=0.13u ng=1
XR1 in out bulk rppd w=0.5u l=2u
.ends

vg g 0 pulse(0 2.2 1n 0.5n 0.5n 1.5n 10n)
vs s 0 dc 0.75
rd d s 10k
xdut s d g 0 switch

.control
set filetype=ascii
tran 0.25n 4.5n 0 0.25n
write voltages_boost.raw
.endc
.end

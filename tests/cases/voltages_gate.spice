* voltages hand check: nmos in a nested cell with its gate pulsed to 2.0 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.subckt stage d g s b
XM1 d g mid b sg13_lv_nmos w=1u l=0.13u ng=1
XC1 g mid cap_cmim w=5u l=5u
R1 mid s 1k
.ends

.subckt cell drain gate source bulk
X1 drain gate source bulk stage
.ends

vg g 0 pulse(0 2.0 1n 0.5n 0.5n 1.5n 10n)
vd d 0 dc 0.6
vs s 0 dc 0.3
xdut d g s 0 cell

.control
set filetype=ascii
tran 0.25n 4.5n 0 0.25n
write voltages_gate.raw
.endc
.end

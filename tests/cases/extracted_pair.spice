* two matched nets in the form that Magic extraction gives, with made-up values
.subckt pair prep pren outp avss
X0 prep pren avss avss sg13_lv_nmos w=1u l=0.13u
Cw1 prep pren 2.0e-15
Cw2 avss prep 5.0e-15
Cw3 avss pren 4.0e-15
Cw4 outp prep 1.0e-15
.ends pair

* cdac-like netlist in the form that Magic extraction gives, with made-up values
.subckt small top_p lowtop_p bot_p0 avss
X0 avss avss cap_cmim l=6.27u w=6.27u
X1 lowtop_p bot_p0 cap_cmim l=6.27u w=6.27u
X2 lowtop_p top_p cap_cmim l=6.27u w=6.27u
Cw1 avss lowtop_p 2.5e-14
Cw2 bot_p0 lowtop_p 8.0e-16
Cw3 lowtop_p untied_substrate 3.0e-15
Cw4 top_p untied_substrate 8.0e-15
Cw5 lowtop_p top_p 1.0e-15
Cw6 avss top_p 80f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends small

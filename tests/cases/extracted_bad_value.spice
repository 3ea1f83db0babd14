.subckt broken a b
Cw1 a b 1e-15xyz
.ends broken

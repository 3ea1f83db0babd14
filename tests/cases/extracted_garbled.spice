.subckt broken a b
Cw1 a b 1e-15
Q1 a b c npn
.ends broken

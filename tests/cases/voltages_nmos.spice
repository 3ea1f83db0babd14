* voltages: one lv nmos, every terminal on its own node
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1

* voltages: one lv pmos, every terminal on its own node
XM1 d g s b sg13_lv_pmos w=1u l=0.13u ng=1

.subckt pair g s inner vss
X0 inner g s vss sg13_lv_nmos w=2x l=0.13u
X1 inner g s vss sg13_lv_nmos w=2u l=0.13u
.ends

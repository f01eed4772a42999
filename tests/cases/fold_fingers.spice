* four fingers of m1, one of them with drain and source the other way round, and a capacitor
.subckt pair g s inner vss
X0 inner g s vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.8p pd=2.8u ps=4.4u
X1 s g inner vss sg13_lv_nmos w=2u l=0.13u ad=0.8p as=0.4p pd=4.4u ps=2.8u
X2 inner g s vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.8p pd=2.8u ps=4.4u
X3 inner g s vss sg13_lv_nmos
+ w=2u l=0.13u ad=0.4p as=0.8p pd=2.8u ps=4.4u
X4 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.4p pd=2.8u ps=2.8u
C0 g vss 12.5f
.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {one 5u finger, same length as m1: m1's 10u fingers carry more per um, and about 6.3 mA flows at tt} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cf model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=vss}
T {about 2p, shorts the diode noise at rf} 370 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rb w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 600 30 0 1 {name=l7 sig_type=std_logic lab=vg}
T {about 41k, stays above 33k at bcs for the noise share} 670 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=Rc w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 230 0 1 {name=l13 sig_type=std_logic lab=vcas}
T {about 21k, with cc an 85 ns filter} 370 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Cc model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 600 230 0 1 {name=l15 sig_type=std_logic lab=vss}
T {about 4p, ac ground for the cascode gate} 670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MV w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 430 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {pulls vcas down when en is low, which alone disables the stage.
the mirror keeps running, so rfin stays at its bias and the stage
wakes in the vcas filter's time, not in several rb cdc} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 430 0 1 {name=l22 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 320 400 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {minimum inverter for en_n} 390 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l24 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 520 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 550 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l27 sig_type=std_logic lab=vss}
T {minimum pull-down} 390 480 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=s}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vcas}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=d}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=inner}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {300u for the gate cap that sets lg near 8n; 10u fingers keep the drawn gate wiring near 21 fF of the rfin budget} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M2 l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l4 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -160 0 0 {name=l5 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=inner}
C {lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
T {fingers as m1 so the pair shares a diffusion} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -160 0 0 {name=Cout model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 1 {name=l8 sig_type=std_logic lab=d}
C {lab_pin.sym} 300 -130 0 1 {name=l9 sig_type=std_logic lab=out}
T {about 0.49p, series arm of the output match with ld 6n} 370 -200 0 0 0.2 0.2 {}

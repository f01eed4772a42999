v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=s}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=low_band}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {band capacitor} -300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=Cband
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=x}
T {0.22 pF across m1's gate and source puts the input's
s11 minimum near 2.35 ghz with lg 8 nh at every corner;
its top plate on g keeps the bottom plate's substrate
load off rfin} -240 -40 0 0 0.2 0.2 {}
T {switch} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mswitch
l=0.45u
w=360u
ng=72
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {hv, because x follows rfin around vdd while off. 360u at
minimum length gives 12 ohm at tt and 23 ohm at slow_hot
with only vdd on its gate, a branch q of 25 and 13 at
2.35 ghz, for some 140 fF on x while off} 60 -40 0 0 0.2 0.2 {}
T {hold} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rhold w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l8 sig_type=std_logic lab=x}
T {41 kohm as rb: holds x at vdd while off, so its drain
junction stays reversed until rfin's amplitude passes
about 3 v; 30 uA from vdd while on} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=Rgate w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 270 0 0 {name=l9 sig_type=std_logic lab=low_band}
C {lab_pin.sym} -300 330 0 0 {name=l10 sig_type=std_logic lab=gate}
T {gate hold} -300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 600 0 0 {name=Cgate
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 570 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} -300 630 0 0 {name=l12 sig_type=std_logic lab=s}
T {0.6 pF holds the gate to s at rf. behind rgate alone the
gate followed x through the overlap, and with x swinging
below s under a blocker the off switch turned itself on and
pulled x from vdd to near 0 v} -240 560 0 0 0.2 0.2 {}

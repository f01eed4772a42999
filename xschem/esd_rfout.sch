v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {l=30u each, about 25 fF in all, under a tenth of cout} 230 -130 0 0 0.2 0.2 {}
T {every w=0.48u, the minimum stripe width of the kit's antenna diode cells} -160 340 0 0 0.2 0.2 {}
N -160 0 0 0 {lab=rfout}
N 0 0 200 0 {lab=rfout}
N 0 -70 0 0 {lab=rfout}
N 200 0 200 120 {lab=rfout}
N -160 -200 0 -200 {lab=vdd}
N 0 -200 0 -130 {lab=vdd}
N -160 300 200 300 {lab=vss}
N 200 180 200 300 {lab=vss}
C {devices/iopin.sym} -160 0 0 1 {name=p1 lab=rfout}
C {devices/iopin.sym} -160 -200 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -160 300 0 1 {name=p3 lab=vss}
C {sg13g2_pr/dpantenna.sym} 0 -100 0 0 {name=Dup
model=dpantenna
l=30u
w=0.48u
spiceprefix=X
}
C {sg13g2_pr/dantenna.sym} 200 150 0 0 {name=Ddn
model=dantenna
l=30u
w=0.48u
spiceprefix=X
}

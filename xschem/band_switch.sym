v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=g dir=inout}
T {g} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=s dir=inout}
T {s} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=low_band dir=inout}
T {low_band} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
T {vdd} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {vss} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}

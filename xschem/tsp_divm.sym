v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=m1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=m0 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=fb dir=out}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {vss} 5 48 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {ck} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {rst} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {m1} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {m0} -55 34 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {fb} 55 -26 0 1 0.15 0.15 {}
T {@symname} -45 65 0 0 0.2 0.2 {}
T {@name} -45 -85 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
T {vss} 5 28 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {ck} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {rst} -55 14 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {q} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {qb} 55 14 0 1 0.15 0.15 {}
T {@symname} -45 45 0 0 0.2 0.2 {}
T {@name} -45 -65 0 0 0.2 0.2 {}

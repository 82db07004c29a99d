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
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
L 4 0 60 0 40 {}
T {vss} 5 28 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {in} -35 -6 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {out} 35 -6 0 1 0.15 0.15 {}
T {@symname} -35 45 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}

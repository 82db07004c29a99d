v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=isum dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=nbias dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
T {vss} 5 68 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {isum} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {nbias} -75 -26 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {vbp} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {vbn} 75 -26 0 1 0.15 0.15 {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} -40 60 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}

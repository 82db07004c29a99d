v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=div_sel1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=div_sel0 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=nbias dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=pbias dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=nint dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vu dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vd dir=out}
B 5 97.5 57.5 102.5 62.5 {name=kn dir=out}
B 5 97.5 77.5 102.5 82.5 {name=kp dir=out}
P 4 5 -80 -80 80 -80 80 100 -80 100 -80 -80 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
T {vss} 5 88 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {div_sel1} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {div_sel0} -75 14 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {nbias} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {pbias} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {nint} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {vcm} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vu} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {vd} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {kn} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {kp} 75 74 0 1 0.15 0.15 {}
T {@symname} -40 60 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}

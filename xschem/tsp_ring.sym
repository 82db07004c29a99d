v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vbp dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vbn dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vprop dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=start dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=ph0 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=ph1 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=ph2 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=ph3 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=ph4 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ph5 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ph6 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ph7 dir=out}
L 4 0 -220 0 -200 {}
T {vdd} 5 -198 0 0 0.15 0.15 {}
L 4 0 200 0 220 {}
T {vss} 5 188 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
T {vbp} -75 -166 0 0 0.15 0.15 {}
L 4 -100 -140 -80 -140 {}
T {vbn} -75 -146 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
T {vprop} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {start} -75 -106 0 0 0.15 0.15 {}
L 4 80 -160 100 -160 {}
T {ph0} 75 -166 0 1 0.15 0.15 {}
L 4 80 -140 100 -140 {}
T {ph1} 75 -146 0 1 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {ph2} 75 -126 0 1 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {ph3} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {ph4} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {ph5} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {ph6} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {ph7} 75 -26 0 1 0.15 0.15 {}
P 4 5 -80 -200 80 -200 80 200 -80 200 -80 -200 {}
T {@symname} -40 180 0 0 0.2 0.2 {}
T {@name} -40 -195 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=up dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=upb dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dn dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dnb dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=nbias dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vcm dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vprop dir=out}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} 5 108 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {up} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {upb} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {dn} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {dnb} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {trim4} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {trim3} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {trim2} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {trim1} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {trim0} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {nbias} -75 74 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {vcm} 75 -26 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vprop} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}

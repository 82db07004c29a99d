v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=upi dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=dni dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=hi dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=lo dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bup dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bdn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=strong dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=clk dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vu dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vd dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=nint dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=cmp_hi dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=cmp_lo dir=out}
B 5 117.5 17.5 122.5 22.5 {name=iout dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=kn dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=kp dir=in}
B 5 117.5 57.5 122.5 62.5 {name=kf dir=inout}
P 4 5 -100 -140 100 -140 100 140 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -138 0 0 0.15 0.15 {}
L 4 0 160 0 140 {}
T {vss} 5 128 0 0 0.15 0.15 {}
L 4 -120 -120 -100 -120 {}
T {upi} -95 -126 0 0 0.15 0.15 {}
L 4 -120 -100 -100 -100 {}
T {dni} -95 -106 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {hi} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {lo} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {bup} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {bdn} -95 -26 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {strong} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {clk} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {vu} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {vd} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {nint} -95 74 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {cmp_hi} 95 -66 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {cmp_lo} 95 -26 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {iout} 95 14 0 1 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {kn} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {kp} -95 114 0 0 0.15 0.15 {}
L 4 100 60 120 60 {}
T {kf} 95 54 0 1 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}

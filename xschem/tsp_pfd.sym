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
B 5 -122.5 -82.5 -117.5 -77.5 {name=ref dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=fb dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=int_en dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=rst dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=guard dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=force_up dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=force_dn dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=up dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=upb dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=dn dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=dnb dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=upi dir=out}
B 5 117.5 17.5 122.5 22.5 {name=dni dir=out}
B 5 117.5 37.5 122.5 42.5 {name=wide dir=out}
B 5 117.5 57.5 122.5 62.5 {name=miss dir=out}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} 5 108 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {ref} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {fb} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {en} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {int_en} -95 -26 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {rst} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {guard} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {force_up} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {force_dn} -95 54 0 0 0.15 0.15 {}
L 4 100 -80 120 -80 {}
T {up} 95 -86 0 1 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {upb} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {dn} 95 -46 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {dnb} 95 -26 0 1 0.15 0.15 {}
L 4 100 0 120 0 {}
T {upi} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {dni} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {wide} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {miss} 95 54 0 1 0.15 0.15 {}
T {@symname} -40 -135 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}

* two levels of subcircuits for the spacing bench's device list
.subckt leaf vdd vss a y
NMP1 y a vdd vdd pmos_lvt l=20n nfin=3
NMN1 y a vss vss nmos_lvt l=20n nfin=3
Cwire0 y vss 0.15f
.ends
.subckt pair vdd vss a y
xfirst vdd vss a mid leaf
xsecond vdd vss mid y leaf
+ 
R1 mid vss 1meg
.ends
.subckt chain vdd vss a
+ y
xonly vdd vss a
+ y pair
.ends

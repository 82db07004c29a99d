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
.subckt loop2 vdd vss start p0 p1
*.PININFO vdd:B vss:B start:I p0:O p1:O
NMP1 p1 p0 hi vdd pmos_lvt l=20n nfin=1
NMN1 p1 p0 vss vss nmos_lvt l=20n nfin=1
NMP2 hi start vdd vdd pmos_lvt l=20n nfin=1
NMP3 p0 p1 vdd vdd pmos_lvt l=20n nfin=1
.ends

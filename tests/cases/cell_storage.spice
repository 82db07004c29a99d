** storage node of a cell, for the cell bench's capacitance reader
.subckt tsp_other vdd vss vc
C1 vc vss {5p *kcap}
.ends
.subckt tsp_cell vdd vss upi dni hi lo bup strong clk vu vd nint cmp_hi cmp_lo
+ iout
C1 vc vss {2p *kcap}
C2 vdd pg {0.5p *kcap}
NMNGM iout vc gs vss nmos_lvt l=40n nfin=2
Cextra vss vc 100f
Cwire1 vc vss {0.15f*kwire}
Cwire2 pg vss {0.15f*kwire}
.ends

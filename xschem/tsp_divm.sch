v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=m1}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=m0}
C {devices/opin.sym} -600 -120 0 0 {name=p7 lab=fb}
T {CLOCK BUFFER} -400 -200 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 -50 0 0 {name=MPC1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l8 lab=ckb}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l11 lab=vdd}
T {keeps the load on div2 q small} -340 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 50 0 0 {name=MNC1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -380 20 0 1 {name=l12 lab=ckb}
C {devices/lab_pin.sym} -420 50 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} -380 80 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -380 50 0 1 {name=l15 lab=vss}
T {keeps the load on div2 q small} -340 5 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 250 0 0 {name=MPC2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -380 220 0 1 {name=l16 lab=cki}
C {devices/lab_pin.sym} -420 250 0 0 {name=l17 lab=ckb}
C {devices/lab_pin.sym} -380 280 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -380 250 0 1 {name=l19 lab=vdd}
T {drives the clock of six flops} -340 205 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 350 0 0 {name=MNC2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -380 320 0 1 {name=l20 lab=cki}
C {devices/lab_pin.sym} -420 350 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} -380 380 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -380 350 0 1 {name=l23 lab=vss}
T {drives the clock of six flops} -340 305 0 0 0.15 0.15 {}
T {JOHNSON COUNTER} 0 -250 0 0 0.2 0.2 {}
T {bit 0, reset to q0 = 1} 0 -160 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 -50 0 0 {name=MP01 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l24 lab=a_0}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l25 lab=d0}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l27 lab=vdd}
T {stage 1 pull-up, data} 60 -95 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 50 0 0 {name=MP02 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 20 0 1 {name=l28 lab=n1_0}
C {devices/lab_pin.sym} -20 50 0 0 {name=l29 lab=cki}
C {devices/lab_pin.sym} 20 80 0 1 {name=l30 lab=a_0}
C {devices/lab_pin.sym} 20 50 0 1 {name=l31 lab=vdd}
T {stage 1 pull-up, clock} 60 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 150 0 0 {name=MN01 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 120 0 1 {name=l32 lab=n1_0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l33 lab=d0}
C {devices/lab_pin.sym} 20 180 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l35 lab=vss}
T {stage 1 pull-down, only n1 load} 60 105 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 50 0 0 {name=MP04 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 20 0 1 {name=l36 lab=n2_0}
C {devices/lab_pin.sym} 280 50 0 0 {name=l37 lab=cki}
C {devices/lab_pin.sym} 320 80 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 320 50 0 1 {name=l39 lab=vdd}
T {precharge within half a clock} 360 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 150 0 0 {name=MN02 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 120 0 1 {name=l40 lab=n2_0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l41 lab=n1_0}
C {devices/lab_pin.sym} 320 180 0 1 {name=l42 lab=c_0}
C {devices/lab_pin.sym} 320 150 0 1 {name=l43 lab=vss}
T {evaluate, data} 360 105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 250 0 0 {name=MN03 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 220 0 1 {name=l44 lab=c_0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l45 lab=cki}
C {devices/lab_pin.sym} 320 280 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l47 lab=vss}
T {evaluate, clock} 360 205 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 -50 0 0 {name=MP05 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l48 lab=e_0}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l49 lab=rst}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l51 lab=vdd}
T {reset cut of the output pull-up} 660 -95 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 50 0 0 {name=MP06 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 20 0 1 {name=l52 lab=t0}
C {devices/lab_pin.sym} 580 50 0 0 {name=l53 lab=n2_0}
C {devices/lab_pin.sym} 620 80 0 1 {name=l54 lab=e_0}
C {devices/lab_pin.sym} 620 50 0 1 {name=l55 lab=vdd}
T {output pull-up, two in series} 660 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 350 0 0 {name=MN07 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 320 0 1 {name=l56 lab=t0}
C {devices/lab_pin.sym} 580 350 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 620 380 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 620 350 0 1 {name=l59 lab=vss}
T {holds the output low in reset, static} 660 305 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 150 0 0 {name=MN05 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l60 lab=t0}
C {devices/lab_pin.sym} 580 150 0 0 {name=l61 lab=n2_0}
C {devices/lab_pin.sym} 620 180 0 1 {name=l62 lab=f_0}
C {devices/lab_pin.sym} 620 150 0 1 {name=l63 lab=vss}
T {output pull-down, data} 660 105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 250 0 0 {name=MN06 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 220 0 1 {name=l64 lab=f_0}
C {devices/lab_pin.sym} 580 250 0 0 {name=l65 lab=cki}
C {devices/lab_pin.sym} 620 280 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l67 lab=vss}
T {output pull-down, clock} 660 205 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 -50 0 0 {name=MPQ0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l68 lab=q0}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l69 lab=t0}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l71 lab=vdd}
T {static copy of the dynamic t node} 960 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 50 0 0 {name=MNQ0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 20 0 1 {name=l72 lab=q0}
C {devices/lab_pin.sym} 880 50 0 0 {name=l73 lab=t0}
C {devices/lab_pin.sym} 920 80 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 920 50 0 1 {name=l75 lab=vss}
T {static copy of the dynamic t node} 960 5 0 0 0.15 0.15 {}
T {bit 1, reset to q1 = 0} 0 540 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 650 0 0 {name=MP11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 620 0 1 {name=l76 lab=a_1}
C {devices/lab_pin.sym} -20 650 0 0 {name=l77 lab=q0}
C {devices/lab_pin.sym} 20 680 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l79 lab=vdd}
T {stage 1 pull-up, data} 60 605 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 750 0 0 {name=MP12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l80 lab=n1_1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l81 lab=cki}
C {devices/lab_pin.sym} 20 780 0 1 {name=l82 lab=a_1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l83 lab=vdd}
T {stage 1 pull-up, clock} 60 705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 850 0 0 {name=MN11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 820 0 1 {name=l84 lab=n1_1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l85 lab=q0}
C {devices/lab_pin.sym} 20 880 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l87 lab=vss}
T {stage 1 pull-down, only n1 load} 60 805 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 650 0 0 {name=MP13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 620 0 1 {name=l88 lab=b_1}
C {devices/lab_pin.sym} 280 650 0 0 {name=l89 lab=rst}
C {devices/lab_pin.sym} 320 680 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 320 650 0 1 {name=l91 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 605 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 750 0 0 {name=MP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 720 0 1 {name=l92 lab=n2_1}
C {devices/lab_pin.sym} 280 750 0 0 {name=l93 lab=cki}
C {devices/lab_pin.sym} 320 780 0 1 {name=l94 lab=b_1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l95 lab=vdd}
T {precharge, two in series} 360 705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 1050 0 0 {name=MN14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l96 lab=n2_1}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l97 lab=rst}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l99 lab=vss}
T {holds n2 low in reset, static} 360 1005 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 850 0 0 {name=MN12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 820 0 1 {name=l100 lab=n2_1}
C {devices/lab_pin.sym} 280 850 0 0 {name=l101 lab=n1_1}
C {devices/lab_pin.sym} 320 880 0 1 {name=l102 lab=c_1}
C {devices/lab_pin.sym} 320 850 0 1 {name=l103 lab=vss}
T {evaluate, data} 360 805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 950 0 0 {name=MN13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 920 0 1 {name=l104 lab=c_1}
C {devices/lab_pin.sym} 280 950 0 0 {name=l105 lab=cki}
C {devices/lab_pin.sym} 320 980 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 320 950 0 1 {name=l107 lab=vss}
T {evaluate, clock} 360 905 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 750 0 0 {name=MP16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 720 0 1 {name=l108 lab=t1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l109 lab=n2_1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 1 {name=l111 lab=vdd}
T {output pull-up, sets the rising output edge} 660 705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 850 0 0 {name=MN15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 820 0 1 {name=l112 lab=t1}
C {devices/lab_pin.sym} 580 850 0 0 {name=l113 lab=n2_1}
C {devices/lab_pin.sym} 620 880 0 1 {name=l114 lab=f_1}
C {devices/lab_pin.sym} 620 850 0 1 {name=l115 lab=vss}
T {output pull-down, data} 660 805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 950 0 0 {name=MN16 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 920 0 1 {name=l116 lab=f_1}
C {devices/lab_pin.sym} 580 950 0 0 {name=l117 lab=cki}
C {devices/lab_pin.sym} 620 980 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 620 950 0 1 {name=l119 lab=vss}
T {output pull-down, clock} 660 905 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 650 0 0 {name=MPQ1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 620 0 1 {name=l120 lab=q1}
C {devices/lab_pin.sym} 880 650 0 0 {name=l121 lab=t1}
C {devices/lab_pin.sym} 920 680 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 920 650 0 1 {name=l123 lab=vdd}
T {static copy of the dynamic t node} 960 605 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 750 0 0 {name=MNQ1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 720 0 1 {name=l124 lab=q1}
C {devices/lab_pin.sym} 880 750 0 0 {name=l125 lab=t1}
C {devices/lab_pin.sym} 920 780 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 920 750 0 1 {name=l127 lab=vss}
T {static copy of the dynamic t node} 960 705 0 0 0.15 0.15 {}
T {bit 2, reset to q2 = 0} 0 1240 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1350 0 0 {name=MP21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l128 lab=a_2}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l129 lab=q1}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l131 lab=vdd}
T {stage 1 pull-up, data} 60 1305 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1450 0 0 {name=MP22 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l132 lab=n1_2}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l133 lab=cki}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l134 lab=a_2}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l135 lab=vdd}
T {stage 1 pull-up, clock} 60 1405 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1550 0 0 {name=MN21 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l136 lab=n1_2}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l137 lab=q1}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l139 lab=vss}
T {stage 1 pull-down, only n1 load} 60 1505 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1350 0 0 {name=MP23 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l140 lab=b_2}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l141 lab=rst}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l143 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 1305 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1450 0 0 {name=MP24 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l144 lab=n2_2}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l145 lab=cki}
C {devices/lab_pin.sym} 320 1480 0 1 {name=l146 lab=b_2}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l147 lab=vdd}
T {precharge, two in series} 360 1405 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 1750 0 0 {name=MN24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l148 lab=n2_2}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l149 lab=rst}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l151 lab=vss}
T {holds n2 low in reset, static} 360 1705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 1550 0 0 {name=MN22 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l152 lab=n2_2}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l153 lab=n1_2}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l154 lab=c_2}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l155 lab=vss}
T {evaluate, data} 360 1505 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 1650 0 0 {name=MN23 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l156 lab=c_2}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l157 lab=cki}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l159 lab=vss}
T {evaluate, clock} 360 1605 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1450 0 0 {name=MP26 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l160 lab=t2}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l161 lab=n2_2}
C {devices/lab_pin.sym} 620 1480 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l163 lab=vdd}
T {output pull-up, sets the rising output edge} 660 1405 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 1550 0 0 {name=MN25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l164 lab=t2}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l165 lab=n2_2}
C {devices/lab_pin.sym} 620 1580 0 1 {name=l166 lab=f_2}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l167 lab=vss}
T {output pull-down, data} 660 1505 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 1650 0 0 {name=MN26 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l168 lab=f_2}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l169 lab=cki}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l171 lab=vss}
T {output pull-down, clock} 660 1605 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 1350 0 0 {name=MPQ2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l172 lab=q2}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l173 lab=t2}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l175 lab=vdd}
T {static copy of the dynamic t node} 960 1305 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 1450 0 0 {name=MNQ2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l176 lab=q2}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l177 lab=t2}
C {devices/lab_pin.sym} 920 1480 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l179 lab=vss}
T {static copy of the dynamic t node} 960 1405 0 0 0.15 0.15 {}
T {bit 3, reset to q3 = 0} 0 1940 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2050 0 0 {name=MP31 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l180 lab=a_3}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l181 lab=q2}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l183 lab=vdd}
T {stage 1 pull-up, data} 60 2005 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 2150 0 0 {name=MP32 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l184 lab=n1_3}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l185 lab=cki}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l186 lab=a_3}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l187 lab=vdd}
T {stage 1 pull-up, clock} 60 2105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2250 0 0 {name=MN31 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l188 lab=n1_3}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l189 lab=q2}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l191 lab=vss}
T {stage 1 pull-down, only n1 load} 60 2205 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2050 0 0 {name=MP33 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2020 0 1 {name=l192 lab=b_3}
C {devices/lab_pin.sym} 280 2050 0 0 {name=l193 lab=rst}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l195 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 2005 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2150 0 0 {name=MP34 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l196 lab=n2_3}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l197 lab=cki}
C {devices/lab_pin.sym} 320 2180 0 1 {name=l198 lab=b_3}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l199 lab=vdd}
T {precharge, two in series} 360 2105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2450 0 0 {name=MN34 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 2420 0 1 {name=l200 lab=n2_3}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l201 lab=rst}
C {devices/lab_pin.sym} 320 2480 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 320 2450 0 1 {name=l203 lab=vss}
T {holds n2 low in reset, static} 360 2405 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2250 0 0 {name=MN32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l204 lab=n2_3}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l205 lab=n1_3}
C {devices/lab_pin.sym} 320 2280 0 1 {name=l206 lab=c_3}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l207 lab=vss}
T {evaluate, data} 360 2205 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2350 0 0 {name=MN33 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2320 0 1 {name=l208 lab=c_3}
C {devices/lab_pin.sym} 280 2350 0 0 {name=l209 lab=cki}
C {devices/lab_pin.sym} 320 2380 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l211 lab=vss}
T {evaluate, clock} 360 2305 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2150 0 0 {name=MP36 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l212 lab=t3}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l213 lab=n2_3}
C {devices/lab_pin.sym} 620 2180 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l215 lab=vdd}
T {output pull-up, sets the rising output edge} 660 2105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2250 0 0 {name=MN35 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l216 lab=t3}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l217 lab=n2_3}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l218 lab=f_3}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l219 lab=vss}
T {output pull-down, data} 660 2205 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2350 0 0 {name=MN36 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2320 0 1 {name=l220 lab=f_3}
C {devices/lab_pin.sym} 580 2350 0 0 {name=l221 lab=cki}
C {devices/lab_pin.sym} 620 2380 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 620 2350 0 1 {name=l223 lab=vss}
T {output pull-down, clock} 660 2305 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 2050 0 0 {name=MPQ3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2020 0 1 {name=l224 lab=q3}
C {devices/lab_pin.sym} 880 2050 0 0 {name=l225 lab=t3}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l227 lab=vdd}
T {static copy of the dynamic t node} 960 2005 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2150 0 0 {name=MNQ3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l228 lab=q3}
C {devices/lab_pin.sym} 880 2150 0 0 {name=l229 lab=t3}
C {devices/lab_pin.sym} 920 2180 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l231 lab=vss}
T {static copy of the dynamic t node} 960 2105 0 0 0.15 0.15 {}
T {bit 4, reset to q4 = 0} 0 2640 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2750 0 0 {name=MP41 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l232 lab=a_4}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l233 lab=q3}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l235 lab=vdd}
T {stage 1 pull-up, data} 60 2705 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 2850 0 0 {name=MP42 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l236 lab=n1_4}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l237 lab=cki}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l238 lab=a_4}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l239 lab=vdd}
T {stage 1 pull-up, clock} 60 2805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2950 0 0 {name=MN41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l240 lab=n1_4}
C {devices/lab_pin.sym} -20 2950 0 0 {name=l241 lab=q3}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l243 lab=vss}
T {stage 1 pull-down, only n1 load} 60 2905 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2750 0 0 {name=MP43 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l244 lab=b_4}
C {devices/lab_pin.sym} 280 2750 0 0 {name=l245 lab=rst}
C {devices/lab_pin.sym} 320 2780 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 320 2750 0 1 {name=l247 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 2705 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2850 0 0 {name=MP44 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2820 0 1 {name=l248 lab=n2_4}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l249 lab=cki}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l250 lab=b_4}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l251 lab=vdd}
T {precharge, two in series} 360 2805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 3150 0 0 {name=MN44 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 3120 0 1 {name=l252 lab=n2_4}
C {devices/lab_pin.sym} 280 3150 0 0 {name=l253 lab=rst}
C {devices/lab_pin.sym} 320 3180 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l255 lab=vss}
T {holds n2 low in reset, static} 360 3105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2950 0 0 {name=MN42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 2920 0 1 {name=l256 lab=n2_4}
C {devices/lab_pin.sym} 280 2950 0 0 {name=l257 lab=n1_4}
C {devices/lab_pin.sym} 320 2980 0 1 {name=l258 lab=c_4}
C {devices/lab_pin.sym} 320 2950 0 1 {name=l259 lab=vss}
T {evaluate, data} 360 2905 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 3050 0 0 {name=MN43 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3020 0 1 {name=l260 lab=c_4}
C {devices/lab_pin.sym} 280 3050 0 0 {name=l261 lab=cki}
C {devices/lab_pin.sym} 320 3080 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 320 3050 0 1 {name=l263 lab=vss}
T {evaluate, clock} 360 3005 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2850 0 0 {name=MP46 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2820 0 1 {name=l264 lab=t4}
C {devices/lab_pin.sym} 580 2850 0 0 {name=l265 lab=n2_4}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l267 lab=vdd}
T {output pull-up, sets the rising output edge} 660 2805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2950 0 0 {name=MN45 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2920 0 1 {name=l268 lab=t4}
C {devices/lab_pin.sym} 580 2950 0 0 {name=l269 lab=n2_4}
C {devices/lab_pin.sym} 620 2980 0 1 {name=l270 lab=f_4}
C {devices/lab_pin.sym} 620 2950 0 1 {name=l271 lab=vss}
T {output pull-down, data} 660 2905 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 3050 0 0 {name=MN46 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 3020 0 1 {name=l272 lab=f_4}
C {devices/lab_pin.sym} 580 3050 0 0 {name=l273 lab=cki}
C {devices/lab_pin.sym} 620 3080 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 620 3050 0 1 {name=l275 lab=vss}
T {output pull-down, clock} 660 3005 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 2750 0 0 {name=MPQ4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2720 0 1 {name=l276 lab=q4}
C {devices/lab_pin.sym} 880 2750 0 0 {name=l277 lab=t4}
C {devices/lab_pin.sym} 920 2780 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 920 2750 0 1 {name=l279 lab=vdd}
T {static copy of the dynamic t node} 960 2705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2850 0 0 {name=MNQ4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2820 0 1 {name=l280 lab=q4}
C {devices/lab_pin.sym} 880 2850 0 0 {name=l281 lab=t4}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l282 lab=vss}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l283 lab=vss}
T {static copy of the dynamic t node} 960 2805 0 0 0.15 0.15 {}
T {ARMING FLOP} 0 3350 0 0 0.2 0.2 {}
T {armed = 1 once q0 has been low, blocks the q0 rise that follows reset} 0 3390 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3500 0 0 {name=MPA1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l284 lab=a_A}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l285 lab=da}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l287 lab=vdd}
T {stage 1 pull-up, data} 60 3455 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 3600 0 0 {name=MPA2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l288 lab=n1_A}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l289 lab=cki}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l290 lab=a_A}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l291 lab=vdd}
T {stage 1 pull-up, clock} 60 3555 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 3700 0 0 {name=MNA1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l292 lab=n1_A}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l293 lab=da}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l295 lab=vss}
T {stage 1 pull-down, only n1 load} 60 3655 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3500 0 0 {name=MPA3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3470 0 1 {name=l296 lab=b_A}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l297 lab=rst}
C {devices/lab_pin.sym} 320 3530 0 1 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 320 3500 0 1 {name=l299 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 3455 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3600 0 0 {name=MPA4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l300 lab=n2_A}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l301 lab=cki}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l302 lab=b_A}
C {devices/lab_pin.sym} 320 3600 0 1 {name=l303 lab=vdd}
T {precharge, two in series} 360 3555 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 3900 0 0 {name=MNA4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 3870 0 1 {name=l304 lab=n2_A}
C {devices/lab_pin.sym} 280 3900 0 0 {name=l305 lab=rst}
C {devices/lab_pin.sym} 320 3930 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 320 3900 0 1 {name=l307 lab=vss}
T {holds n2 low in reset, static} 360 3855 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 3700 0 0 {name=MNA2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3670 0 1 {name=l308 lab=n2_A}
C {devices/lab_pin.sym} 280 3700 0 0 {name=l309 lab=n1_A}
C {devices/lab_pin.sym} 320 3730 0 1 {name=l310 lab=c_A}
C {devices/lab_pin.sym} 320 3700 0 1 {name=l311 lab=vss}
T {evaluate, data} 360 3655 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 3800 0 0 {name=MNA3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3770 0 1 {name=l312 lab=c_A}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l313 lab=cki}
C {devices/lab_pin.sym} 320 3830 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 320 3800 0 1 {name=l315 lab=vss}
T {evaluate, clock} 360 3755 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3600 0 0 {name=MPA6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l316 lab=ta}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l317 lab=n2_A}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l319 lab=vdd}
T {output pull-up, sets the rising output edge} 660 3555 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 3700 0 0 {name=MNA5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 3670 0 1 {name=l320 lab=ta}
C {devices/lab_pin.sym} 580 3700 0 0 {name=l321 lab=n2_A}
C {devices/lab_pin.sym} 620 3730 0 1 {name=l322 lab=f_A}
C {devices/lab_pin.sym} 620 3700 0 1 {name=l323 lab=vss}
T {output pull-down, data} 660 3655 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 3800 0 0 {name=MNA6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 3770 0 1 {name=l324 lab=f_A}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l325 lab=cki}
C {devices/lab_pin.sym} 620 3830 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 620 3800 0 1 {name=l327 lab=vss}
T {output pull-down, clock} 660 3755 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 3500 0 0 {name=MPQA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 3470 0 1 {name=l328 lab=armed}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l329 lab=ta}
C {devices/lab_pin.sym} 920 3530 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 920 3500 0 1 {name=l331 lab=vdd}
T {static copy of ta} 960 3455 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 3600 0 0 {name=MNQA model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l332 lab=armed}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l333 lab=ta}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l335 lab=vss}
T {static copy of ta} 960 3555 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3500 0 0 {name=MPDA1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 3470 0 1 {name=l336 lab=da}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l337 lab=ta}
C {devices/lab_pin.sym} 1220 3530 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 1220 3500 0 1 {name=l339 lab=vdd}
T {nand of ta and q0 makes the flag sticky} 1260 3455 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3600 0 0 {name=MPDA2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l340 lab=da}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l341 lab=q0}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l343 lab=vdd}
T {nand pull-up} 1260 3555 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 3700 0 0 {name=MNDA1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 3670 0 1 {name=l344 lab=da}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l345 lab=ta}
C {devices/lab_pin.sym} 1220 3730 0 1 {name=l346 lab=xda}
C {devices/lab_pin.sym} 1220 3700 0 1 {name=l347 lab=vss}
T {nand pull-down} 1260 3655 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 3800 0 0 {name=MNDA2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 3770 0 1 {name=l348 lab=xda}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l349 lab=q0}
C {devices/lab_pin.sym} 1220 3830 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 1220 3800 0 1 {name=l351 lab=vss}
T {nand pull-down} 1260 3755 0 0 0.15 0.15 {}
T {MODULUS SELECT} 1600 -250 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1600 -50 0 0 {name=MPEB model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l352 lab=eb}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l353 lab=m0}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l355 lab=vdd}
T {static select, minimum} 1660 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 50 0 0 {name=MNEB model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l356 lab=eb}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l357 lab=m0}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l358 lab=vss}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l359 lab=vss}
T {static select, minimum} 1660 5 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 -50 0 0 {name=MPEC1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l360 lab=ec}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l361 lab=m1}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l363 lab=vdd}
T {nand of m1 and eb, static} 1960 -95 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 50 0 0 {name=MPEC2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l364 lab=ec}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l365 lab=eb}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l367 lab=vdd}
T {nand pull-up} 1960 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 150 0 0 {name=MNEC1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l368 lab=ec}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l369 lab=m1}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l370 lab=xec}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l371 lab=vss}
T {nand pull-down} 1960 105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 250 0 0 {name=MNEC2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l372 lab=xec}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l373 lab=eb}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l374 lab=vss}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l375 lab=vss}
T {nand pull-down} 1960 205 0 0 0.15 0.15 {}
T {FEEDBACK d0 = not(m1 t0 q4 + q2 (eb q1 + ec q3))} 1600 450 0 0 0.2 0.2 {}
T {M = 6: q1 q2 + q2 q3, M = 7: q2 q3, M = 8: t0 q4 + q1 q2, M = 9: t0 q4 + q2 q3} 1600 490 0 0 0.15 0.15 {}
T {These terms make every one of the 64 states fall into the count cycle} 1600 520 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1100 0 0 {name=MNFA1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l376 lab=d0}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l377 lab=q4}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l378 lab=xa1}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l379 lab=vss}
T {three in series, wider} 1660 1055 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1200 0 0 {name=MNFA2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l380 lab=xa1}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l381 lab=t0}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l382 lab=xa2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l383 lab=vss}
T {t0 is the inverted q0 inside flop 0} 1660 1155 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1300 0 0 {name=MNFA3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l384 lab=xa2}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l385 lab=m1}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l386 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l387 lab=vss}
T {static enable at the rail side} 1660 1255 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 1100 0 0 {name=MNFB0 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l388 lab=d0}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l389 lab=q2}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l390 lab=xb}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l391 lab=vss}
T {shared by two branches, wider} 1960 1055 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 1200 0 0 {name=MNFB1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l392 lab=xb}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l393 lab=q1}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l394 lab=xb1}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l395 lab=vss}
T {three in series} 1960 1155 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 1300 0 0 {name=MNFB2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l396 lab=xb1}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l397 lab=eb}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l398 lab=vss}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l399 lab=vss}
T {static enable at the rail side} 1960 1255 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 1200 0 0 {name=MNFC1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l400 lab=xb}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l401 lab=q3}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l402 lab=xc1}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l403 lab=vss}
T {three in series} 2260 1155 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 1300 0 0 {name=MNFC2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l404 lab=xc1}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l405 lab=ec}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l407 lab=vss}
T {static enable at the rail side} 2260 1255 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 700 0 0 {name=MPFA1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l408 lab=ya}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l409 lab=m1}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l411 lab=vdd}
T {dual of branch a, three in parallel} 1660 655 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 700 0 0 {name=MPFA2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l412 lab=ya}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l413 lab=t0}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l415 lab=vdd}
T {dual of branch a} 1960 655 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2200 700 0 0 {name=MPFA3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l416 lab=ya}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l417 lab=q4}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l418 lab=vdd}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l419 lab=vdd}
T {dual of branch a} 2260 655 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 850 0 0 {name=MPFB0 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l420 lab=d0}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l421 lab=q2}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l422 lab=ya}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l423 lab=vdd}
T {dual of the shared q2} 1660 805 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 850 0 0 {name=MPFB1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l424 lab=yb}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l425 lab=q1}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l426 lab=ya}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l427 lab=vdd}
T {dual of branch b} 1960 805 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2200 850 0 0 {name=MPFB2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2220 820 0 1 {name=l428 lab=yb}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l429 lab=eb}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l430 lab=ya}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l431 lab=vdd}
T {dual of branch b} 2260 805 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 950 0 0 {name=MPFC1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l432 lab=d0}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l433 lab=q3}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l434 lab=yb}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l435 lab=vdd}
T {dual of branch c} 1960 905 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2200 950 0 0 {name=MPFC2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l436 lab=d0}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l437 lab=ec}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l438 lab=yb}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l439 lab=vdd}
T {dual of branch c} 2260 905 0 0 0.15 0.15 {}
T {OUTPUT fb = q0 and armed} 1600 1600 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1600 1750 0 0 {name=MPO1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 1720 0 1 {name=l440 lab=fbb}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l441 lab=q0}
C {devices/lab_pin.sym} 1620 1780 0 1 {name=l442 lab=vdd}
C {devices/lab_pin.sym} 1620 1750 0 1 {name=l443 lab=vdd}
T {nand, q0 edge is the timed one} 1660 1705 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 1850 0 0 {name=MPO2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l444 lab=fbb}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l445 lab=armed}
C {devices/lab_pin.sym} 1620 1880 0 1 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l447 lab=vdd}
T {nand pull-up} 1660 1805 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1950 0 0 {name=MNO1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 1920 0 1 {name=l448 lab=fbb}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l449 lab=q0}
C {devices/lab_pin.sym} 1620 1980 0 1 {name=l450 lab=xo}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l451 lab=vss}
T {q0 next to the output for the fast fall} 1660 1905 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 2050 0 0 {name=MNO2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l452 lab=xo}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l453 lab=armed}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l454 lab=vss}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l455 lab=vss}
T {armed is static while counting} 1660 2005 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 1750 0 0 {name=MPO model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1920 1720 0 1 {name=l456 lab=fb}
C {devices/lab_pin.sym} 1880 1750 0 0 {name=l457 lab=fbb}
C {devices/lab_pin.sym} 1920 1780 0 1 {name=l458 lab=vdd}
C {devices/lab_pin.sym} 1920 1750 0 1 {name=l459 lab=vdd}
T {drives the PFD fb input and its wire} 1960 1705 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 1850 0 0 {name=MNO model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1920 1820 0 1 {name=l460 lab=fb}
C {devices/lab_pin.sym} 1880 1850 0 0 {name=l461 lab=fbb}
C {devices/lab_pin.sym} 1920 1880 0 1 {name=l462 lab=vss}
C {devices/lab_pin.sym} 1920 1850 0 1 {name=l463 lab=vss}
T {drives the PFD fb input and its wire} 1960 1805 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -340 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -800 -310 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -800 -280 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -800 -250 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -800 -220 0 0 {name=p7 lab=trim4}
C {devices/ipin.sym} -800 -190 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -800 -160 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -800 -130 0 0 {name=p10 lab=trim1}
C {devices/ipin.sym} -800 -100 0 0 {name=p11 lab=trim0}
C {devices/ipin.sym} -800 -70 0 0 {name=p12 lab=nbias}
C {devices/iopin.sym} -800 -40 0 0 {name=p13 lab=vcm}
C {devices/opin.sym} -800 -10 0 0 {name=p14 lab=vprop}
T {BIAS CHAIN} -400 -560 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 -200 0 0 {name=MN1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l15 lab=pgate}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l18 lab=vss}
T {copy of the nbias reference, 10 uA} -310 -240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 -400 0 0 {name=MP1 model=pmos_lvt l=60n nfin=28}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l19 lab=pgate}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l20 lab=pgate}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l22 lab=vdd}
T {source diode, fixed part; the parts make 124, 75, 46 or 28 fins, steps of about 1.6 times, more than the 20/13 that the mantissa loses when it wraps, so the current rises at every code} -310 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 -400 0 0 {name=MP2 model=pmos_lvt l=60n nfin=33}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=ngate}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l24 lab=pgate}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l26 lab=vdd}
T {feeds the sink diode; 33 into 35 fins offsets its high Vsd, which matters more at the low fin currents of exponent 0, so up and dn stay within 2.2% at vprop = vcm} 90 -440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 -200 0 0 {name=MN2 model=nmos_lvt l=60n nfin=35}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 lab=ngate}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l28 lab=ngate}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l30 lab=vss}
T {sink diode, a fin carries 33/35 of a source fin's current} 90 -240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 -400 0 0 {name=MP1A model=pmos_lvt l=60n nfin=49}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l601 lab=pgate}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l602 lab=pga}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l603 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l604 lab=vdd}
T {diode part in at exponent 0 only (trim4:3 = 0), 124 fins in all} 890 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 -400 0 0 {name=MP1B model=pmos_lvt l=60n nfin=29}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l605 lab=pgate}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l606 lab=pgb}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l607 lab=vdd}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l608 lab=vdd}
T {diode part in below exponent 2 (trim4 = 0), 75 fins at exponent 1} 1390 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 -400 0 0 {name=MP1C model=pmos_lvt l=60n nfin=18}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l609 lab=pgate}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l610 lab=pgc}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l611 lab=vdd}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l612 lab=vdd}
T {diode part in below exponent 3, 46 fins at exponent 2 and 28 at exponent 3} 1890 -440 0 0 0.15 0.15 {}
C {asap7/cap.sym} 400 -400 0 0 {name=C1 value=0.5p}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l32 lab=pgate}
T {holds pgate against drain kicks} 450 -440 0 0 0.15 0.15 {}
C {asap7/cap.sym} 400 -200 0 0 {name=C2 value=0.5p}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l33 lab=ngate}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l34 lab=vss}
T {holds ngate against drain kicks} 450 -240 0 0 0.15 0.15 {}
T {TRIM GATES} -400 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 200 0 0 {name=MP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 170 0 1 {name=l35 lab=trimb4}
C {devices/lab_pin.sym} -420 200 0 0 {name=l36 lab=trim4}
C {devices/lab_pin.sym} -380 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -380 200 0 1 {name=l38 lab=vdd}
T {trim inverter, static} -310 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 300 0 0 {name=MN14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 270 0 1 {name=l39 lab=trimb4}
C {devices/lab_pin.sym} -420 300 0 0 {name=l40 lab=trim4}
C {devices/lab_pin.sym} -380 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} -380 300 0 1 {name=l42 lab=vss}
T {trim inverter, static} -310 260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 100 200 0 0 {name=MP13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 170 0 1 {name=l67 lab=trimb3}
C {devices/lab_pin.sym} 80 200 0 0 {name=l68 lab=trim3}
C {devices/lab_pin.sym} 120 230 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 120 200 0 1 {name=l70 lab=vdd}
T {trim inverter, static} 190 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 300 0 0 {name=MN13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 270 0 1 {name=l71 lab=trimb3}
C {devices/lab_pin.sym} 80 300 0 0 {name=l72 lab=trim3}
C {devices/lab_pin.sym} 120 330 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l74 lab=vss}
T {trim inverter, static} 190 260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 200 0 0 {name=MP12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l99 lab=trimb2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l100 lab=trim2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l102 lab=vdd}
T {trim inverter, static} 690 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 300 0 0 {name=MN12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 270 0 1 {name=l103 lab=trimb2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l104 lab=trim2}
C {devices/lab_pin.sym} 620 330 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l106 lab=vss}
T {trim inverter, static} 690 260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 400 0 0 {name=MN22 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 370 0 1 {name=l107 lab=pg2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l108 lab=trim2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l109 lab=pgate}
C {devices/lab_pin.sym} 620 400 0 1 {name=l110 lab=vss}
T {passes pgate when the bit is set} 690 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 500 0 0 {name=MP22 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 470 0 1 {name=l111 lab=pg2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l112 lab=trimb2}
C {devices/lab_pin.sym} 620 530 0 1 {name=l113 lab=pgate}
C {devices/lab_pin.sym} 620 500 0 1 {name=l114 lab=vdd}
T {passes pgate when the bit is set} 690 460 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 600 0 0 {name=MP32 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 570 0 1 {name=l115 lab=pg2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l116 lab=trim2}
C {devices/lab_pin.sym} 620 630 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l118 lab=vdd}
T {parks the segment off at vdd} 690 560 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 700 0 0 {name=MN32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 670 0 1 {name=l119 lab=ng2}
C {devices/lab_pin.sym} 580 700 0 0 {name=l120 lab=trim2}
C {devices/lab_pin.sym} 620 730 0 1 {name=l121 lab=ngate}
C {devices/lab_pin.sym} 620 700 0 1 {name=l122 lab=vss}
T {passes ngate when the bit is set} 690 660 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 800 0 0 {name=MP42 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 770 0 1 {name=l123 lab=ng2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l124 lab=trimb2}
C {devices/lab_pin.sym} 620 830 0 1 {name=l125 lab=ngate}
C {devices/lab_pin.sym} 620 800 0 1 {name=l126 lab=vdd}
T {passes ngate when the bit is set} 690 760 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 900 0 0 {name=MN42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 870 0 1 {name=l127 lab=ng2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l128 lab=trimb2}
C {devices/lab_pin.sym} 620 930 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l130 lab=vss}
T {parks the segment off at vss} 690 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 200 0 0 {name=MP11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l131 lab=trimb1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l132 lab=trim1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l134 lab=vdd}
T {trim inverter, static} 1190 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 300 0 0 {name=MN11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l135 lab=trimb1}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l136 lab=trim1}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l138 lab=vss}
T {trim inverter, static} 1190 260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 400 0 0 {name=MN21 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l139 lab=pg1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l140 lab=trim1}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l141 lab=pgate}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l142 lab=vss}
T {passes pgate when the bit is set} 1190 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 500 0 0 {name=MP21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l143 lab=pg1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l144 lab=trimb1}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l145 lab=pgate}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l146 lab=vdd}
T {passes pgate when the bit is set} 1190 460 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 600 0 0 {name=MP31 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l147 lab=pg1}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l148 lab=trim1}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l150 lab=vdd}
T {parks the segment off at vdd} 1190 560 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 700 0 0 {name=MN31 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l151 lab=ng1}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l152 lab=trim1}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l153 lab=ngate}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l154 lab=vss}
T {passes ngate when the bit is set} 1190 660 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 800 0 0 {name=MP41 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l155 lab=ng1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l156 lab=trimb1}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l157 lab=ngate}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l158 lab=vdd}
T {passes ngate when the bit is set} 1190 760 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 900 0 0 {name=MN41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l159 lab=ng1}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l160 lab=trimb1}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l162 lab=vss}
T {parks the segment off at vss} 1190 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=MP10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l163 lab=trimb0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l164 lab=trim0}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l166 lab=vdd}
T {trim inverter, static} 1690 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 300 0 0 {name=MN10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l167 lab=trimb0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l168 lab=trim0}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l170 lab=vss}
T {trim inverter, static} 1690 260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 400 0 0 {name=MN20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l171 lab=pg0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l172 lab=trim0}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l173 lab=pgate}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l174 lab=vss}
T {passes pgate when the bit is set} 1690 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 500 0 0 {name=MP20 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l175 lab=pg0}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l176 lab=trimb0}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l177 lab=pgate}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l178 lab=vdd}
T {passes pgate when the bit is set} 1690 460 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 600 0 0 {name=MP30 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l179 lab=pg0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l180 lab=trim0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l182 lab=vdd}
T {parks the segment off at vdd} 1690 560 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 700 0 0 {name=MN30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l183 lab=ng0}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l184 lab=trim0}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l185 lab=ngate}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l186 lab=vss}
T {passes ngate when the bit is set} 1690 660 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 800 0 0 {name=MP40 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l187 lab=ng0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l188 lab=trimb0}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l189 lab=ngate}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l190 lab=vdd}
T {passes ngate when the bit is set} 1690 760 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 900 0 0 {name=MN40 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l191 lab=ng0}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l192 lab=trimb0}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l194 lab=vss}
T {parks the segment off at vss} 1690 860 0 0 0.15 0.15 {}
T {EXPONENT DECODER} 2600 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 200 0 0 {name=MP90 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l613 lab=expb0}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l614 lab=trimb3}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l615 lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l616 lab=vdd}
T {expb0 = trim3 or trim4, from trimb so that every use of bit 4 passes its inverter} 2690 160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3100 200 0 0 {name=MP91 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l617 lab=expb0}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l618 lab=trimb4}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l619 lab=vdd}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l620 lab=vdd}
T {nand of the inverted bits} 3190 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3600 200 0 0 {name=MN90 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l621 lab=expb0}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l622 lab=trimb3}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l623 lab=dec_a}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l624 lab=vss}
T {nand of the inverted bits} 3690 160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4100 200 0 0 {name=MN91 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l625 lab=dec_a}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l626 lab=trimb4}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l627 lab=vss}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l628 lab=vss}
T {nand of the inverted bits} 4190 160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 300 0 0 {name=MP92 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l629 lab=exp0}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l630 lab=expb0}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l631 lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l632 lab=vdd}
T {exp0, exponent 0} 2690 260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3100 300 0 0 {name=MN92 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l633 lab=exp0}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l634 lab=expb0}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l635 lab=vss}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l636 lab=vss}
T {exp0, exponent 0} 3190 260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 400 0 0 {name=MP93 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l637 lab=dec_c}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l638 lab=trimb3}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l639 lab=vdd}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l640 lab=vdd}
T {exp3 = trim3 and trim4, nor of the inverted bits} 2690 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3100 400 0 0 {name=MP94 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l641 lab=exp3}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l642 lab=trimb4}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l643 lab=dec_c}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l644 lab=vdd}
T {nor of the inverted bits} 3190 360 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3600 400 0 0 {name=MN93 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l645 lab=exp3}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l646 lab=trimb3}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l647 lab=vss}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l648 lab=vss}
T {nor of the inverted bits} 3690 360 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4100 400 0 0 {name=MN94 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4120 370 0 1 {name=l649 lab=exp3}
C {devices/lab_pin.sym} 4080 400 0 0 {name=l650 lab=trimb4}
C {devices/lab_pin.sym} 4120 430 0 1 {name=l651 lab=vss}
C {devices/lab_pin.sym} 4120 400 0 1 {name=l652 lab=vss}
T {nor of the inverted bits} 4190 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 500 0 0 {name=MP95 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l653 lab=expb3}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l654 lab=exp3}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l655 lab=vdd}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l656 lab=vdd}
T {expb3, below exponent 3} 2690 460 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3100 500 0 0 {name=MN95 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l657 lab=expb3}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l658 lab=exp3}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l659 lab=vss}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l660 lab=vss}
T {expb3, below exponent 3} 3190 460 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 600 0 0 {name=MP96 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l661 lab=bit4}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l662 lab=trimb4}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l663 lab=vdd}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l664 lab=vdd}
T {bit 4 again, taken from trimb4 like the decoder} 2690 560 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3100 600 0 0 {name=MN96 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l665 lab=bit4}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l666 lab=trimb4}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l667 lab=vss}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l668 lab=vss}
T {bit 4 again} 3190 560 0 0 0.15 0.15 {}
T {DIODE PART SWITCHES} 2600 740 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2600 900 0 0 {name=MN97A model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l669 lab=pga}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l670 lab=exp0}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l671 lab=pgate}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l672 lab=vss}
T {passes pgate to the part's gate while it is in} 2690 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3100 900 0 0 {name=MP97A model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l673 lab=pga}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l674 lab=expb0}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l675 lab=pgate}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l676 lab=vdd}
T {passes pgate to the part's gate while it is in} 3190 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3600 900 0 0 {name=MP97B model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l677 lab=pga}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l678 lab=exp0}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l679 lab=vdd}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l680 lab=vdd}
T {parks the part off at vdd} 3690 860 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4100 900 0 0 {name=MN98A model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4120 870 0 1 {name=l681 lab=pgb}
C {devices/lab_pin.sym} 4080 900 0 0 {name=l682 lab=trimb4}
C {devices/lab_pin.sym} 4120 930 0 1 {name=l683 lab=pgate}
C {devices/lab_pin.sym} 4120 900 0 1 {name=l684 lab=vss}
T {passes pgate to the part's gate while it is in} 4190 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4600 900 0 0 {name=MP98A model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4620 870 0 1 {name=l685 lab=pgb}
C {devices/lab_pin.sym} 4580 900 0 0 {name=l686 lab=bit4}
C {devices/lab_pin.sym} 4620 930 0 1 {name=l687 lab=pgate}
C {devices/lab_pin.sym} 4620 900 0 1 {name=l688 lab=vdd}
T {passes pgate to the part's gate while it is in} 4690 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5100 900 0 0 {name=MP98B model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 5120 870 0 1 {name=l689 lab=pgb}
C {devices/lab_pin.sym} 5080 900 0 0 {name=l690 lab=trimb4}
C {devices/lab_pin.sym} 5120 930 0 1 {name=l691 lab=vdd}
C {devices/lab_pin.sym} 5120 900 0 1 {name=l692 lab=vdd}
T {parks the part off at vdd} 5190 860 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5600 900 0 0 {name=MN99A model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 5620 870 0 1 {name=l693 lab=pgc}
C {devices/lab_pin.sym} 5580 900 0 0 {name=l694 lab=expb3}
C {devices/lab_pin.sym} 5620 930 0 1 {name=l695 lab=pgate}
C {devices/lab_pin.sym} 5620 900 0 1 {name=l696 lab=vss}
T {passes pgate to the part's gate while it is in} 5690 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 6100 900 0 0 {name=MP99A model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 6120 870 0 1 {name=l697 lab=pgc}
C {devices/lab_pin.sym} 6080 900 0 0 {name=l698 lab=exp3}
C {devices/lab_pin.sym} 6120 930 0 1 {name=l699 lab=pgate}
C {devices/lab_pin.sym} 6120 900 0 1 {name=l700 lab=vdd}
T {passes pgate to the part's gate while it is in} 6190 860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 6600 900 0 0 {name=MP99B model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 6620 870 0 1 {name=l701 lab=pgc}
C {devices/lab_pin.sym} 6580 900 0 0 {name=l702 lab=expb3}
C {devices/lab_pin.sym} 6620 930 0 1 {name=l703 lab=vdd}
C {devices/lab_pin.sym} 6620 900 0 1 {name=l704 lab=vdd}
T {parks the part off at vdd} 6690 860 0 0 0.15 0.15 {}
T {SOURCE AND SINK SEGMENTS} -400 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 1200 0 0 {name=MP50 model=pmos_lvt l=60n nfin=247}
C {devices/lab_pin.sym} -380 1170 0 1 {name=l195 lab=src}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l196 lab=pgate}
C {devices/lab_pin.sym} -380 1230 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} -380 1200 0 1 {name=l198 lab=vdd}
T {base, 13 of the mantissa's 19-fin steps; l=60n as longer L moves the knee out} -310 1160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 1400 0 0 {name=MN50 model=nmos_lvt l=60n nfin=247}
C {devices/lab_pin.sym} -380 1370 0 1 {name=l199 lab=snk}
C {devices/lab_pin.sym} -420 1400 0 0 {name=l200 lab=ngate}
C {devices/lab_pin.sym} -380 1430 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} -380 1400 0 1 {name=l202 lab=vss}
T {base, 13 of the mantissa's 19-fin steps; l=60n as longer L moves the knee out} -310 1360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 1200 0 0 {name=MP53 model=pmos_lvt l=60n nfin=76}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l219 lab=src}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l220 lab=pg2}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l222 lab=vdd}
T {bit 2, 76 fins} 1190 1160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 1400 0 0 {name=MN53 model=nmos_lvt l=60n nfin=76}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l223 lab=snk}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l224 lab=ng2}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l226 lab=vss}
T {bit 2, 76 fins} 1190 1360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 1200 0 0 {name=MP52 model=pmos_lvt l=60n nfin=38}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l227 lab=src}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l228 lab=pg1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l230 lab=vdd}
T {bit 1, 38 fins} 1690 1160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1400 0 0 {name=MN52 model=nmos_lvt l=60n nfin=38}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l231 lab=snk}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l232 lab=ng1}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l234 lab=vss}
T {bit 1, 38 fins} 1690 1360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 1200 0 0 {name=MP51 model=pmos_lvt l=60n nfin=19}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l235 lab=src}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l236 lab=pg0}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l238 lab=vdd}
T {bit 0, 19 fins, one step is 1/13 of the base, the coarsest step of the law} 2190 1160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 1400 0 0 {name=MN51 model=nmos_lvt l=60n nfin=19}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l239 lab=snk}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l240 lab=ng0}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l242 lab=vss}
T {bit 0, 19 fins, one step is 1/13 of the base, the coarsest step of the law} 2190 1360 0 0 0.15 0.15 {}
T {LOOP FILTER} -400 4840 0 0 0.15 0.15 {}
C {asap7/res.sym} -400 5000 0 0 {name=R1 value=1.5k}
C {devices/lab_pin.sym} -400 4970 0 1 {name=l259 lab=vprop}
C {devices/lab_pin.sym} -400 5030 0 1 {name=l260 lab=vcm}
T {proportional resistor} -350 4960 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 5000 0 0 {name=C3 value=2p}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l261 lab=vprop}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l262 lab=vcm}
T {ripple capacitor, tau 3 ns} 50 4960 0 0 0.15 0.15 {}
T {STEERING SWITCHES} -400 1640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 1800 0 0 {name=MP60 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} -380 1770 0 1 {name=l301 lab=vprop}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l302 lab=upb}
C {devices/lab_pin.sym} -380 1830 0 1 {name=l303 lab=src}
C {devices/lab_pin.sym} -380 1800 0 1 {name=l304 lab=vdd}
T {up switch, drops 80 mV at 160 uA and so also cascodes the source} -310 1760 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 100 1800 0 0 {name=MP61 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l305 lab=src_idle}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l306 lab=up}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l307 lab=src}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l308 lab=vdd}
T {idle switch, matches the up switch so that the source node sits where a pulse starts} 190 1760 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1800 0 0 {name=MP62 model=pmos_lvt l=20n nfin=192}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l309 lab=dump}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l310 lab=dn_sw}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l311 lab=src_idle}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l312 lab=vdd}
T {to the dump node while dn is low; 192 fins keep its drop near 7 mV at 80 uA} 690 1760 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 1800 0 0 {name=MP63 model=pmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l313 lab=src_return}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l314 lab=dnb_sw}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l315 lab=src_idle}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l316 lab=vdd}
T {with MP64 to vcm during a dn pulse alone, so that the dn current returns through vcm as before} 1190 1760 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 2000 0 0 {name=MP64 model=pmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} -380 1970 0 1 {name=l317 lab=vcm}
C {devices/lab_pin.sym} -420 2000 0 0 {name=l318 lab=up_sw}
C {devices/lab_pin.sym} -380 2030 0 1 {name=l319 lab=src_return}
C {devices/lab_pin.sym} -380 2000 0 1 {name=l320 lab=vdd}
T {keeps src_idle off vcm while up and dn overlap; 96 fins in series with MP63 carry 160 uA with the source in saturation} -310 1960 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 2000 0 0 {name=MN60 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l321 lab=vprop}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l322 lab=dn}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l323 lab=snk}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l324 lab=vss}
T {dn switch, drops 75 mV at 160 uA and so also cascodes the sink} 190 1960 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2000 0 0 {name=MN61 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l325 lab=snk_idle}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l326 lab=dnb}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l327 lab=snk}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l328 lab=vss}
T {idle switch, matches the dn switch so that the sink node sits where a pulse starts} 690 1960 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 2000 0 0 {name=MN62 model=nmos_lvt l=20n nfin=144}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l329 lab=dump}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l330 lab=upb_sw}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l331 lab=snk_idle}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l332 lab=vss}
T {to the dump node while up is low; 144 fins keep its drop near 6 mV at 80 uA} 1190 1960 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 2200 0 0 {name=MN63 model=nmos_lvt l=20n nfin=72}
C {devices/lab_pin.sym} -380 2170 0 1 {name=l333 lab=snk_return}
C {devices/lab_pin.sym} -420 2200 0 0 {name=l334 lab=up_sw}
C {devices/lab_pin.sym} -380 2230 0 1 {name=l335 lab=snk_idle}
C {devices/lab_pin.sym} -380 2200 0 1 {name=l336 lab=vss}
T {with MN64 to vcm during an up pulse alone, so that the up current returns through vcm as before} -310 2160 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 2200 0 0 {name=MN64 model=nmos_lvt l=20n nfin=72}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l337 lab=vcm}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l338 lab=dnb_sw}
C {devices/lab_pin.sym} 120 2230 0 1 {name=l339 lab=snk_return}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l340 lab=vss}
T {keeps snk_idle off vcm while up and dn overlap; 72 fins in series with MN63 carry 160 uA with the sink in saturation} 190 2160 0 0 0.15 0.15 {}
T {SWITCH DRIVERS} -400 2540 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 2700 0 0 {name=MP80 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -380 2670 0 1 {name=l341 lab=up_inv}
C {devices/lab_pin.sym} -420 2700 0 0 {name=l342 lab=up}
C {devices/lab_pin.sym} -380 2730 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} -380 2700 0 1 {name=l344 lab=vdd}
T {first stage for up, one fin, because every fin here loads the PFD output that times the pump switches} -310 2660 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 2700 0 0 {name=MN80 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l345 lab=up_inv}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l346 lab=up}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l348 lab=vss}
T {first stage for up, one fin} 190 2660 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2700 0 0 {name=MP84 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l349 lab=up_sw}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l350 lab=up_inv}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l352 lab=vdd}
T {drives the up second-level switch gates, 23 ps behind the pin at tt, which only moves where an idle current goes} 690 2660 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 2700 0 0 {name=MN84 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l353 lab=up_sw}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l354 lab=up_inv}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l356 lab=vss}
T {drives the up second-level switch gates, in the 4 to 3 ratio of the PFD output stage} 1190 2660 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 2900 0 0 {name=MP81 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -380 2870 0 1 {name=l357 lab=upb_inv}
C {devices/lab_pin.sym} -420 2900 0 0 {name=l358 lab=upb}
C {devices/lab_pin.sym} -380 2930 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} -380 2900 0 1 {name=l360 lab=vdd}
T {first stage for upb, one fin, because every fin here loads the PFD output that times the pump switches} -310 2860 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 2900 0 0 {name=MN81 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l361 lab=upb_inv}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l362 lab=upb}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l364 lab=vss}
T {first stage for upb, one fin} 190 2860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2900 0 0 {name=MP85 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 2870 0 1 {name=l365 lab=upb_sw}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l366 lab=upb_inv}
C {devices/lab_pin.sym} 620 2930 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 620 2900 0 1 {name=l368 lab=vdd}
T {drives the upb second-level switch gates, 23 ps behind the pin at tt, which only moves where an idle current goes} 690 2860 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 2900 0 0 {name=MN85 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 2870 0 1 {name=l369 lab=upb_sw}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l370 lab=upb_inv}
C {devices/lab_pin.sym} 1120 2930 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 1120 2900 0 1 {name=l372 lab=vss}
T {drives the upb second-level switch gates, in the 4 to 3 ratio of the PFD output stage} 1190 2860 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 3100 0 0 {name=MP82 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -380 3070 0 1 {name=l373 lab=dn_inv}
C {devices/lab_pin.sym} -420 3100 0 0 {name=l374 lab=dn}
C {devices/lab_pin.sym} -380 3130 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} -380 3100 0 1 {name=l376 lab=vdd}
T {first stage for dn, one fin, because every fin here loads the PFD output that times the pump switches} -310 3060 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 3100 0 0 {name=MN82 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 3070 0 1 {name=l377 lab=dn_inv}
C {devices/lab_pin.sym} 80 3100 0 0 {name=l378 lab=dn}
C {devices/lab_pin.sym} 120 3130 0 1 {name=l379 lab=vss}
C {devices/lab_pin.sym} 120 3100 0 1 {name=l380 lab=vss}
T {first stage for dn, one fin} 190 3060 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3100 0 0 {name=MP86 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 3070 0 1 {name=l381 lab=dn_sw}
C {devices/lab_pin.sym} 580 3100 0 0 {name=l382 lab=dn_inv}
C {devices/lab_pin.sym} 620 3130 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 620 3100 0 1 {name=l384 lab=vdd}
T {drives the dn second-level switch gates, 23 ps behind the pin at tt, which only moves where an idle current goes} 690 3060 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 3100 0 0 {name=MN86 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 3070 0 1 {name=l385 lab=dn_sw}
C {devices/lab_pin.sym} 1080 3100 0 0 {name=l386 lab=dn_inv}
C {devices/lab_pin.sym} 1120 3130 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1120 3100 0 1 {name=l388 lab=vss}
T {drives the dn second-level switch gates, in the 4 to 3 ratio of the PFD output stage} 1190 3060 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 3300 0 0 {name=MP83 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -380 3270 0 1 {name=l389 lab=dnb_inv}
C {devices/lab_pin.sym} -420 3300 0 0 {name=l390 lab=dnb}
C {devices/lab_pin.sym} -380 3330 0 1 {name=l391 lab=vdd}
C {devices/lab_pin.sym} -380 3300 0 1 {name=l392 lab=vdd}
T {first stage for dnb, one fin, because every fin here loads the PFD output that times the pump switches} -310 3260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 3300 0 0 {name=MN83 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 3270 0 1 {name=l393 lab=dnb_inv}
C {devices/lab_pin.sym} 80 3300 0 0 {name=l394 lab=dnb}
C {devices/lab_pin.sym} 120 3330 0 1 {name=l395 lab=vss}
C {devices/lab_pin.sym} 120 3300 0 1 {name=l396 lab=vss}
T {first stage for dnb, one fin} 190 3260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3300 0 0 {name=MP87 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 3270 0 1 {name=l397 lab=dnb_sw}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l398 lab=dnb_inv}
C {devices/lab_pin.sym} 620 3330 0 1 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 620 3300 0 1 {name=l400 lab=vdd}
T {drives the dnb second-level switch gates, 23 ps behind the pin at tt, which only moves where an idle current goes} 690 3260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 3300 0 0 {name=MN87 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 3270 0 1 {name=l401 lab=dnb_sw}
C {devices/lab_pin.sym} 1080 3300 0 0 {name=l402 lab=dnb_inv}
C {devices/lab_pin.sym} 1120 3330 0 1 {name=l403 lab=vss}
C {devices/lab_pin.sym} 1120 3300 0 1 {name=l404 lab=vss}
T {drives the dnb second-level switch gates, in the 4 to 3 ratio of the PFD output stage} 1190 3260 0 0 0.15 0.15 {}
T {DUMP BUFFER} -400 3500 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 3660 0 0 {name=MN70 model=nmos_lvt l=40n nfin=12}
C {devices/lab_pin.sym} -380 3630 0 1 {name=l405 lab=ntail}
C {devices/lab_pin.sym} -420 3660 0 0 {name=l406 lab=nbias}
C {devices/lab_pin.sym} -380 3690 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} -380 3660 0 1 {name=l408 lab=vss}
T {tail, six copies of the nbias reference; 45 uA with its drain near 0.1 V at vprop = vcm, for a gm that holds the dump node within 1 mV of vprop} -310 3620 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 3660 0 0 {name=MN71 model=nmos_lvt l=40n nfin=48}
C {devices/lab_pin.sym} 120 3630 0 1 {name=l409 lab=na}
C {devices/lab_pin.sym} 80 3660 0 0 {name=l410 lab=vprop}
C {devices/lab_pin.sym} 120 3690 0 1 {name=l411 lab=ntail}
C {devices/lab_pin.sym} 120 3660 0 1 {name=l412 lab=vss}
T {pair, works for vprop above about 0.3 V; 48 fins for gm with the tail near its knee} 190 3620 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 3660 0 0 {name=MN72 model=nmos_lvt l=40n nfin=48}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l413 lab=dump}
C {devices/lab_pin.sym} 580 3660 0 0 {name=l414 lab=dump}
C {devices/lab_pin.sym} 620 3690 0 1 {name=l415 lab=ntail}
C {devices/lab_pin.sym} 620 3660 0 1 {name=l416 lab=vss}
T {pair, follower input} 690 3620 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 3660 0 0 {name=MP71 model=pmos_lvt l=100n nfin=12}
C {devices/lab_pin.sym} 1120 3630 0 1 {name=l417 lab=na}
C {devices/lab_pin.sym} 1080 3660 0 0 {name=l418 lab=na}
C {devices/lab_pin.sym} 1120 3690 0 1 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 1120 3660 0 1 {name=l420 lab=vdd}
T {load diode, 100n puts its drain near vcm like the output so that the pair has no systematic offset} 1190 3620 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 3660 0 0 {name=MP72 model=pmos_lvt l=100n nfin=12}
C {devices/lab_pin.sym} 1620 3630 0 1 {name=l421 lab=dump}
C {devices/lab_pin.sym} 1580 3660 0 0 {name=l422 lab=na}
C {devices/lab_pin.sym} 1620 3690 0 1 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 1620 3660 0 1 {name=l424 lab=vdd}
T {load, sources into the dump node} 1690 3620 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 3660 0 0 {name=MN75 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 2120 3630 0 1 {name=l425 lab=pt}
C {devices/lab_pin.sym} 2080 3660 0 0 {name=l426 lab=nbias}
C {devices/lab_pin.sym} 2120 3690 0 1 {name=l427 lab=vss}
C {devices/lab_pin.sym} 2120 3660 0 1 {name=l428 lab=vss}
T {copy of the nbias reference for the p tail} 2190 3620 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 3860 0 0 {name=MP75 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -380 3830 0 1 {name=l429 lab=pt}
C {devices/lab_pin.sym} -420 3860 0 0 {name=l430 lab=pt}
C {devices/lab_pin.sym} -380 3890 0 1 {name=l431 lab=vdd}
C {devices/lab_pin.sym} -380 3860 0 1 {name=l432 lab=vdd}
T {tail bias diode} -310 3820 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 100 3860 0 0 {name=MP70 model=pmos_lvt l=40n nfin=12}
C {devices/lab_pin.sym} 120 3830 0 1 {name=l433 lab=ptail}
C {devices/lab_pin.sym} 80 3860 0 0 {name=l434 lab=pt}
C {devices/lab_pin.sym} 120 3890 0 1 {name=l435 lab=vdd}
C {devices/lab_pin.sym} 120 3860 0 1 {name=l436 lab=vdd}
T {tail, 40 uA with the drain near VDD - 0.1 V at vprop = vcm} 190 3820 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3860 0 0 {name=MP76 model=pmos_lvt l=40n nfin=48}
C {devices/lab_pin.sym} 620 3830 0 1 {name=l437 lab=pa}
C {devices/lab_pin.sym} 580 3860 0 0 {name=l438 lab=vprop}
C {devices/lab_pin.sym} 620 3890 0 1 {name=l439 lab=ptail}
C {devices/lab_pin.sym} 620 3860 0 1 {name=l440 lab=vdd}
T {pair, works for vprop below about 0.4 V; 48 fins like the n pair} 690 3820 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 3860 0 0 {name=MP77 model=pmos_lvt l=40n nfin=48}
C {devices/lab_pin.sym} 1120 3830 0 1 {name=l441 lab=dump}
C {devices/lab_pin.sym} 1080 3860 0 0 {name=l442 lab=dump}
C {devices/lab_pin.sym} 1120 3890 0 1 {name=l443 lab=ptail}
C {devices/lab_pin.sym} 1120 3860 0 1 {name=l444 lab=vdd}
T {pair, follower input} 1190 3820 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 3860 0 0 {name=MN76 model=nmos_lvt l=200n nfin=12}
C {devices/lab_pin.sym} 1620 3830 0 1 {name=l445 lab=pa}
C {devices/lab_pin.sym} 1580 3860 0 0 {name=l446 lab=pa}
C {devices/lab_pin.sym} 1620 3890 0 1 {name=l447 lab=vss}
C {devices/lab_pin.sym} 1620 3860 0 1 {name=l448 lab=vss}
T {load diode, 200n puts its drain near vcm like the output} 1690 3820 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 3860 0 0 {name=MN77 model=nmos_lvt l=200n nfin=12}
C {devices/lab_pin.sym} 2120 3830 0 1 {name=l449 lab=dump}
C {devices/lab_pin.sym} 2080 3860 0 0 {name=l450 lab=pa}
C {devices/lab_pin.sym} 2120 3890 0 1 {name=l451 lab=vss}
C {devices/lab_pin.sym} 2120 3860 0 1 {name=l452 lab=vss}
T {load, sinks from the dump node} 2190 3820 0 0 0.15 0.15 {}
C {asap7/cap.sym} -400 4060 0 0 {name=C4 value=1p}
C {devices/lab_pin.sym} -400 4030 0 1 {name=l453 lab=dump}
C {devices/lab_pin.sym} -400 4090 0 1 {name=l454 lab=vss}
T {holds the dump node through the switch edges and the driver delay, about 1 mV for 1 fC} -350 4020 0 0 0.15 0.15 {}
T {The follower OTAs in parallel cover the vprop swing. Their noise stays on the dump node, which reaches vprop only} -400 4160 0 0 0.15 0.15 {}
T {through the charge of the source and sink nodes at the switch edges. The second-level switches follow the PFD} -400 4180 0 0 0.15 0.15 {}
T {through two small inverters, 23 ps (33 ps at ss) after the pump switches, because only the dump or vcm side of an idle current depends on them.} -400 4200 0 0 0.15 0.15 {}

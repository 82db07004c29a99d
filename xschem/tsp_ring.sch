v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -340 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -900 -310 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -900 -280 0 0 {name=p5 lab=vprop}
C {devices/ipin.sym} -900 -250 0 0 {name=p6 lab=start}
C {devices/opin.sym} -900 -220 0 0 {name=p7 lab=ph0}
C {devices/opin.sym} -900 -190 0 0 {name=p8 lab=ph1}
C {devices/opin.sym} -900 -160 0 0 {name=p9 lab=ph2}
C {devices/opin.sym} -900 -130 0 0 {name=p10 lab=ph3}
C {devices/opin.sym} -900 -100 0 0 {name=p11 lab=ph4}
C {devices/opin.sym} -900 -70 0 0 {name=p12 lab=ph5}
C {devices/opin.sym} -900 -40 0 0 {name=p13 lab=ph6}
C {devices/opin.sym} -900 -10 0 0 {name=p14 lab=ph7}
T {STAGE 0} -300 -420 0 0 0.3 0.3 {}
T {ph3 to ph0} -300 -380 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 -300 0 0 {name=MP1 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l1 lab=hph0}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l4 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 -260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 -150 0 0 {name=MP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l5 lab=ph0}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l6 lab=ph3}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l7 lab=hph0}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l8 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 0 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=ph0}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=ph3}
C {devices/lab_pin.sym} -380 30 0 1 {name=l11 lab=fph0}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 150 0 0 {name=MN2 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 120 0 1 {name=l13 lab=fph0}
C {devices/lab_pin.sym} -420 150 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} -380 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 150 0 1 {name=l16 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 190 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 -300 0 0 {name=MP3 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l17 lab=hph0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l20 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 -260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 -150 0 0 {name=MP4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l21 lab=ph0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 lab=ph3}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l23 lab=hph0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l24 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 0 0 0 {name=MN3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=ph0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=ph3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=fph0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 150 0 0 {name=MN4 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 120 0 1 {name=l29 lab=fph0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l32 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 150 0 0 {name=MN5 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 120 0 1 {name=l33 lab=fph0}
C {devices/lab_pin.sym} 380 150 0 0 {name=l34 lab=vprop}
C {devices/lab_pin.sym} 420 180 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l36 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 190 0 0 0.15 0.15 {}
T {ph7 to ph4} -300 320 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 400 0 0 {name=MP5 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 370 0 1 {name=l37 lab=hph4}
C {devices/lab_pin.sym} -420 400 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} -380 430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -380 400 0 1 {name=l40 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 550 0 0 {name=MP6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 520 0 1 {name=l41 lab=ph4}
C {devices/lab_pin.sym} -420 550 0 0 {name=l42 lab=ph7}
C {devices/lab_pin.sym} -380 580 0 1 {name=l43 lab=hph4}
C {devices/lab_pin.sym} -380 550 0 1 {name=l44 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 700 0 0 {name=MN6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 670 0 1 {name=l45 lab=ph4}
C {devices/lab_pin.sym} -420 700 0 0 {name=l46 lab=ph7}
C {devices/lab_pin.sym} -380 730 0 1 {name=l47 lab=fph4}
C {devices/lab_pin.sym} -380 700 0 1 {name=l48 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 740 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 850 0 0 {name=MN7 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 820 0 1 {name=l49 lab=fph4}
C {devices/lab_pin.sym} -420 850 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} -380 880 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -380 850 0 1 {name=l52 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 890 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 400 0 0 {name=MP7 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 370 0 1 {name=l53 lab=hph4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 550 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l57 lab=ph4}
C {devices/lab_pin.sym} -20 550 0 0 {name=l58 lab=ph7}
C {devices/lab_pin.sym} 20 580 0 1 {name=l59 lab=hph4}
C {devices/lab_pin.sym} 20 550 0 1 {name=l60 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 700 0 0 {name=MN8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l61 lab=ph4}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 lab=ph7}
C {devices/lab_pin.sym} 20 730 0 1 {name=l63 lab=fph4}
C {devices/lab_pin.sym} 20 700 0 1 {name=l64 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 740 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 850 0 0 {name=MN9 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 820 0 1 {name=l65 lab=fph4}
C {devices/lab_pin.sym} -20 850 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 20 880 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l68 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 890 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 850 0 0 {name=MN10 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 820 0 1 {name=l69 lab=fph4}
C {devices/lab_pin.sym} 380 850 0 0 {name=l70 lab=vprop}
C {devices/lab_pin.sym} 420 880 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 850 0 1 {name=l72 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 890 0 0 0.15 0.15 {}
T {LATCH} 900 -380 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 900 -150 0 0 {name=MP9 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l73 lab=ph4}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l74 lab=ph0}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l76 lab=vdd}
T {weak latch, the starved driver must flip it} 840 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 0 0 0 {name=MN11 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l77 lab=ph4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l78 lab=ph0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l80 lab=vss}
T {weak latch, the starved driver must flip it} 840 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 -150 0 0 {name=MP10 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l81 lab=ph0}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l82 lab=ph4}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l84 lab=vdd}
T {weak latch, the starved driver must flip it} 1240 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 0 0 0 {name=MN12 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l85 lab=ph0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l86 lab=ph4}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l88 lab=vss}
T {weak latch, the starved driver must flip it} 1240 40 0 0 0.15 0.15 {}
T {STAGE 1} -300 980 0 0 0.3 0.3 {}
T {ph0 to ph5} -300 1020 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 1100 0 0 {name=MP11 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 1070 0 1 {name=l89 lab=hph5}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l92 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 1140 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 1250 0 0 {name=MP12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 1220 0 1 {name=l93 lab=ph5}
C {devices/lab_pin.sym} -420 1250 0 0 {name=l94 lab=ph0}
C {devices/lab_pin.sym} -380 1280 0 1 {name=l95 lab=hph5}
C {devices/lab_pin.sym} -380 1250 0 1 {name=l96 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 1290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 1400 0 0 {name=MN13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 1370 0 1 {name=l97 lab=ph5}
C {devices/lab_pin.sym} -420 1400 0 0 {name=l98 lab=ph0}
C {devices/lab_pin.sym} -380 1430 0 1 {name=l99 lab=fph5}
C {devices/lab_pin.sym} -380 1400 0 1 {name=l100 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 1550 0 0 {name=MN14 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 1520 0 1 {name=l101 lab=fph5}
C {devices/lab_pin.sym} -420 1550 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} -380 1580 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} -380 1550 0 1 {name=l104 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 1590 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1100 0 0 {name=MP13 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l105 lab=hph5}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l108 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 1140 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1250 0 0 {name=MP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l109 lab=ph5}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l110 lab=ph0}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l111 lab=hph5}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l112 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 1290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1400 0 0 {name=MN15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=ph5}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=ph0}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 lab=fph5}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1550 0 0 {name=MN16 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l117 lab=fph5}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l120 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 1590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 1550 0 0 {name=MN17 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l121 lab=fph5}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l122 lab=vprop}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l124 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 1590 0 0 0.15 0.15 {}
T {ph4 to ph1} -300 1720 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 1800 0 0 {name=MP15 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 1770 0 1 {name=l125 lab=hph1}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l126 lab=vbp}
C {devices/lab_pin.sym} -380 1830 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} -380 1800 0 1 {name=l128 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 1840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 1950 0 0 {name=MP16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 1920 0 1 {name=l129 lab=ph1}
C {devices/lab_pin.sym} -420 1950 0 0 {name=l130 lab=ph4}
C {devices/lab_pin.sym} -380 1980 0 1 {name=l131 lab=hph1}
C {devices/lab_pin.sym} -380 1950 0 1 {name=l132 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 1990 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 2100 0 0 {name=MN18 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 2070 0 1 {name=l133 lab=ph1}
C {devices/lab_pin.sym} -420 2100 0 0 {name=l134 lab=ph4}
C {devices/lab_pin.sym} -380 2130 0 1 {name=l135 lab=fph1}
C {devices/lab_pin.sym} -380 2100 0 1 {name=l136 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 2140 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 2250 0 0 {name=MN19 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 2220 0 1 {name=l137 lab=fph1}
C {devices/lab_pin.sym} -420 2250 0 0 {name=l138 lab=vbn}
C {devices/lab_pin.sym} -380 2280 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} -380 2250 0 1 {name=l140 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 2290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1800 0 0 {name=MP17 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l141 lab=hph1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 lab=vbp}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l144 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 1840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1950 0 0 {name=MP18 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l145 lab=ph1}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l146 lab=ph4}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l147 lab=hph1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l148 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 1990 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2100 0 0 {name=MN20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l149 lab=ph1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l150 lab=ph4}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l151 lab=fph1}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l152 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 2140 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2250 0 0 {name=MN21 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l153 lab=fph1}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l154 lab=vbn}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l156 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 2290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 2250 0 0 {name=MN22 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 2220 0 1 {name=l157 lab=fph1}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l158 lab=vprop}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l160 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 2290 0 0 0.15 0.15 {}
T {LATCH} 900 1020 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 900 1250 0 0 {name=MP19 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l161 lab=ph1}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l162 lab=ph5}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l164 lab=vdd}
T {weak latch, the starved driver must flip it} 840 1290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 1400 0 0 {name=MN23 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l165 lab=ph1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l166 lab=ph5}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l168 lab=vss}
T {weak latch, the starved driver must flip it} 840 1440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 1250 0 0 {name=MP20 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l169 lab=ph5}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l170 lab=ph1}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l172 lab=vdd}
T {weak latch, the starved driver must flip it} 1240 1290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 1400 0 0 {name=MN24 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l173 lab=ph5}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l174 lab=ph1}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l176 lab=vss}
T {weak latch, the starved driver must flip it} 1240 1440 0 0 0.15 0.15 {}
T {STAGE 2} -300 2380 0 0 0.3 0.3 {}
T {ph5 to ph2} -300 2420 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 2500 0 0 {name=MP21 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 2470 0 1 {name=l177 lab=hph2}
C {devices/lab_pin.sym} -420 2500 0 0 {name=l178 lab=vbp}
C {devices/lab_pin.sym} -380 2530 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -380 2500 0 1 {name=l180 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 2540 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 2650 0 0 {name=MP22 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 2620 0 1 {name=l181 lab=ph2}
C {devices/lab_pin.sym} -420 2650 0 0 {name=l182 lab=ph5}
C {devices/lab_pin.sym} -380 2680 0 1 {name=l183 lab=hph2}
C {devices/lab_pin.sym} -380 2650 0 1 {name=l184 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 2690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 2800 0 0 {name=MN25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 2770 0 1 {name=l185 lab=ph2}
C {devices/lab_pin.sym} -420 2800 0 0 {name=l186 lab=ph5}
C {devices/lab_pin.sym} -380 2830 0 1 {name=l187 lab=fph2}
C {devices/lab_pin.sym} -380 2800 0 1 {name=l188 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 2840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 2950 0 0 {name=MN26 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 2920 0 1 {name=l189 lab=fph2}
C {devices/lab_pin.sym} -420 2950 0 0 {name=l190 lab=vbn}
C {devices/lab_pin.sym} -380 2980 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} -380 2950 0 1 {name=l192 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 2990 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 2500 0 0 {name=MP23 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l193 lab=hph2}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l194 lab=vbp}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l196 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 2540 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 2650 0 0 {name=MP24 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l197 lab=ph2}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l198 lab=ph5}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l199 lab=hph2}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l200 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 2690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2800 0 0 {name=MN27 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l201 lab=ph2}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l202 lab=ph5}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l203 lab=fph2}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l204 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 2840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 2950 0 0 {name=MN28 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l205 lab=fph2}
C {devices/lab_pin.sym} -20 2950 0 0 {name=l206 lab=vbn}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l208 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 2990 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 2950 0 0 {name=MN29 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 2920 0 1 {name=l209 lab=fph2}
C {devices/lab_pin.sym} 380 2950 0 0 {name=l210 lab=vprop}
C {devices/lab_pin.sym} 420 2980 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 2950 0 1 {name=l212 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 2990 0 0 0.15 0.15 {}
T {ph1 to ph6} -300 3120 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 3200 0 0 {name=MP25 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 3170 0 1 {name=l213 lab=hph6}
C {devices/lab_pin.sym} -420 3200 0 0 {name=l214 lab=vbp}
C {devices/lab_pin.sym} -380 3230 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} -380 3200 0 1 {name=l216 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 3240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 3350 0 0 {name=MP26 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 3320 0 1 {name=l217 lab=ph6}
C {devices/lab_pin.sym} -420 3350 0 0 {name=l218 lab=ph1}
C {devices/lab_pin.sym} -380 3380 0 1 {name=l219 lab=hph6}
C {devices/lab_pin.sym} -380 3350 0 1 {name=l220 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 3390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 3500 0 0 {name=MN30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 3470 0 1 {name=l221 lab=ph6}
C {devices/lab_pin.sym} -420 3500 0 0 {name=l222 lab=ph1}
C {devices/lab_pin.sym} -380 3530 0 1 {name=l223 lab=fph6}
C {devices/lab_pin.sym} -380 3500 0 1 {name=l224 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 3540 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 3650 0 0 {name=MN31 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 3620 0 1 {name=l225 lab=fph6}
C {devices/lab_pin.sym} -420 3650 0 0 {name=l226 lab=vbn}
C {devices/lab_pin.sym} -380 3680 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} -380 3650 0 1 {name=l228 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 3690 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 3200 0 0 {name=MP27 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l229 lab=hph6}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l230 lab=vbp}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l232 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 3240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 3350 0 0 {name=MP28 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3320 0 1 {name=l233 lab=ph6}
C {devices/lab_pin.sym} -20 3350 0 0 {name=l234 lab=ph1}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l235 lab=hph6}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l236 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 3390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 3500 0 0 {name=MN32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l237 lab=ph6}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l238 lab=ph1}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l239 lab=fph6}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l240 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 3540 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 3650 0 0 {name=MN33 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 3620 0 1 {name=l241 lab=fph6}
C {devices/lab_pin.sym} -20 3650 0 0 {name=l242 lab=vbn}
C {devices/lab_pin.sym} 20 3680 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l244 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 3690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 3650 0 0 {name=MN34 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 3620 0 1 {name=l245 lab=fph6}
C {devices/lab_pin.sym} 380 3650 0 0 {name=l246 lab=vprop}
C {devices/lab_pin.sym} 420 3680 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 420 3650 0 1 {name=l248 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 3690 0 0 0.15 0.15 {}
T {LATCH} 900 2420 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 900 2650 0 0 {name=MP29 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2620 0 1 {name=l249 lab=ph6}
C {devices/lab_pin.sym} 880 2650 0 0 {name=l250 lab=ph2}
C {devices/lab_pin.sym} 920 2680 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 920 2650 0 1 {name=l252 lab=vdd}
T {weak latch, the starved driver must flip it} 840 2690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2800 0 0 {name=MN35 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 2770 0 1 {name=l253 lab=ph6}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l254 lab=ph2}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 920 2800 0 1 {name=l256 lab=vss}
T {weak latch, the starved driver must flip it} 840 2840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 2650 0 0 {name=MP30 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 2620 0 1 {name=l257 lab=ph2}
C {devices/lab_pin.sym} 1280 2650 0 0 {name=l258 lab=ph6}
C {devices/lab_pin.sym} 1320 2680 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1320 2650 0 1 {name=l260 lab=vdd}
T {weak latch, the starved driver must flip it} 1240 2690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 2800 0 0 {name=MN36 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 2770 0 1 {name=l261 lab=ph2}
C {devices/lab_pin.sym} 1280 2800 0 0 {name=l262 lab=ph6}
C {devices/lab_pin.sym} 1320 2830 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1320 2800 0 1 {name=l264 lab=vss}
T {weak latch, the starved driver must flip it} 1240 2840 0 0 0.15 0.15 {}
T {STAGE 3} -300 3780 0 0 0.3 0.3 {}
T {ph2 to ph7} -300 3820 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 3900 0 0 {name=MP31 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 3870 0 1 {name=l265 lab=hph7}
C {devices/lab_pin.sym} -420 3900 0 0 {name=l266 lab=vbp}
C {devices/lab_pin.sym} -380 3930 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} -380 3900 0 1 {name=l268 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 3940 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 4050 0 0 {name=MP32 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 4020 0 1 {name=l269 lab=ph7}
C {devices/lab_pin.sym} -420 4050 0 0 {name=l270 lab=ph2}
C {devices/lab_pin.sym} -380 4080 0 1 {name=l271 lab=hph7}
C {devices/lab_pin.sym} -380 4050 0 1 {name=l272 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 4090 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 4200 0 0 {name=MN37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 4170 0 1 {name=l273 lab=ph7}
C {devices/lab_pin.sym} -420 4200 0 0 {name=l274 lab=ph2}
C {devices/lab_pin.sym} -380 4230 0 1 {name=l275 lab=fph7}
C {devices/lab_pin.sym} -380 4200 0 1 {name=l276 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 4240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 4350 0 0 {name=MN38 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 4320 0 1 {name=l277 lab=fph7}
C {devices/lab_pin.sym} -420 4350 0 0 {name=l278 lab=vbn}
C {devices/lab_pin.sym} -380 4380 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} -380 4350 0 1 {name=l280 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 4390 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 3900 0 0 {name=MP33 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l281 lab=hph7}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l282 lab=vbp}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l284 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 3940 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 4050 0 0 {name=MP34 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4020 0 1 {name=l285 lab=ph7}
C {devices/lab_pin.sym} -20 4050 0 0 {name=l286 lab=ph2}
C {devices/lab_pin.sym} 20 4080 0 1 {name=l287 lab=hph7}
C {devices/lab_pin.sym} 20 4050 0 1 {name=l288 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 4090 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 4200 0 0 {name=MN39 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l289 lab=ph7}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l290 lab=ph2}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l291 lab=fph7}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l292 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 4240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 4350 0 0 {name=MN40 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 4320 0 1 {name=l293 lab=fph7}
C {devices/lab_pin.sym} -20 4350 0 0 {name=l294 lab=vbn}
C {devices/lab_pin.sym} 20 4380 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 20 4350 0 1 {name=l296 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 4390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 4350 0 0 {name=MN41 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 4320 0 1 {name=l297 lab=fph7}
C {devices/lab_pin.sym} 380 4350 0 0 {name=l298 lab=vprop}
C {devices/lab_pin.sym} 420 4380 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 420 4350 0 1 {name=l300 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 4390 0 0 0.15 0.15 {}
T {ph6 to ph3} -300 4520 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -400 4600 0 0 {name=MP35 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -380 4570 0 1 {name=l301 lab=hph3}
C {devices/lab_pin.sym} -420 4600 0 0 {name=l302 lab=vbp}
C {devices/lab_pin.sym} -380 4630 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} -380 4600 0 1 {name=l304 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -460 4640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -400 4750 0 0 {name=MP36 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 4720 0 1 {name=l305 lab=ph3}
C {devices/lab_pin.sym} -420 4750 0 0 {name=l306 lab=ph6}
C {devices/lab_pin.sym} -380 4780 0 1 {name=l307 lab=hph3}
C {devices/lab_pin.sym} -380 4750 0 1 {name=l308 lab=vdd}
T {delay device, one of two, fast unstarved limit} -460 4790 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 4900 0 0 {name=MN42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 4870 0 1 {name=l309 lab=ph3}
C {devices/lab_pin.sym} -420 4900 0 0 {name=l310 lab=ph6}
C {devices/lab_pin.sym} -380 4930 0 1 {name=l311 lab=fph3}
C {devices/lab_pin.sym} -380 4900 0 1 {name=l312 lab=vss}
T {delay device, one of two, fast unstarved limit} -460 4940 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -400 5050 0 0 {name=MN43 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 5020 0 1 {name=l313 lab=fph3}
C {devices/lab_pin.sym} -420 5050 0 0 {name=l314 lab=vbn}
C {devices/lab_pin.sym} -380 5080 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} -380 5050 0 1 {name=l316 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -460 5090 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 4600 0 0 {name=MP37 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l317 lab=hph3}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l318 lab=vbp}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l320 lab=vdd}
T {header, 2 x 8 of the 56-fin isum diode} -60 4640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 4750 0 0 {name=MP38 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4720 0 1 {name=l321 lab=ph3}
C {devices/lab_pin.sym} -20 4750 0 0 {name=l322 lab=ph6}
C {devices/lab_pin.sym} 20 4780 0 1 {name=l323 lab=hph3}
C {devices/lab_pin.sym} 20 4750 0 1 {name=l324 lab=vdd}
T {delay device, one of two, fast unstarved limit} -60 4790 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 4900 0 0 {name=MN44 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4870 0 1 {name=l325 lab=ph3}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l326 lab=ph6}
C {devices/lab_pin.sym} 20 4930 0 1 {name=l327 lab=fph3}
C {devices/lab_pin.sym} 20 4900 0 1 {name=l328 lab=vss}
T {delay device, one of two, fast unstarved limit} -60 4940 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 5050 0 0 {name=MN45 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 5020 0 1 {name=l329 lab=fph3}
C {devices/lab_pin.sym} -20 5050 0 0 {name=l330 lab=vbn}
C {devices/lab_pin.sym} 20 5080 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 20 5050 0 1 {name=l332 lab=vss}
T {footer, 2 x 4 against the 7-fin vbn diode, equals the header} -60 5090 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 5050 0 0 {name=MN46 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 5020 0 1 {name=l333 lab=fph3}
C {devices/lab_pin.sym} 380 5050 0 0 {name=l334 lab=vprop}
C {devices/lab_pin.sym} 420 5080 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 420 5050 0 1 {name=l336 lab=vss}
T {proportional leg, Kp near 7 GHz/V at tt} 340 5090 0 0 0.15 0.15 {}
T {LATCH} 900 3820 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 900 4050 0 0 {name=MP39 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 4020 0 1 {name=l337 lab=ph3}
C {devices/lab_pin.sym} 880 4050 0 0 {name=l338 lab=ph7}
C {devices/lab_pin.sym} 920 4080 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 920 4050 0 1 {name=l340 lab=vdd}
T {weak latch, the starved driver must flip it} 840 4090 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 4200 0 0 {name=MN47 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 4170 0 1 {name=l341 lab=ph3}
C {devices/lab_pin.sym} 880 4200 0 0 {name=l342 lab=ph7}
C {devices/lab_pin.sym} 920 4230 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 920 4200 0 1 {name=l344 lab=vss}
T {weak latch, the starved driver must flip it} 840 4240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 4050 0 0 {name=MP40 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 4020 0 1 {name=l345 lab=ph7}
C {devices/lab_pin.sym} 1280 4050 0 0 {name=l346 lab=ph3}
C {devices/lab_pin.sym} 1320 4080 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1320 4050 0 1 {name=l348 lab=vdd}
T {weak latch, the starved driver must flip it} 1240 4090 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 4200 0 0 {name=MN48 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1320 4170 0 1 {name=l349 lab=ph7}
C {devices/lab_pin.sym} 1280 4200 0 0 {name=l350 lab=ph3}
C {devices/lab_pin.sym} 1320 4230 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1320 4200 0 1 {name=l352 lab=vss}
T {weak latch, the starved driver must flip it} 1240 4240 0 0 0.15 0.15 {}
T {START} 1800 -420 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1800 -300 0 0 {name=MP41 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l353 lab=startb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l354 lab=start}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l356 lab=vdd}
T {local start inverter} 1740 -260 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 -150 0 0 {name=MN49 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l357 lab=startb}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l358 lab=start}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l360 lab=vss}
T {local start inverter} 1740 -110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 50 0 0 {name=MP42 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l361 lab=ph0}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l362 lab=startb}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l364 lab=vdd}
T {pulls ph0 high during start} 1740 90 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 200 0 0 {name=MN50 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l365 lab=ph0}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l366 lab=vss}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l368 lab=vss}
T {gate off, equal load on every phase} 1740 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 370 0 0 {name=MP43 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l369 lab=ph1}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l372 lab=vdd}
T {gate off, equal load on every phase} 1740 410 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 520 0 0 {name=MN51 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l373 lab=ph1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l374 lab=vss}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l376 lab=vss}
T {gate off, equal load on every phase} 1740 560 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 690 0 0 {name=MP44 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l377 lab=ph2}
C {devices/lab_pin.sym} 1780 690 0 0 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l380 lab=vdd}
T {gate off, equal load on every phase} 1740 730 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 840 0 0 {name=MN52 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l381 lab=ph2}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1820 840 0 1 {name=l384 lab=vss}
T {gate off, equal load on every phase} 1740 880 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1010 0 0 {name=MP45 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l385 lab=ph3}
C {devices/lab_pin.sym} 1780 1010 0 0 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l388 lab=vdd}
T {gate off, equal load on every phase} 1740 1050 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 1160 0 0 {name=MN53 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l389 lab=ph3}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l390 lab=vss}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 1820 1160 0 1 {name=l392 lab=vss}
T {gate off, equal load on every phase} 1740 1200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1330 0 0 {name=MP46 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l393 lab=ph4}
C {devices/lab_pin.sym} 1780 1330 0 0 {name=l394 lab=vdd}
C {devices/lab_pin.sym} 1820 1360 0 1 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l396 lab=vdd}
T {gate off, equal load on every phase} 1740 1370 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 1480 0 0 {name=MN54 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1450 0 1 {name=l397 lab=ph4}
C {devices/lab_pin.sym} 1780 1480 0 0 {name=l398 lab=start}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1820 1480 0 1 {name=l400 lab=vss}
T {pulls ph4 low during start} 1740 1520 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1650 0 0 {name=MP47 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l401 lab=ph5}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l404 lab=vdd}
T {gate off, equal load on every phase} 1740 1690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 1800 0 0 {name=MN55 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l405 lab=ph5}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l406 lab=vss}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l408 lab=vss}
T {gate off, equal load on every phase} 1740 1840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1970 0 0 {name=MP48 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 1940 0 1 {name=l409 lab=ph6}
C {devices/lab_pin.sym} 1780 1970 0 0 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l412 lab=vdd}
T {gate off, equal load on every phase} 1740 2010 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2120 0 0 {name=MN56 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 2090 0 1 {name=l413 lab=ph6}
C {devices/lab_pin.sym} 1780 2120 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1820 2120 0 1 {name=l416 lab=vss}
T {gate off, equal load on every phase} 1740 2160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 2290 0 0 {name=MP49 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 2260 0 1 {name=l417 lab=ph7}
C {devices/lab_pin.sym} 1780 2290 0 0 {name=l418 lab=vdd}
C {devices/lab_pin.sym} 1820 2320 0 1 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 1820 2290 0 1 {name=l420 lab=vdd}
T {gate off, equal load on every phase} 1740 2330 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2440 0 0 {name=MN57 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 2410 0 1 {name=l421 lab=ph7}
C {devices/lab_pin.sym} 1780 2440 0 0 {name=l422 lab=vss}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l423 lab=vss}
C {devices/lab_pin.sym} 1820 2440 0 1 {name=l424 lab=vss}
T {gate off, equal load on every phase} 1740 2480 0 0 0.15 0.15 {}

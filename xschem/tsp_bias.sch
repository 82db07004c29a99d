v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -340 0 0 {name=p3 lab=div_sel1}
C {devices/ipin.sym} -900 -310 0 0 {name=p4 lab=div_sel0}
C {devices/opin.sym} -900 -280 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -900 -250 0 0 {name=p6 lab=pbias}
C {devices/opin.sym} -900 -220 0 0 {name=p7 lab=nint}
C {devices/opin.sym} -900 -190 0 0 {name=p8 lab=vcm}
C {devices/opin.sym} -900 -160 0 0 {name=p9 lab=vu}
C {devices/opin.sym} -900 -130 0 0 {name=p10 lab=vd}
C {devices/opin.sym} -900 -100 0 0 {name=p11 lab=kn}
C {devices/opin.sym} -900 -70 0 0 {name=p12 lab=kp}
T {BETA MULTIPLIER} -480 -560 0 0 0.15 0.15 {}
T {START-UP} 480 -560 0 0 0.15 0.15 {}
T {NINT MIRROR} 1440 -560 0 0 0.15 0.15 {}
T {VCM DIVIDER AND VU VD LADDER} 2720 -560 0 0 0.15 0.15 {}
T {KEEPER REFERENCE} 4640 -560 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -480 -400 0 0 {name=MP3 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -460 -430 0 1 {name=l11 lab=nbias}
C {devices/lab_pin.sym} -500 -400 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} -460 -370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -460 -400 0 1 {name=l14 lab=vdd}
T {reference copy, feeds the nbias diode} -410 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 -400 0 0 {name=MP4 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l18 lab=vdd}
T {pbias reference itself, 10 uA at tt} 70 -440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -480 -200 0 0 {name=MN1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -460 -230 0 1 {name=l19 lab=nbias}
C {devices/lab_pin.sym} -500 -200 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} -460 -170 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -460 -200 0 1 {name=l22 lab=vss}
T {nbias reference itself, 10 uA at tt} -410 -240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 -200 0 0 {name=MN2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l23 lab=pbias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l25 lab=degen}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l26 lab=vss}
T {K = 4 against MN1, sets dVgs across R1} 70 -240 0 0 0.15 0.15 {}
C {asap7/res.sym} 0 -60 0 0 {name=R1 value=7.45k}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l27 lab=degen}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l28 lab=vss}
T {sets 10 uA at tt with K = 4} 50 -100 0 0 0.15 0.15 {}
C {asap7/cap.sym} -480 0 0 0 {name=C1 value=0.3p}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l29 lab=nbias}
C {devices/lab_pin.sym} -480 30 0 1 {name=l30 lab=vss}
T {small enough for start-up in 200 ns, holds nbias against gate kicks} -430 -40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 100 0 0 {name=C2 value=0.3p}
C {devices/lab_pin.sym} 0 70 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 0 130 0 1 {name=l32 lab=pbias}
T {small enough for start-up in 200 ns, absorbs leg switching} 50 60 0 0 0.15 0.15 {}
C {asap7/res.sym} 480 -400 0 0 {name=R2 value=1meg}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l34 lab=kick}
T {weak pull-up, 0.7 uA static} 530 -440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 480 -250 0 0 {name=MN5 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l35 lab=kick}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l38 lab=vss}
T {releases the kick once nbias carries current} 550 -290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 480 -100 0 0 {name=MN6 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l40 lab=kick}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l42 lab=vss}
T {pulls pbias down from the zero-current state} 550 -140 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1280 -400 0 0 {name=MP10 model=pmos_lvt l=40n nfin=30}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l43 lab=nint}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l46 lab=vdd}
T {base leg, 12 of N, 5 uA a fin} 1350 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1760 -400 0 0 {name=MP11 model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l47 lab=nint}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l48 lab=gate0}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l50 lab=vdd}
T {div_sel0 leg, 2 of N} 1830 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2240 -400 0 0 {name=MP12 model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l51 lab=nint}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l52 lab=gate1}
C {devices/lab_pin.sym} 2260 -370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l54 lab=vdd}
T {div_sel1 leg, 4 of N} 2310 -440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1760 -200 0 0 {name=MN11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l56 lab=div_sel0}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l57 lab=gate0}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l58 lab=vss}
T {passes pbias to the leg gate, no DC current} 1830 -240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1760 -100 0 0 {name=MP13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1780 -130 0 1 {name=l59 lab=gate0}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l60 lab=div_sel0}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l62 lab=vdd}
T {parks the leg gate at vdd} 1830 -140 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2240 -200 0 0 {name=MN12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l63 lab=pbias}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l64 lab=div_sel1}
C {devices/lab_pin.sym} 2260 -170 0 1 {name=l65 lab=gate1}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l66 lab=vss}
T {passes pbias to the leg gate, no DC current} 2310 -240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2240 -100 0 0 {name=MP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l67 lab=gate1}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l68 lab=div_sel1}
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2260 -100 0 1 {name=l70 lab=vdd}
T {parks the leg gate at vdd} 2310 -140 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1280 -200 0 0 {name=MN10 model=nmos_lvt l=40n nfin=29}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l71 lab=nint}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l72 lab=nint}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l74 lab=vss}
T {29 fins against 30 + 5 + 10 leg fins, so a 2-fin copy carries 13.8 uA N/16 and the cell's sink, whose steering gate drops 80 to 105 mV, still delivers 11 uA at ss} 1350 -240 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1280 0 0 0 {name=C3 value=1p}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l75 lab=nint}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l76 lab=vss}
T {holds nint against pump gate kicks} 1330 -40 0 0 0.15 0.15 {}
C {asap7/res.sym} 2720 -400 0 0 {name=R3 value=16k}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l78 lab=vcm}
T {8 kohm Thevenin source at tt} 2770 -440 0 0 0.15 0.15 {}
C {asap7/res.sym} 2720 -300 0 0 {name=R4 value=16k}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l79 lab=vcm}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l80 lab=vss}
T {8 kohm Thevenin source at tt} 2770 -340 0 0 0.15 0.15 {}
C {asap7/cap.sym} 3040 -400 0 0 {name=C4 value=2.5p}
C {devices/lab_pin.sym} 3040 -430 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3040 -370 0 1 {name=l82 lab=vcm}
T {half the 5 pF bypass, to vdd so vcm tracks VDD/2} 3090 -440 0 0 0.15 0.15 {}
C {asap7/cap.sym} 3040 -300 0 0 {name=C5 value=2.5p}
C {devices/lab_pin.sym} 3040 -330 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 3040 -270 0 1 {name=l84 lab=vss}
T {other half of the bypass} 3090 -340 0 0 0.15 0.15 {}
C {asap7/res.sym} 3680 -400 0 0 {name=R5 value=17.2k}
C {devices/lab_pin.sym} 3680 -430 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3680 -370 0 1 {name=l86 lab=vu}
T {top 43%, vu at 0.57 VDD, inside the cells' linear span with the comparator's 3-sigma offset} 3730 -440 0 0 0.15 0.15 {}
C {asap7/res.sym} 3680 -300 0 0 {name=R6 value=5.6k}
C {devices/lab_pin.sym} 3680 -330 0 1 {name=l87 lab=vu}
C {devices/lab_pin.sym} 3680 -270 0 1 {name=l88 lab=vd}
T {middle 14%, sets the band overlap} 3730 -340 0 0 0.15 0.15 {}
C {asap7/res.sym} 3680 -200 0 0 {name=R7 value=17.2k}
C {devices/lab_pin.sym} 3680 -230 0 1 {name=l89 lab=vd}
C {devices/lab_pin.sym} 3680 -170 0 1 {name=l90 lab=vss}
T {bottom 43%, vd at 0.43 VDD} 3730 -240 0 0 0.15 0.15 {}
C {asap7/cap.sym} 4160 -400 0 0 {name=C6 value=1p}
C {devices/lab_pin.sym} 4160 -430 0 1 {name=l91 lab=vu}
C {devices/lab_pin.sym} 4160 -370 0 1 {name=l92 lab=vss}
T {absorbs comparator kickback} 4210 -440 0 0 0.15 0.15 {}
C {asap7/cap.sym} 4160 -200 0 0 {name=C7 value=1p}
C {devices/lab_pin.sym} 4160 -230 0 1 {name=l93 lab=vd}
C {devices/lab_pin.sym} 4160 -170 0 1 {name=l94 lab=vss}
T {absorbs comparator kickback} 4210 -240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4640 -400 0 0 {name=MN20 model=nmos_lvt l=4u nfin=1}
C {devices/lab_pin.sym} 4660 -430 0 1 {name=l95 lab=kp}
C {devices/lab_pin.sym} 4620 -400 0 0 {name=l96 lab=nbias}
C {devices/lab_pin.sym} 4660 -370 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 4660 -400 0 1 {name=l98 lab=vss}
T {long nbias copy, about 65 nA at tt} 4710 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5120 -400 0 0 {name=MP20 model=pmos_lvt l=1u nfin=6}
C {devices/lab_pin.sym} 5140 -430 0 1 {name=l99 lab=kp}
C {devices/lab_pin.sym} 5100 -400 0 0 {name=l100 lab=kp}
C {devices/lab_pin.sym} 5140 -370 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 5140 -400 0 1 {name=l102 lab=vdd}
T {kp diode of six 1 um fins, so that a 1 um fin copy carries about 10 nA} 5190 -440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4640 -200 0 0 {name=MP21 model=pmos_lvt l=1u nfin=1}
C {devices/lab_pin.sym} 4660 -230 0 1 {name=l103 lab=kn}
C {devices/lab_pin.sym} 4620 -200 0 0 {name=l104 lab=kp}
C {devices/lab_pin.sym} 4660 -170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 4660 -200 0 1 {name=l106 lab=vdd}
T {one kp fin's copy into kn, so that the cells' kn copies carry the kp copies' current} 4710 -240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5120 -200 0 0 {name=MN21 model=nmos_lvt l=1u nfin=1}
C {devices/lab_pin.sym} 5140 -230 0 1 {name=l107 lab=kn}
C {devices/lab_pin.sym} 5100 -200 0 0 {name=l108 lab=kn}
C {devices/lab_pin.sym} 5140 -170 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 5140 -200 0 1 {name=l110 lab=vss}
T {kn diode, the unit of the cells' keeper tails, line bleeds and down keeper bleed} 5190 -240 0 0 0.15 0.15 {}

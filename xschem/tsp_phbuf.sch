v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -110 0 0 {name=p4 lab=out}
T {INPUT STAGE} -100 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -100 -60 0 0 {name=MP1A model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l1 lab=m1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l4 lab=vdd}
T {three 1-fin devices a side, the 3 fins of a kit INVx1 that the ring is designed against, each with its own offset} -30 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -100 60 0 0 {name=MN1A model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -80 30 0 1 {name=l5 lab=m1}
C {devices/lab_pin.sym} -120 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -80 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 60 0 1 {name=l8 lab=vss}
T {three 1-fin devices a side, the 3 fins of a kit INVx1 that the ring is designed against, each with its own offset} -30 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 100 -60 0 0 {name=MP1B model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l9 lab=m1}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l12 lab=vdd}
T {copy of the first, averages mismatch} 170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 100 60 0 0 {name=MN1B model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l13 lab=m1}
C {devices/lab_pin.sym} 80 60 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 120 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l16 lab=vss}
T {copy of the first, averages mismatch} 170 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 -60 0 0 {name=MP1C model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l17 lab=m1}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l20 lab=vdd}
T {copy of the first, averages mismatch} 370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 60 0 0 {name=MN1C model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l21 lab=m1}
C {devices/lab_pin.sym} 280 60 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 320 90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l24 lab=vss}
T {copy of the first, averages mismatch} 370 20 0 0 0.15 0.15 {}
T {SECOND STAGE} 700 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 700 -60 0 0 {name=MP2A model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l25 lab=m2}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l28 lab=vdd}
T {fanout 3 keeps the input stage fast, three in parallel average their offsets} 770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 700 60 0 0 {name=MN2A model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l29 lab=m2}
C {devices/lab_pin.sym} 680 60 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 720 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l32 lab=vss}
T {fanout 3 keeps the input stage fast, three in parallel average their offsets} 770 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 -60 0 0 {name=MP2B model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l33 lab=m2}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l36 lab=vdd}
T {copy of the first, averages mismatch} 970 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 60 0 0 {name=MN2B model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l37 lab=m2}
C {devices/lab_pin.sym} 880 60 0 0 {name=l38 lab=m1}
C {devices/lab_pin.sym} 920 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l40 lab=vss}
T {copy of the first, averages mismatch} 970 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 -60 0 0 {name=MP2C model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l41 lab=m2}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l42 lab=m1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l44 lab=vdd}
T {copy of the first, averages mismatch} 1170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 60 0 0 {name=MN2C model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l45 lab=m2}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l46 lab=m1}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l48 lab=vss}
T {copy of the first, averages mismatch} 1170 20 0 0 0.15 0.15 {}
T {THIRD STAGE} 1500 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 -60 0 0 {name=MP3A model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l49 lab=m3}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l50 lab=m2}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l52 lab=vdd}
T {fanout 2.7, two in parallel} 1570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 60 0 0 {name=MN3A model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l53 lab=m3}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l54 lab=m2}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l56 lab=vss}
T {fanout 2.7, two in parallel} 1570 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1700 -60 0 0 {name=MP3B model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l57 lab=m3}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l58 lab=m2}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l60 lab=vdd}
T {copy of the first, averages mismatch} 1770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1700 60 0 0 {name=MN3B model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l61 lab=m3}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l62 lab=m2}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l64 lab=vss}
T {copy of the first, averages mismatch} 1770 20 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 2100 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 -60 0 0 {name=MP4A model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l66 lab=m3}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l68 lab=vdd}
T {four in parallel into one spine segment, equal fins a side in every stage} 2170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 60 0 0 {name=MN4A model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l70 lab=m3}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l72 lab=vss}
T {four in parallel into one spine segment, equal fins a side in every stage} 2170 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2300 -60 0 0 {name=MP4B model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l74 lab=m3}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l76 lab=vdd}
T {copy of the first, averages mismatch} 2370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2300 60 0 0 {name=MN4B model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l78 lab=m3}
C {devices/lab_pin.sym} 2320 90 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l80 lab=vss}
T {copy of the first, averages mismatch} 2370 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2500 -60 0 0 {name=MP4C model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l82 lab=m3}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l84 lab=vdd}
T {copy of the first, averages mismatch} 2570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2500 60 0 0 {name=MN4C model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l86 lab=m3}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l88 lab=vss}
T {copy of the first, averages mismatch} 2570 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2700 -60 0 0 {name=MP4D model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l90 lab=m3}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l92 lab=vdd}
T {copy of the first, averages mismatch} 2770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2700 60 0 0 {name=MN4D model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l94 lab=m3}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l96 lab=vss}
T {copy of the first, averages mismatch} 2770 20 0 0 0.15 0.15 {}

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
C {devices/opin.sym} -600 -80 0 0 {name=p5 lab=lane}
T {SEGMENT, 150 um IN THREE PI SECTIONS} -300 -260 0 0 0.15 0.15 {}
C {asap7/res.sym} -300 -150 0 0 {name=R1 value="100"}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} -300 -120 0 1 {name=l7 lab=wire1}
T {a third of 300 ohm} -250 -190 0 0 0.15 0.15 {}
C {asap7/res.sym} -150 -150 0 0 {name=R2 value="100"}
C {devices/lab_pin.sym} -150 -180 0 1 {name=l8 lab=wire1}
C {devices/lab_pin.sym} -150 -120 0 1 {name=l9 lab=wire2}
T {a third of 300 ohm} -100 -190 0 0 0.15 0.15 {}
C {asap7/res.sym} 0 -150 0 0 {name=R3 value="100"}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l10 lab=wire2}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l11 lab=inner}
T {a third of 300 ohm} 50 -190 0 0 0.15 0.15 {}
C {asap7/cap.sym} -300 0 0 0 {name=C1 value="5f*kwire"}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l12 lab=in}
C {devices/lab_pin.sym} -300 30 0 1 {name=l13 lab=vss}
T {end half-section, 5 fF times kwire} -250 -40 0 0 0.15 0.15 {}
C {asap7/cap.sym} -150 0 0 0 {name=C2 value="10f*kwire"}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l14 lab=wire1}
C {devices/lab_pin.sym} -150 30 0 1 {name=l15 lab=vss}
T {two half-sections, 10 fF times kwire} -100 -40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 0 0 0 {name=C3 value="10f*kwire"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l16 lab=wire2}
C {devices/lab_pin.sym} 0 30 0 1 {name=l17 lab=vss}
T {two half-sections, 10 fF times kwire} 50 -40 0 0 0.15 0.15 {}
C {asap7/cap.sym} 150 0 0 0 {name=C4 value="5f*kwire"}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l18 lab=inner}
C {devices/lab_pin.sym} 150 30 0 1 {name=l19 lab=vss}
T {end half-section, 5 fF times kwire} 200 -40 0 0 0.15 0.15 {}
T {REPEATER, FOUR PARALLEL BUFFERS} 500 -260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 500 -60 0 0 {name=MPA0 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l20 lab=mid0}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l21 lab=inner}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l23 lab=vdd}
T {p5 n4 balances this stage alone, so the duty holds along the spine} 570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 500 60 0 0 {name=MNA0 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 520 30 0 1 {name=l24 lab=mid0}
C {devices/lab_pin.sym} 480 60 0 0 {name=l25 lab=inner}
C {devices/lab_pin.sym} 520 90 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 60 0 1 {name=l27 lab=vss}
T {p5 n4 balances this stage alone, so the duty holds along the spine} 570 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 700 -60 0 0 {name=MPO0 model=pmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l28 lab=out}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l29 lab=mid0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l31 lab=vdd}
T {a quarter of the drive for the next segment, p13 n10 keeps rise and fall delay equal over corners} 770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 700 60 0 0 {name=MNO0 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 720 30 0 1 {name=l32 lab=out}
C {devices/lab_pin.sym} 680 60 0 0 {name=l33 lab=mid0}
C {devices/lab_pin.sym} 720 90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l35 lab=vss}
T {a quarter of the drive for the next segment, p13 n10 keeps rise and fall delay equal over corners} 770 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 -60 0 0 {name=MPL0 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l36 lab=lane}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l37 lab=mid0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l39 lab=vdd}
T {a quarter of the drive for the 10 fF lane, apart from the spine, 11 ps edges at tt} 970 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 60 0 0 {name=MNL0 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l40 lab=lane}
C {devices/lab_pin.sym} 880 60 0 0 {name=l41 lab=mid0}
C {devices/lab_pin.sym} 920 90 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l43 lab=vss}
T {a quarter of the drive for the 10 fF lane, apart from the spine, 11 ps edges at tt} 970 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 -60 0 0 {name=MPA1 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l44 lab=mid1}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l45 lab=inner}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l47 lab=vdd}
T {copy 1 of the instance-0 size, averages mismatch} 1170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 60 0 0 {name=MNA1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l48 lab=mid1}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l49 lab=inner}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l51 lab=vss}
T {copy 1 of the instance-0 size, averages mismatch} 1170 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 -60 0 0 {name=MPO1 model=pmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l52 lab=out}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l53 lab=mid1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l55 lab=vdd}
T {copy 1 of the instance-0 size, averages mismatch} 1370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 60 0 0 {name=MNO1 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l56 lab=out}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l57 lab=mid1}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l59 lab=vss}
T {copy 1 of the instance-0 size, averages mismatch} 1370 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 -60 0 0 {name=MPL1 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l60 lab=lane}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l61 lab=mid1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l63 lab=vdd}
T {copy 1 of the instance-0 size, averages mismatch} 1570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 60 0 0 {name=MNL1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l64 lab=lane}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l65 lab=mid1}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l67 lab=vss}
T {copy 1 of the instance-0 size, averages mismatch} 1570 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1700 -60 0 0 {name=MPA2 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l68 lab=mid2}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l69 lab=inner}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l71 lab=vdd}
T {copy 2 of the instance-0 size, averages mismatch} 1770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1700 60 0 0 {name=MNA2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l72 lab=mid2}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l73 lab=inner}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l75 lab=vss}
T {copy 2 of the instance-0 size, averages mismatch} 1770 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1900 -60 0 0 {name=MPO2 model=pmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l76 lab=out}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l77 lab=mid2}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l79 lab=vdd}
T {copy 2 of the instance-0 size, averages mismatch} 1970 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1900 60 0 0 {name=MNO2 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l80 lab=out}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l81 lab=mid2}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l83 lab=vss}
T {copy 2 of the instance-0 size, averages mismatch} 1970 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 -60 0 0 {name=MPL2 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l84 lab=lane}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l85 lab=mid2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l87 lab=vdd}
T {copy 2 of the instance-0 size, averages mismatch} 2170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 60 0 0 {name=MNL2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l88 lab=lane}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l89 lab=mid2}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l91 lab=vss}
T {copy 2 of the instance-0 size, averages mismatch} 2170 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2300 -60 0 0 {name=MPA3 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l92 lab=mid3}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l93 lab=inner}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l95 lab=vdd}
T {copy 3 of the instance-0 size, averages mismatch} 2370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2300 60 0 0 {name=MNA3 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l96 lab=mid3}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l97 lab=inner}
C {devices/lab_pin.sym} 2320 90 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l99 lab=vss}
T {copy 3 of the instance-0 size, averages mismatch} 2370 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2500 -60 0 0 {name=MPO3 model=pmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l100 lab=out}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l101 lab=mid3}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l103 lab=vdd}
T {copy 3 of the instance-0 size, averages mismatch} 2570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2500 60 0 0 {name=MNO3 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l104 lab=out}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l105 lab=mid3}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l107 lab=vss}
T {copy 3 of the instance-0 size, averages mismatch} 2570 20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2700 -60 0 0 {name=MPL3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l108 lab=lane}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l109 lab=mid3}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l111 lab=vdd}
T {copy 3 of the instance-0 size, averages mismatch} 2770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2700 60 0 0 {name=MNL3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l112 lab=lane}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l113 lab=mid3}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l115 lab=vss}
T {copy 3 of the instance-0 size, averages mismatch} 2770 20 0 0 0.15 0.15 {}

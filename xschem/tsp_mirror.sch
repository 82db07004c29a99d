v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -340 0 0 {name=p3 lab=isum}
C {devices/ipin.sym} -900 -310 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -900 -280 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -900 -250 0 0 {name=p6 lab=vbn}
T {SUMMING DIODE} -300 -420 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} -200 -300 0 0 {name=MP1 model=pmos_lvt l=40n nfin=56}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=isum}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {keeps isum between 0.25 and 0.5 V from 45 to 195 uA at every corner} -260 -260 0 0 0.15 0.15 {}
C {asap7/res.sym} 200 -300 0 0 {name=R1 value=1k}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l5 lab=isum}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l6 lab=vbp}
T {gate feed, no DC drop, damps ring kickback} 140 -260 0 0 0.15 0.15 {}
T {BASE CURRENT} -300 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} -200 0 0 0 {name=MN1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l7 lab=isum}
C {devices/lab_pin.sym} -220 0 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} -180 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l10 lab=vss}
T {nbias reference copy, 10 uA of the 40 uA base} -260 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 0 0 0 {name=MN2 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 lab=isum}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=nbias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l14 lab=vss}
T {nbias reference copy, 10 uA of the 40 uA base} 140 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MN3 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=isum}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vss}
T {nbias reference copy, 10 uA of the 40 uA base} 540 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MN4 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=isum}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
T {nbias reference copy, 10 uA of the 40 uA base} 940 40 0 0 0.15 0.15 {}
T {VBN BRANCH} -300 220 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} -200 300 0 0 {name=MP2 model=pmos_lvt l=40n nfin=14}
C {devices/lab_pin.sym} -180 270 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} -220 300 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} -180 330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -180 300 0 1 {name=l26 lab=vdd}
T {quarter copy of isum, keeps the vbn branch cheap} -260 340 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 300 0 0 {name=MN5 model=nmos_lvt l=40n nfin=7}
C {devices/lab_pin.sym} 220 270 0 1 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l30 lab=vss}
T {footer reference diode} 140 340 0 0 0.15 0.15 {}

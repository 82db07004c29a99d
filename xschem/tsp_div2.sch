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
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=q}
C {devices/opin.sym} -600 -150 0 0 {name=p6 lab=qb}
T {CLOCK BUFFER} -300 -200 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -300 -50 0 0 {name=MPC1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l7 lab=ckb}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l10 lab=vdd}
T {input load of one INVx1, like the dummy loads of the other phases} -240 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -300 50 0 0 {name=MNC1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -280 20 0 1 {name=l11 lab=ckb}
C {devices/lab_pin.sym} -320 50 0 0 {name=l12 lab=ck}
C {devices/lab_pin.sym} -280 80 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -280 50 0 1 {name=l14 lab=vss}
T {input load of one INVx1, like the dummy loads of the other phases} -240 5 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -300 250 0 0 {name=MPC2 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} -280 220 0 1 {name=l15 lab=cki}
C {devices/lab_pin.sym} -320 250 0 0 {name=l16 lab=ckb}
C {devices/lab_pin.sym} -280 280 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -280 250 0 1 {name=l18 lab=vdd}
T {drives the 13 clock fins of the flop} -240 205 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -300 350 0 0 {name=MNC2 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} -280 320 0 1 {name=l19 lab=cki}
C {devices/lab_pin.sym} -320 350 0 0 {name=l20 lab=ckb}
C {devices/lab_pin.sym} -280 380 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -280 350 0 1 {name=l22 lab=vss}
T {drives the 13 clock fins of the flop} -240 305 0 0 0.15 0.15 {}
T {TOGGLE FLOP} 0 -200 0 0 0.2 0.2 {}
T {stage 1 samples t, so t toggles on every rising ck} 0 -160 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 -50 0 0 {name=MP1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l23 lab=a}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l24 lab=t}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l26 lab=vdd}
T {stage 1 pull-up, data} 60 -95 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 50 0 0 {name=MP2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 20 0 1 {name=l27 lab=n1}
C {devices/lab_pin.sym} -20 50 0 0 {name=l28 lab=cki}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=a}
C {devices/lab_pin.sym} 20 50 0 1 {name=l30 lab=vdd}
T {stage 1 pull-up, clock} 60 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 150 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 120 0 1 {name=l31 lab=n1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l32 lab=t}
C {devices/lab_pin.sym} 20 180 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l34 lab=vss}
T {stage 1 pull-down, only n1 load} 60 105 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 -50 0 0 {name=MP3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l36 lab=rst}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l38 lab=vdd}
T {reset cut of the precharge, same width so the precharge stays fast} 360 -95 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 50 0 0 {name=MP4 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 20 0 1 {name=l39 lab=n2}
C {devices/lab_pin.sym} 280 50 0 0 {name=l40 lab=cki}
C {devices/lab_pin.sym} 320 80 0 1 {name=l41 lab=b}
C {devices/lab_pin.sym} 320 50 0 1 {name=l42 lab=vdd}
T {precharge, two in series} 360 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 350 0 0 {name=MN4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 320 0 1 {name=l43 lab=n2}
C {devices/lab_pin.sym} 280 350 0 0 {name=l44 lab=rst}
C {devices/lab_pin.sym} 320 380 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 350 0 1 {name=l46 lab=vss}
T {holds n2 low in reset, static} 360 305 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 150 0 0 {name=MN2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 120 0 1 {name=l47 lab=n2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l48 lab=n1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l49 lab=c}
C {devices/lab_pin.sym} 320 150 0 1 {name=l50 lab=vss}
T {evaluate, data} 360 105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 250 0 0 {name=MN3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 220 0 1 {name=l51 lab=c}
C {devices/lab_pin.sym} 280 250 0 0 {name=l52 lab=cki}
C {devices/lab_pin.sym} 320 280 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l54 lab=vss}
T {evaluate, clock} 360 205 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 50 0 0 {name=MP6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 20 0 1 {name=l55 lab=t}
C {devices/lab_pin.sym} 580 50 0 0 {name=l56 lab=n2}
C {devices/lab_pin.sym} 620 80 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 50 0 1 {name=l58 lab=vdd}
T {output pull-up, sets the rising output edge} 660 5 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 150 0 0 {name=MN5 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 120 0 1 {name=l59 lab=t}
C {devices/lab_pin.sym} 580 150 0 0 {name=l60 lab=n2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l61 lab=f}
C {devices/lab_pin.sym} 620 150 0 1 {name=l62 lab=vss}
T {output pull-down, data} 660 105 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 250 0 0 {name=MN6 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 220 0 1 {name=l63 lab=f}
C {devices/lab_pin.sym} 580 250 0 0 {name=l64 lab=cki}
C {devices/lab_pin.sym} 620 280 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l66 lab=vss}
T {output pull-down, clock} 660 205 0 0 0.15 0.15 {}
T {OUTPUT BUFFERS} 1000 -200 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1000 -50 0 0 {name=MP7 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l67 lab=q}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l68 lab=t}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l70 lab=vdd}
T {drives qb and the divm clock input} 1060 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 50 0 0 {name=MN7 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 980 50 0 0 {name=l72 lab=t}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l74 lab=vss}
T {drives qb and the divm clock input} 1060 5 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1300 -50 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l75 lab=qb}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l76 lab=q}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l78 lab=vdd}
T {qb, light load} 1360 -95 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 50 0 0 {name=MN8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l80 lab=q}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l82 lab=vss}
T {qb, light load} 1360 5 0 0 0.15 0.15 {}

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
T {keeps isum between 0.31 and 0.49 V at every band end, at both ends of the temperature and supply ranges} -260 -260 0 0 0.15 0.15 {}
C {asap7/res.sym} 200 -300 0 0 {name=R1 value=1k}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l5 lab=isum}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l6 lab=vbp}
T {gate feed, no DC drop, damps ring kickback} 140 -260 0 0 0.15 0.15 {}
T {BASE CURRENT} -300 -80 0 0 0.3 0.3 {}
T {A Vgs/R reference: MN1's gate-source voltage across R2 sets the current, which falls with temperature where a beta multiplier's rises} -300 -60 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -200 0 0 0 {name=MN1 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} -180 -30 0 1 {name=lMN1d lab=rg}
C {devices/lab_pin.sym} -220 0 0 0 {name=lMN1g lab=rs}
C {devices/lab_pin.sym} -180 30 0 1 {name=lMN1s lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=lMN1b lab=vss}
T {sets Vgs across R2, 16 fins keep it in weak inversion, about 0.25 V at 10 uA} -260 40 0 0 0.15 0.15 {}
C {asap7/res.sym} 200 0 0 0 {name=R2 value=25k}
C {devices/lab_pin.sym} 200 -30 0 1 {name=lR2a lab=rs}
C {devices/lab_pin.sym} 200 30 0 1 {name=lR2b lab=vss}
T {about 10 uA at tt, 25 kohm against MN1's Vgs} 140 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MN2 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMN2d lab=rp}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMN2g lab=rg}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMN2s lab=rs}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMN2b lab=vss}
T {follower that closes the loop, feeds R2} 540 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 0 0 0 {name=MP3 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMP3d lab=rp}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMP3g lab=rp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMP3s lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMP3b lab=vdd}
T {diode of the reference current, 8 fins for headroom at 0.665 V} 940 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 0 0 0 {name=MP4 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lMP4d lab=rg}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lMP4g lab=rp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lMP4s lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lMP4b lab=vdd}
T {returns the reference current to MN1} 1340 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 0 0 0 {name=MN6 model=nmos_lvt l=200n nfin=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lMN6d lab=rp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lMN6g lab=nbias}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lMN6s lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lMN6b lab=vss}
T {start-up: pulls rp low from the zero-current state once nbias is up, about 0.3 uA} 1740 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -200 150 0 0 {name=MP5 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -180 120 0 1 {name=lMP5d lab=nb}
C {devices/lab_pin.sym} -220 150 0 0 {name=lMP5g lab=rp}
C {devices/lab_pin.sym} -180 180 0 1 {name=lMP5s lab=vdd}
C {devices/lab_pin.sym} -180 150 0 1 {name=lMP5b lab=vdd}
T {copy of the reference into the base diode} -260 190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 150 0 0 {name=MN7 model=nmos_lvt l=200n nfin=4}
C {devices/lab_pin.sym} 220 120 0 1 {name=lMN7d lab=nb}
C {devices/lab_pin.sym} 180 150 0 0 {name=lMN7g lab=nb}
C {devices/lab_pin.sym} 220 180 0 1 {name=lMN7s lab=vss}
C {devices/lab_pin.sym} 220 150 0 1 {name=lMN7b lab=vss}
T {base diode, long so that the copy follows it at isum's higher drain voltage} 140 190 0 0 0.15 0.15 {}
C {asap7/cap.sym} 600 150 0 0 {name=C1 value=1p}
C {devices/lab_pin.sym} 600 120 0 1 {name=lC1a lab=nb}
C {devices/lab_pin.sym} 600 180 0 1 {name=lC1b lab=vss}
T {holds the base diode against the ring's kickback and filters the reference's noise} 540 190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 150 0 0 {name=MN8 model=nmos_lvt l=200n nfin=15}
C {devices/lab_pin.sym} 1020 120 0 1 {name=lMN8d lab=isum}
C {devices/lab_pin.sym} 980 150 0 0 {name=lMN8g lab=nb}
C {devices/lab_pin.sym} 1020 180 0 1 {name=lMN8s lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=lMN8b lab=vss}
T {base current, about 43 uA at tt, set with the cells so that the bands cover 3.0 to 4.5 GHz at both temperature ends} 940 190 0 0 0.15 0.15 {}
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

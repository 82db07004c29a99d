v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=out}
T {INPUT STAGE} -100 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} -100 -60 0 0 {name=MP1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l8 lab=vdd}
T {kit INVx1 size, the ring is designed against this load} -30 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -100 60 0 0 {name=MN1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -80 30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} -120 60 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} -80 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 60 0 1 {name=l12 lab=vss}
T {kit INVx1 size, the ring is designed against this load} -30 20 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 300 -160 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 -60 0 0 {name=MP2 model=pmos_lvt l=20n nfin=36}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l16 lab=vdd}
T {fewer fins than MN2 to offset the slow rise of the 3-fin stage, duty within 0.6% of 50} 370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 60 0 0 {name=MN2 model=nmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 280 60 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 320 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l20 lab=vss}
T {15 to 18 ps edges into one spine segment at tt} 370 20 0 0 0.15 0.15 {}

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
T {REPEATER, EIGHT PARALLEL BUFFERS} 500 -260 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 500 -60 0 0 {name=MPA0 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l101 lab=mid0}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l102 lab=inner}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l104 lab=vdd}
T {eight copies that each draw their own offset, so the delay spread falls as 1/sqrt(8)} 570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 500 60 0 0 {name=MNA0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l105 lab=mid0}
C {devices/lab_pin.sym} 480 60 0 0 {name=l106 lab=inner}
C {devices/lab_pin.sym} 520 90 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 520 60 0 1 {name=l108 lab=vss}
C {asap7/pmos_lvt.sym} 700 -60 0 0 {name=MPO0 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l110 lab=mid0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l112 lab=vdd}
T {even p7 n5 and odd p6 n5 sum to p52 n40 for the next segment, rise and fall delay equal over corners} 770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 700 60 0 0 {name=MNO0 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 720 30 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 680 60 0 0 {name=l114 lab=mid0}
C {devices/lab_pin.sym} 720 90 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l116 lab=vss}
C {asap7/pmos_lvt.sym} 900 -60 0 0 {name=MPL0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l117 lab=lane}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l118 lab=mid0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l120 lab=vdd}
T {even p2 n2 and odd p2 n1 sum to p16 n12 for the 10 fF lane, apart from the spine} 970 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 60 0 0 {name=MNL0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l121 lab=lane}
C {devices/lab_pin.sym} 880 60 0 0 {name=l122 lab=mid0}
C {devices/lab_pin.sym} 920 90 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l124 lab=vss}
C {asap7/pmos_lvt.sym} 1100 -60 0 0 {name=MPA1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l125 lab=mid1}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l126 lab=inner}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l128 lab=vdd}
T {even copies p3 n2 and odd p2 n2 sum to p20 n16, which balances this stage alone, so the duty holds along the spine} 1170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 60 0 0 {name=MNA1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l129 lab=mid1}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l130 lab=inner}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l132 lab=vss}
C {asap7/pmos_lvt.sym} 1300 -60 0 0 {name=MPO1 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l133 lab=out}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l134 lab=mid1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l136 lab=vdd}
T {even p7 n5 and odd p6 n5 sum to p52 n40 for the next segment, rise and fall delay equal over corners} 1370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1300 60 0 0 {name=MNO1 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l137 lab=out}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l138 lab=mid1}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l140 lab=vss}
C {asap7/pmos_lvt.sym} 1500 -60 0 0 {name=MPL1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l141 lab=lane}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l142 lab=mid1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l144 lab=vdd}
T {even p2 n2 and odd p2 n1 sum to p16 n12 for the 10 fF lane, apart from the spine} 1570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 60 0 0 {name=MNL1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l145 lab=lane}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l146 lab=mid1}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l148 lab=vss}
C {asap7/pmos_lvt.sym} 1700 -60 0 0 {name=MPA2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l149 lab=mid2}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l150 lab=inner}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l152 lab=vdd}
T {copy 2 of copy 0's size, averages mismatch} 1770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1700 60 0 0 {name=MNA2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l153 lab=mid2}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l154 lab=inner}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l156 lab=vss}
C {asap7/pmos_lvt.sym} 1900 -60 0 0 {name=MPO2 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l157 lab=out}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l158 lab=mid2}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l160 lab=vdd}
C {asap7/nmos_lvt.sym} 1900 60 0 0 {name=MNO2 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l161 lab=out}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l162 lab=mid2}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l164 lab=vss}
C {asap7/pmos_lvt.sym} 2100 -60 0 0 {name=MPL2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l165 lab=lane}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l166 lab=mid2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l168 lab=vdd}
C {asap7/nmos_lvt.sym} 2100 60 0 0 {name=MNL2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l169 lab=lane}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l170 lab=mid2}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l172 lab=vss}
C {asap7/pmos_lvt.sym} 2300 -60 0 0 {name=MPA3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l173 lab=mid3}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l174 lab=inner}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l176 lab=vdd}
T {copy 3 of copy 1's size, averages mismatch} 2370 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2300 60 0 0 {name=MNA3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l177 lab=mid3}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l178 lab=inner}
C {devices/lab_pin.sym} 2320 90 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l180 lab=vss}
C {asap7/pmos_lvt.sym} 2500 -60 0 0 {name=MPO3 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l181 lab=out}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l182 lab=mid3}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l184 lab=vdd}
C {asap7/nmos_lvt.sym} 2500 60 0 0 {name=MNO3 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l185 lab=out}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l186 lab=mid3}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l188 lab=vss}
C {asap7/pmos_lvt.sym} 2700 -60 0 0 {name=MPL3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l189 lab=lane}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l190 lab=mid3}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l192 lab=vdd}
C {asap7/nmos_lvt.sym} 2700 60 0 0 {name=MNL3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l193 lab=lane}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l194 lab=mid3}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l196 lab=vss}
C {asap7/pmos_lvt.sym} 2900 -60 0 0 {name=MPA4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l197 lab=mid4}
C {devices/lab_pin.sym} 2880 -60 0 0 {name=l198 lab=inner}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l200 lab=vdd}
T {copy 4 of copy 0's size, averages mismatch} 2970 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2900 60 0 0 {name=MNA4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l201 lab=mid4}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l202 lab=inner}
C {devices/lab_pin.sym} 2920 90 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l204 lab=vss}
C {asap7/pmos_lvt.sym} 3100 -60 0 0 {name=MPO4 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 3120 -90 0 1 {name=l205 lab=out}
C {devices/lab_pin.sym} 3080 -60 0 0 {name=l206 lab=mid4}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 3120 -60 0 1 {name=l208 lab=vdd}
C {asap7/nmos_lvt.sym} 3100 60 0 0 {name=MNO4 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l209 lab=out}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l210 lab=mid4}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3120 60 0 1 {name=l212 lab=vss}
C {asap7/pmos_lvt.sym} 3300 -60 0 0 {name=MPL4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3320 -90 0 1 {name=l213 lab=lane}
C {devices/lab_pin.sym} 3280 -60 0 0 {name=l214 lab=mid4}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 3320 -60 0 1 {name=l216 lab=vdd}
C {asap7/nmos_lvt.sym} 3300 60 0 0 {name=MNL4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l217 lab=lane}
C {devices/lab_pin.sym} 3280 60 0 0 {name=l218 lab=mid4}
C {devices/lab_pin.sym} 3320 90 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3320 60 0 1 {name=l220 lab=vss}
C {asap7/pmos_lvt.sym} 3500 -60 0 0 {name=MPA5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3520 -90 0 1 {name=l221 lab=mid5}
C {devices/lab_pin.sym} 3480 -60 0 0 {name=l222 lab=inner}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 3520 -60 0 1 {name=l224 lab=vdd}
T {copy 5 of copy 1's size, averages mismatch} 3570 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3500 60 0 0 {name=MNA5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l225 lab=mid5}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l226 lab=inner}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 3520 60 0 1 {name=l228 lab=vss}
C {asap7/pmos_lvt.sym} 3700 -60 0 0 {name=MPO5 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 3720 -90 0 1 {name=l229 lab=out}
C {devices/lab_pin.sym} 3680 -60 0 0 {name=l230 lab=mid5}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 3720 -60 0 1 {name=l232 lab=vdd}
C {asap7/nmos_lvt.sym} 3700 60 0 0 {name=MNO5 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l233 lab=out}
C {devices/lab_pin.sym} 3680 60 0 0 {name=l234 lab=mid5}
C {devices/lab_pin.sym} 3720 90 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 3720 60 0 1 {name=l236 lab=vss}
C {asap7/pmos_lvt.sym} 3900 -60 0 0 {name=MPL5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3920 -90 0 1 {name=l237 lab=lane}
C {devices/lab_pin.sym} 3880 -60 0 0 {name=l238 lab=mid5}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 3920 -60 0 1 {name=l240 lab=vdd}
C {asap7/nmos_lvt.sym} 3900 60 0 0 {name=MNL5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l241 lab=lane}
C {devices/lab_pin.sym} 3880 60 0 0 {name=l242 lab=mid5}
C {devices/lab_pin.sym} 3920 90 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 3920 60 0 1 {name=l244 lab=vss}
C {asap7/pmos_lvt.sym} 4100 -60 0 0 {name=MPA6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 4120 -90 0 1 {name=l245 lab=mid6}
C {devices/lab_pin.sym} 4080 -60 0 0 {name=l246 lab=inner}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 4120 -60 0 1 {name=l248 lab=vdd}
T {copy 6 of copy 0's size, averages mismatch} 4170 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4100 60 0 0 {name=MNA6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l249 lab=mid6}
C {devices/lab_pin.sym} 4080 60 0 0 {name=l250 lab=inner}
C {devices/lab_pin.sym} 4120 90 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 4120 60 0 1 {name=l252 lab=vss}
C {asap7/pmos_lvt.sym} 4300 -60 0 0 {name=MPO6 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 4320 -90 0 1 {name=l253 lab=out}
C {devices/lab_pin.sym} 4280 -60 0 0 {name=l254 lab=mid6}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 4320 -60 0 1 {name=l256 lab=vdd}
C {asap7/nmos_lvt.sym} 4300 60 0 0 {name=MNO6 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l257 lab=out}
C {devices/lab_pin.sym} 4280 60 0 0 {name=l258 lab=mid6}
C {devices/lab_pin.sym} 4320 90 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 4320 60 0 1 {name=l260 lab=vss}
C {asap7/pmos_lvt.sym} 4500 -60 0 0 {name=MPL6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4520 -90 0 1 {name=l261 lab=lane}
C {devices/lab_pin.sym} 4480 -60 0 0 {name=l262 lab=mid6}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 4520 -60 0 1 {name=l264 lab=vdd}
C {asap7/nmos_lvt.sym} 4500 60 0 0 {name=MNL6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l265 lab=lane}
C {devices/lab_pin.sym} 4480 60 0 0 {name=l266 lab=mid6}
C {devices/lab_pin.sym} 4520 90 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 4520 60 0 1 {name=l268 lab=vss}
C {asap7/pmos_lvt.sym} 4700 -60 0 0 {name=MPA7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4720 -90 0 1 {name=l269 lab=mid7}
C {devices/lab_pin.sym} 4680 -60 0 0 {name=l270 lab=inner}
C {devices/lab_pin.sym} 4720 -30 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 4720 -60 0 1 {name=l272 lab=vdd}
T {copy 7 of copy 1's size, averages mismatch} 4770 -100 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4700 60 0 0 {name=MNA7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4720 30 0 1 {name=l273 lab=mid7}
C {devices/lab_pin.sym} 4680 60 0 0 {name=l274 lab=inner}
C {devices/lab_pin.sym} 4720 90 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 4720 60 0 1 {name=l276 lab=vss}
C {asap7/pmos_lvt.sym} 4900 -60 0 0 {name=MPO7 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 4920 -90 0 1 {name=l277 lab=out}
C {devices/lab_pin.sym} 4880 -60 0 0 {name=l278 lab=mid7}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 4920 -60 0 1 {name=l280 lab=vdd}
C {asap7/nmos_lvt.sym} 4900 60 0 0 {name=MNO7 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l281 lab=out}
C {devices/lab_pin.sym} 4880 60 0 0 {name=l282 lab=mid7}
C {devices/lab_pin.sym} 4920 90 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 4920 60 0 1 {name=l284 lab=vss}
C {asap7/pmos_lvt.sym} 5100 -60 0 0 {name=MPL7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 5120 -90 0 1 {name=l285 lab=lane}
C {devices/lab_pin.sym} 5080 -60 0 0 {name=l286 lab=mid7}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 5120 -60 0 1 {name=l288 lab=vdd}
C {asap7/nmos_lvt.sym} 5100 60 0 0 {name=MNL7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l289 lab=lane}
C {devices/lab_pin.sym} 5080 60 0 0 {name=l290 lab=mid7}
C {devices/lab_pin.sym} 5120 90 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 5120 60 0 1 {name=l292 lab=vss}

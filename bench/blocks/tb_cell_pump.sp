tsp_cell pump currents against vc
* .include paths are relative to bench/blocks, where make block runs the deck
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_cell.spice
.include ../../build/netlist/kit_cells.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd nint 13.8u
nref nint nint vss vss nmos_lvt l=40n nfin=2
cnint nint 0 1p
vu vu 0 {0.57*vdd}
vd vd 0 {0.43*vdd}
visum isum 0 0.4

* CONTROLS
vupi upi 0 0
vdni dni 0 0
vhi hi 0 0
vlo lo 0 0
vbup bup 0 0
vbdn bdn 0 {vdd}
vstrong strong 0 0
* clk is held high so that the comparators decide and the set-reset latches
* leave the metastable point, where their gates draw crowbar current
vclk clk 0 {vdd}

xcell vdd vss upi dni hi lo bup bdn strong clk vu vd nint cmp_hi cmp_lo isum vss vdd kf tsp_cell
cl1 cmp_hi 0 0.5f
cl2 cmp_lo 0 0.5f

* vc is forced through the storage net and the current out of the source is the
* current the cell delivers into Cs
vforce xcell.vc 0 0.35

* PULSED CELL
* full-swing pulses through kit inverters: up 1 ns, down 1 ns, then up and down
* of about 50 ps at half swing
vpu pu_b 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 6n 0 6.02n {vdd} 25n {vdd} 25.02n 0 25.05n 0 25.07n {vdd})
vpd pd_b 0 pwl(0 {vdd} 15n {vdd} 15.02n 0 16n 0 16.02n {vdd} 35n {vdd} 35.02n 0 35.05n 0 35.07n {vdd})
xipu vss vdd pu_b pu INVx1_ASAP7_75t_L
xipd vss vdd pd_b pd INVx1_ASAP7_75t_L
xpulse vdd vss pu pd hi lo bup bdn strong clk vu vd nint ph pl isum vss vdd kf tsp_cell
cl3 ph 0 0.5f
cl4 pl 0 0.5f
.ic v(xpulse.vc)=0.35
.ic v(xpulse.hq)=0 v(xpulse.hqb)={vdd} v(xpulse.kq)=0 v(xpulse.kqb)={vdd}
.options method=trap

.csparam vsup={vdd}
.csparam kres_value={kres}
.csparam kcap_value={kcap}

.control
* sweeps: idle with bleed down, up, down, idle with bleed up, held by hi
dc vforce 0 0.74 0.01
alter vupi dc=$&vsup
dc vforce 0 0.74 0.01
alter vupi dc=0
alter vdni dc=$&vsup
dc vforce 0 0.74 0.01
alter vdni dc=0
alter vbdn dc=0
alter vbup dc=$&vsup
dc vforce 0 0.74 0.01
alter vbup dc=0
alter vhi dc=$&vsup
dc vforce 0 0.74 0.01
alter vhi dc=0

* currents into Cs, positive toward VDD
let vcs = dc1.v(xcell.vc)
let idle_dn = dc1.vforce#branch
let iup = dc2.vforce#branch - idle_dn
let idn = idle_dn - dc3.vforce#branch
let idle_up = dc4.vforce#branch
let mism = 200*(iup - idn)/(iup + idn)

* leak: idle current less the current of the bleed resistor
let r_bleed = 70e6*kres_value
let leak_a = idle_dn - (dc1.v(xcell.bd_r) - vcs)/r_bleed
let leak_b = idle_up - (dc4.v(xcell.bu) - vcs)/r_bleed
print vcs iup idn mism idle_up idle_dn leak_a leak_b > pump_table.txt

* figures over vc from 0.1 V to VDD - 0.1 V
let first = 0
let last = 0
let k = 0
while k < length(vcs)
  if vcs[k] < 0.0999
    let first = k + 1
  end
  if vcs[k] < vsup - 0.0999
    let last = k
  end
  let k = k + 1
end
let window = abs(mism[first,last])
let iup_window = iup[first,last]
let idn_window = idn[first,last]
let mismatch_pct = vecmax(window)
let iup_min = vecmin(iup_window)
let iup_max = vecmax(iup_window)
let idn_min = vecmin(idn_window)
let idn_max = vecmax(idn_window)
let vc_first = vcs[first]
let vc_last = vcs[last]
let mid = 35
let vc_mid = vcs[mid]
let bleed_up = idle_up[mid]
let bleed_dn = -idle_dn[mid]
let iup_mid = iup[mid]
let idn_mid = idn[mid]
echo "window_v = $&vc_first $&vc_last"
echo "mismatch_pct = $&mismatch_pct"
echo "iup_min = $&iup_min"
echo "iup_max = $&iup_max"
echo "idn_min = $&idn_min"
echo "idn_max = $&idn_max"
echo "iup_mid = $&iup_mid"
echo "idn_mid = $&idn_mid"
echo "bleed_up = $&bleed_up"
echo "bleed_dn = $&bleed_dn"
echo "vc_mid = $&vc_mid"
let leak_window = abs(leak_a[first,last])
let leak_max = vecmax(leak_window)
let leak_mid = leak_a[mid]
let droop_mv = 1000*leak_max*5e-6/(2e-12*kcap_value)
echo "leak_mid = $&leak_mid"

* supply current of one cell apart from iout: both cells are in the same state,
* and the 11 uA reference is taken off
let static_active = (-dc1.vdd#branch[mid] - 11e-6)/2
let k_rail = floor(vsup/0.01 + 0.5)
let static_held = (-dc5.vdd#branch[k_rail] - 11e-6)/2
echo "static_active = $&static_active"
echo "static_held = $&static_held"
echo "leak_max = $&leak_max"
echo "leak_max_mv_in_5us = $&droop_mv"

* pulses into the free cell, each step against Icp*t/Cs
let cs_value = 2e-12*kcap_value
set iup_keep = "$&iup_mid"
set idn_keep = "$&idn_mid"
set cs_keep = "$&cs_value"
tran 1p 45n 0 5p
let t_end = time[length(time)-1]
echo "t_end = $&t_end"
meas tran v_a find v(xpulse.vc) at=4n
meas tran v_b find v(xpulse.vc) at=12n
meas tran v_c find v(xpulse.vc) at=22n
meas tran v_d find v(xpulse.vc) at=30n
meas tran v_e find v(xpulse.vc) at=42n
meas tran w_up when v(pu)=0.35 rise=1
meas tran w_up_end when v(pu)=0.35 fall=1
meas tran w_dn when v(pd)=0.35 rise=1
meas tran w_dn_end when v(pd)=0.35 fall=1
let step_up_1n = 1000*(v_b - v_a)
let step_dn_1n = 1000*(v_b - v_c)
let step_up_30p = 1000*(v_d - v_c)
let step_dn_30p = 1000*(v_d - v_e)
let width_up = w_up_end - w_up
let width_dn = w_dn_end - w_dn
let expect_up = 1000*$iup_keep*width_up/$cs_keep
let expect_dn = 1000*$idn_keep*width_dn/$cs_keep
echo "step_up_1ns_mv = $&step_up_1n"
echo "expected_up_1ns_mv = $&expect_up"
echo "step_dn_1ns_mv = $&step_dn_1n"
echo "expected_dn_1ns_mv = $&expect_dn"
meas tran w_up2 when v(pu)=0.35 rise=2
meas tran w_up2_end when v(pu)=0.35 fall=2
meas tran w_dn2 when v(pd)=0.35 rise=2
meas tran w_dn2_end when v(pd)=0.35 fall=2
let width_up2_ps = 1e12*(w_up2_end - w_up2)
let width_dn2_ps = 1e12*(w_dn2_end - w_dn2)
echo "short_width_up_ps = $&width_up2_ps"
echo "short_width_dn_ps = $&width_dn2_ps"
echo "step_up_short_mv = $&step_up_30p"
echo "step_dn_short_mv = $&step_dn_30p"
wrdata pump_pulse.txt v(xpulse.vc) v(xpulse.pg) v(pu) v(pd)
.endc
.end

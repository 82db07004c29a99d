tsp_cell clocked comparators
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
visum isum 0 0.4

* vu and vd through the Thevenin equivalent of the 10k/20k/10k ladder and its bypass
vut vut 0 {0.57*vdd}
rut vut vu {7.5k*kres}
cu vu 0 {1p*kcap}
vdt vdt 0 {0.43*vdd}
rdt vdt vd {7.5k*kres}
cdl vd 0 {1p*kcap}

* CLOCK
* clk is the inverted 250 MHz reference through a kit inverter
vref ref 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
xiclk vss vdd ref clk INVx1_ASAP7_75t_L

* CONTROLS
vzero zero_b 0 {vdd}
xizero vss vdd zero_b zero INVx1_ASAP7_75t_L

xcell vdd vss zero zero zero zero zero zero zero clk vu vd nint cmp_hi cmp_lo isum vss vdd kf tsp_cell

* outputs load a kit inverter each, as a flop input would
xlh vss vdd cmp_hi cmp_hi_b INVx1_ASAP7_75t_L
xll vss vdd cmp_lo cmp_lo_b INVx1_ASAP7_75t_L

* vc ramp: 2 mV a cycle through vd, a fast move, 2 mV a cycle through vu.
* The current into Cs is 2pF*kcap*0.5 mV/ns; the bleed adds about 5 nA.
iramp 0 xcell.vc pwl(0 0 2n 0 2.01n {1u*kcap} 130n {1u*kcap} 130.01n {30u*kcap} 149n {30u*kcap} 149.01n {1u*kcap} 290n {1u*kcap})

.ic v(xcell.hq)=0 v(xcell.hqb)={vdd} v(xcell.kq)=0 v(xcell.kqb)={vdd}
.ic v(xcell.vc)=0.14
.csparam vsup={vdd}
* Trapezoidal integration stopped at tt with a time step too small at nint once
* the cell's balance loop ran in this deck, so Gear is used.
.options method=gear chgtol=1e-16

.control
tran 1p 290n 0 5p
let t_end = time[length(time)-1]
echo "t_end = $&t_end"

* trip points: vc when each output changes, less the threshold seen at that time
meas tran t_lo when v(cmp_lo)=0.35 fall=1
meas tran t_hi when v(cmp_hi)=0.35 rise=1
meas tran vc_lo find v(xcell.vc) at=t_lo
meas tran vc_hi find v(xcell.vc) at=t_hi
meas tran vd_lo find v(vd) at=t_lo
meas tran vu_hi find v(vu) at=t_hi
let offset_lo_mv = 1000*(vc_lo - vd_lo)
let offset_hi_mv = 1000*(vc_hi - vu_hi)
echo "vc_at_cmp_lo_fall = $&vc_lo"
echo "vc_at_cmp_hi_rise = $&vc_hi"
echo "trip_lo_minus_vd_mv = $&offset_lo_mv"
echo "trip_hi_minus_vu_mv = $&offset_hi_mv"

* clock to output: from the last clk rise before each output change
meas tran t_clk0 when v(clk)=0.35 rise=1
let k_lo = floor((t_lo - t_clk0)/4n)
let k_hi = floor((t_hi - t_clk0)/4n)
let delay_lo_ps = 1e12*(t_lo - t_clk0 - 4n*k_lo)
let delay_hi_ps = 1e12*(t_hi - t_clk0 - 4n*k_hi)
echo "clk_to_cmp_lo_ps = $&delay_lo_ps"
echo "clk_to_cmp_hi_ps = $&delay_hi_ps"

* kickback over the slow ramps, ripple about the mean of each input
meas tran vu_pp pp v(vu) from=160n to=290n
meas tran vd_pp pp v(vd) from=10n to=130n
let kick_vu_mv = 1000*vu_pp
let kick_vd_mv = 1000*vd_pp
echo "kick_vu_pp_mv = $&kick_vu_mv"
echo "kick_vd_pp_mv = $&kick_vd_mv"

* vc over one slow cycle, less the 2 mV of ramp
meas tran vc_pp pp v(xcell.vc) from=60n to=64n
let kick_vc_mv = 1000*vc_pp - 2
echo "kick_vc_pp_mv = $&kick_vc_mv"
wrdata cmp_wave.txt v(clk) v(cmp_hi) v(cmp_lo) v(xcell.vc) v(vu) v(vd)
.endc
.end

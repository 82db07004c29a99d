tsp_cell net charge of equal up and down pulses, one active cell with fixed pulses
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_bias.spice
.include ../../build/netlist/tsp_mirror.spice
.include ../../build/netlist/tsp_cell.spice
.include ../../build/netlist/kit_cells.spice

.param level=0.35 width=35p
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss vdd vss nbias pbias nint vcm vu vd kn kp tsp_bias
Xmirror vdd vss isum nbias vbp vbn tsp_mirror

* PULSES THROUGH KIT INVERTERS
* upi and dni rise together every 4 ns; the comparators are clocked away from them.
Vupi upi_src 0 PULSE({vdd} 0 1n 10p 10p {width} 4n)
Xupi vss vdd upi_src upi INVx1_ASAP7_75t_L
Vdni dni_src 0 PULSE({vdd} 0 1n 10p 10p {width} 4n)
Xdni vss vdd dni_src dni INVx1_ASAP7_75t_L
Vclk clk_src 0 PULSE({vdd} 0 3n 20p 20p 1.98n 4n)
Xclk vss vdd clk_src clk INVx1_ASAP7_75t_L

* CELL
* Active, keepers off, no strong hold.
Xcell vdd vss upi dni vss vss vss vss vss clk vu vd nint cmp_hi cmp_lo isum kn kp kf tsp_cell
.ic v(xcell.vc)={level} v(xcell.hq)=0 v(xcell.hqb)={vdd} v(xcell.kq)=0 v(xcell.kqb)={vdd}
.nodeset v(nbias)=0.36 v(pbias)={vdd-0.4} v(nint)=0.36 v(isum)=0.35 v(vbp)=0.35 v(vbn)=0.35
.options method=gear klu chgtol=1e-16 itl1=1000 itl6=1000

.csparam kcap_value={kcap}
.control
* drift over four cycles after three to settle
tran 5p 32n
meas tran v_start find v(xcell.vc) at=15.9n
meas tran v_end find v(xcell.vc) at=31.9n
let charge_ac = 1e18*2e-12*kcap_value*(v_end - v_start)/4
echo "charge_ac_per_cycle = $&charge_ac"
.endc
.end

tsp_cell transconductor iout against vc
* .include paths are relative to bench/blocks, where make block runs the deck
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_cell.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd nint 13.8u
nref nint nint vss vss nmos_lvt l=40n nfin=2
cnint nint 0 1p
vu vu 0 {0.57*vdd}
vd vd 0 {0.43*vdd}

* CONTROLS
vupi upi 0 0
vdni dni 0 0
vhi hi 0 0
vlo lo 0 0
vbup bup 0 0
vbdn bdn 0 0
vstrong strong 0 0
* clk stays low: with clk high the operating point failed at ss
vclk clk 0 0

* isum held by a source
visum isum 0 0.4
xcell vdd vss upi dni hi lo bup bdn strong clk vu vd nint cmp_hi cmp_lo isum vss vdd kf tsp_cell

* isum from a diode pmos that also carries the mirror's base current, about 43 uA at tt
xcell2 vdd vss upi dni hi lo bup bdn strong clk vu vd nint cmp_hi2 cmp_lo2 iout2 vss vdd kf tsp_cell
vmeas isum2 iout2 0
ndiode isum2 isum2 vdd vdd pmos_lvt l=40n nfin=16
ibase isum2 0 43u

cl1 cmp_hi 0 0.5f
cl2 cmp_lo 0 0.5f
cl3 cmp_hi2 0 0.5f
cl4 cmp_lo2 0 0.5f

vforce xcell.vc 0 0
vforce2 xcell2.vc 0 0

.csparam vsup={vdd}

.control
* isum held at 0.4 V, then on the diode
dc vforce 0 0.74 0.005
dc vforce2 0 0.74 0.005

let vcs = dc1.v(xcell.vc)
let g = -dc1.i(visum)
let g_diode = dc2.i(vmeas)
let isum_diode = dc2.v(isum2)
print vcs g g_diode isum_diode > gm_table.txt

* iout at 0, vd, vu and VDD by linear interpolation on the 5 mV grid
let vu_v = 0.57*vsup
let vd_v = 0.43*vsup
let step = vcs[1] - vcs[0]
let k_vd = floor(vd_v/step)
let k_vu = floor(vu_v/step)
let k_vdd = floor(vsup/step)
let g0 = g[0]
let g_vd = g[k_vd] + (g[k_vd+1] - g[k_vd])*(vd_v/step - k_vd)
let g_vu = g[k_vu] + (g[k_vu+1] - g[k_vu])*(vu_v/step - k_vu)
let g_vdd = g[k_vdd] + (g[k_vdd+1] - g[k_vdd])*(vsup/step - k_vdd)
let overlap_pct = 100*(g_vu - g_vd)/(g_vdd + g_vu - g_vd - g0)

let d0 = g_diode[0]
let d_vd = g_diode[k_vd] + (g_diode[k_vd+1] - g_diode[k_vd])*(vd_v/step - k_vd)
let d_vu = g_diode[k_vu] + (g_diode[k_vu+1] - g_diode[k_vu])*(vu_v/step - k_vu)
let d_vdd = g_diode[k_vdd] + (g_diode[k_vdd+1] - g_diode[k_vdd])*(vsup/step - k_vdd)
let overlap_diode_pct = 100*(d_vu - d_vd)/(d_vdd + d_vu - d_vd - d0)
let isum_min = vecmin(isum_diode[0,k_vdd])
let isum_max = vecmax(isum_diode[0,k_vdd])

* monotonic up to VDD
let dg = g[1,k_vdd] - g[0,k_vdd-1]
let dg_min = vecmin(dg)

* flat ends, the change over the 125 mV next to each rail
let k_fz = floor(0.125/step)
let k_top = floor((vsup - 0.125)/step)
let g_fz = g[k_fz] + (g[k_fz+1] - g[k_fz])*(0.125/step - k_fz)
let g_top = g[k_top] + (g[k_top+1] - g[k_top])*((vsup - 0.125)/step - k_top)
let flat_low = g_fz - g0
let flat_high = g_vdd - g_top

* deviation from the straight line through the end points
let line = g0 + (g_vdd - g0)*vcs/vsup
let err = abs(g[0,k_vdd] - line[0,k_vdd])
let nonlin_pct = 100*vecmax(err)/(g_vdd - g0)

echo "iout_0 = $&g0"
echo "iout_vd = $&g_vd"
echo "iout_vu = $&g_vu"
echo "iout_vdd = $&g_vdd"
echo "overlap_pct = $&overlap_pct"
echo "step_min = $&dg_min"
echo "flat_low = $&flat_low"
echo "flat_high = $&flat_high"
echo "nonlin_pct = $&nonlin_pct"
echo "diode_iout_vdd = $&d_vdd"
echo "diode_overlap_pct = $&overlap_diode_pct"
echo "diode_isum_min = $&isum_min"
echo "diode_isum_max = $&isum_max"
.endc
.end

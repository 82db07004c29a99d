tsp_cell weak and strong hold switches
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

* CONTROLS THROUGH KIT INVERTERS
* hi and lo are asserted from the start, because a control edge in a run with
* 2 ns steps stalls trap (see the second run for the strong switch)
vstr strong_b 0 {vdd}
vone one_b 0 0
vzero zero_b 0 {vdd}
xi1 vss vdd one_b one INVx1_ASAP7_75t_L
xi2 vss vdd strong_b strong INVx1_ASAP7_75t_L
xi3 vss vdd zero_b zero INVx1_ASAP7_75t_L

* WEAK HOLD FROM 60 MV SHORT OF EACH RAIL
xwu vdd vss zero zero one zero zero zero zero zero vu vd nint wuh wul isum vss vdd kf tsp_cell
xwd vdd vss zero zero zero one zero zero zero zero vu vd nint wdh wdl isum vss vdd kf tsp_cell

* STRONG HOLD FROM THE OPPOSITE RAIL
xsu vdd vss zero zero one zero zero zero strong zero vu vd nint suh sul isum vss vdd kf tsp_cell
xsd vdd vss zero zero zero one zero zero strong zero vu vd nint sdh sdl isum vss vdd kf tsp_cell

cl1 wuh 0 0.5f
cl2 wul 0 0.5f
cl3 wdh 0 0.5f
cl4 wdl 0 0.5f
cl5 suh 0 0.5f
cl6 sul 0 0.5f
cl7 sdh 0 0.5f
cl8 sdl 0 0.5f

* The operating point finds the comparator latches at their metastable point,
* which stalls trap a few ns later, so their state is set here.
.ic v(xwu.vc)={vdd-0.06} v(xwd.vc)=0.06 v(xsu.vc)=0 v(xsd.vc)={vdd}
.ic v(xwu.hq)=0 v(xwu.hqb)={vdd} v(xwu.kq)=0 v(xwu.kqb)={vdd}
.ic v(xwd.hq)=0 v(xwd.hqb)={vdd} v(xwd.kq)=0 v(xwd.kqb)={vdd}
.ic v(xsu.hq)=0 v(xsu.hqb)={vdd} v(xsu.kq)=0 v(xsu.kqb)={vdd}
.ic v(xsd.hq)=0 v(xsd.hqb)={vdd} v(xsd.kq)=0 v(xsd.kqb)={vdd}
.csparam vsup={vdd}
.options method=trap

.control
* weak ramps, 6 us
tran 1n 6u 0 2n
let t_end = time[length(time)-1]
echo "t_end_weak = $&t_end"
meas tran vup_0 find v(xwu.vc) at=10n
meas tran vup_1u find v(xwu.vc) at=1.01u
meas tran vup_5u find v(xwu.vc) at=5.01u
meas tran vdn_0 find v(xwd.vc) at=10n
meas tran vdn_1u find v(xwd.vc) at=1.01u
meas tran vdn_5u find v(xwd.vc) at=5.01u
let pull_up_na = 1e9*2e-12*(vup_1u - vup_0)/1u
let pull_dn_na = 1e9*2e-12*(vdn_0 - vdn_1u)/1u
let short_up_5u_mv = 1000*(vsup - vup_5u)
let short_dn_5u_mv = 1000*vdn_5u
echo "pull_up_first_us_na = $&pull_up_na"
echo "pull_dn_first_us_na = $&pull_dn_na"
echo "short_of_vdd_at_5us_mv = $&short_up_5u_mv"
echo "short_of_vss_at_5us_mv = $&short_dn_5u_mv"
let v_up5 = vsup - 0.005
meas tran t_up_5mv when v(xwu.vc)=v_up5 cross=1
meas tran t_dn_5mv when v(xwd.vc)=0.005 cross=1
let v_up10 = vsup - 0.01
meas tran t_up_10mv when v(xwu.vc)=v_up10 cross=1
meas tran t_dn_10mv when v(xwd.vc)=0.01 cross=1
wrdata hold_weak.txt v(xwu.vc) v(xwd.vc)

* strong switch, asserted at 5 ns
alter @vstr[dc] = 0
alter vstr pulse = [ $&vsup 0 5n 20p 20p 1u 2u ]
tran 1p 40n 0 5p
let t_end = time[length(time)-1]
echo "t_end_strong = $&t_end"
let v_hi = vsup - 0.01
meas tran t_strong_up trig v(strong) val=0.35 rise=1 targ v(xsu.vc) val=v_hi rise=1
meas tran t_strong_dn trig v(strong) val=0.35 rise=1 targ v(xsd.vc) val=0.01 fall=1
wrdata hold_strong.txt v(xsu.vc) v(xsd.vc) v(strong)
.endc
.end

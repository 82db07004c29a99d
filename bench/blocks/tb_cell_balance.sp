tsp_cell charge balance in lock: PFD, pumps, eight cells, mirror and bias with fixed clocks
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_bias.spice
.include ../../build/netlist/tsp_pfd.spice
.include ../../build/netlist/tsp_cpprop.spice
.include ../../build/netlist/tsp_cell.spice
.include ../../build/netlist/tsp_mirror.spice
.include ../../build/netlist/kit_cells.spice

.param dfb=0
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS THROUGH KIT INVERTERS
* fb rises dfb after ref, every 4 ns, and is high for a quarter period as the
* divider's output is. Both start away from their edges with ref high.
Vref ref_src 0 PULSE(0 {vdd} 0.49n 20p 20p 1.98n 4n)
Xref_drive vss vdd ref_src ref INVx1_ASAP7_75t_L
Vfb fb_src 0 PULSE({vdd} 0 {2.49n+dfb} 20p 20p 0.98n 4n)
Xfb_drive vss vdd fb_src fb INVx1_ASAP7_75t_L
Xcell_clk vss vdd ref cell_clk INVx1_ASAP7_75t_L

* CONTROLS THROUGH KIT INVERTERS
* Pointer at 2 (cell 1 held high, cells 2 and 3 the active pair with cell 3 at
* ground, so the keepers are off, cells 4 to 8 held low), trim code 3, div_sel 2,
* pumps enabled.
Vpump_en pump_en_src 0 0
Xpump_en_drive vss vdd pump_en_src pump_en INVx1_ASAP7_75t_L
Vint_en int_en_src 0 0
Xint_en_drive vss vdd int_en_src int_en INVx1_ASAP7_75t_L
Vrestart restart_src 0 {vdd}
Xrestart_drive vss vdd restart_src restart INVx1_ASAP7_75t_L
Vguard guard_src 0 {vdd}
Xguard_drive vss vdd guard_src guard INVx1_ASAP7_75t_L
Vforce_up force_up_src 0 {vdd}
Xforce_up_drive vss vdd force_up_src force_up INVx1_ASAP7_75t_L
Vforce_dn force_dn_src 0 {vdd}
Xforce_dn_drive vss vdd force_dn_src force_dn INVx1_ASAP7_75t_L
Vpreset preset_src 0 {vdd}
Xpreset_drive vss vdd preset_src preset INVx1_ASAP7_75t_L
Vtrim4 trim4_src 0 {vdd}
Xtrim4_drive vss vdd trim4_src trim4 INVx1_ASAP7_75t_L
Vtrim3 trim3_src 0 {vdd}
Xtrim3_drive vss vdd trim3_src trim3 INVx1_ASAP7_75t_L
Vtrim2 trim2_src 0 {vdd}
Xtrim2_drive vss vdd trim2_src trim2 INVx1_ASAP7_75t_L
Vtrim1 trim1_src 0 0
Xtrim1_drive vss vdd trim1_src trim1 INVx1_ASAP7_75t_L
Vtrim0 trim0_src 0 0
Xtrim0_drive vss vdd trim0_src trim0 INVx1_ASAP7_75t_L
Vdiv_sel1 div_sel1_src 0 0
Xdiv_sel1_drive vss vdd div_sel1_src div_sel1 INVx1_ASAP7_75t_L
Vdiv_sel0 div_sel0_src 0 {vdd}
Xdiv_sel0_drive vss vdd div_sel0_src div_sel0 INVx1_ASAP7_75t_L
Vcell_hi1 cell_hi1_src 0 0
Xcell_hi1_drive vss vdd cell_hi1_src cell_hi1 INVx1_ASAP7_75t_L
Vcell_lo1 cell_lo1_src 0 {vdd}
Xcell_lo1_drive vss vdd cell_lo1_src cell_lo1 INVx1_ASAP7_75t_L
Vcell_bup1 cell_bup1_src 0 {vdd}
Xcell_bup1_drive vss vdd cell_bup1_src cell_bup1 INVx1_ASAP7_75t_L
Vcell_bdn1 cell_bdn1_src 0 {vdd}
Xcell_bdn1_drive vss vdd cell_bdn1_src cell_bdn1 INVx1_ASAP7_75t_L
Vcell_hi2 cell_hi2_src 0 {vdd}
Xcell_hi2_drive vss vdd cell_hi2_src cell_hi2 INVx1_ASAP7_75t_L
Vcell_lo2 cell_lo2_src 0 {vdd}
Xcell_lo2_drive vss vdd cell_lo2_src cell_lo2 INVx1_ASAP7_75t_L
Vcell_bup2 cell_bup2_src 0 {vdd}
Xcell_bup2_drive vss vdd cell_bup2_src cell_bup2 INVx1_ASAP7_75t_L
Vcell_bdn2 cell_bdn2_src 0 {vdd}
Xcell_bdn2_drive vss vdd cell_bdn2_src cell_bdn2 INVx1_ASAP7_75t_L
Vcell_hi3 cell_hi3_src 0 {vdd}
Xcell_hi3_drive vss vdd cell_hi3_src cell_hi3 INVx1_ASAP7_75t_L
Vcell_lo3 cell_lo3_src 0 {vdd}
Xcell_lo3_drive vss vdd cell_lo3_src cell_lo3 INVx1_ASAP7_75t_L
Vcell_bup3 cell_bup3_src 0 {vdd}
Xcell_bup3_drive vss vdd cell_bup3_src cell_bup3 INVx1_ASAP7_75t_L
Vcell_bdn3 cell_bdn3_src 0 {vdd}
Xcell_bdn3_drive vss vdd cell_bdn3_src cell_bdn3 INVx1_ASAP7_75t_L
Vcell_hi4 cell_hi4_src 0 {vdd}
Xcell_hi4_drive vss vdd cell_hi4_src cell_hi4 INVx1_ASAP7_75t_L
Vcell_lo4 cell_lo4_src 0 0
Xcell_lo4_drive vss vdd cell_lo4_src cell_lo4 INVx1_ASAP7_75t_L
Vcell_bup4 cell_bup4_src 0 {vdd}
Xcell_bup4_drive vss vdd cell_bup4_src cell_bup4 INVx1_ASAP7_75t_L
Vcell_bdn4 cell_bdn4_src 0 {vdd}
Xcell_bdn4_drive vss vdd cell_bdn4_src cell_bdn4 INVx1_ASAP7_75t_L
Vcell_hi5 cell_hi5_src 0 {vdd}
Xcell_hi5_drive vss vdd cell_hi5_src cell_hi5 INVx1_ASAP7_75t_L
Vcell_lo5 cell_lo5_src 0 0
Xcell_lo5_drive vss vdd cell_lo5_src cell_lo5 INVx1_ASAP7_75t_L
Vcell_bup5 cell_bup5_src 0 {vdd}
Xcell_bup5_drive vss vdd cell_bup5_src cell_bup5 INVx1_ASAP7_75t_L
Vcell_bdn5 cell_bdn5_src 0 {vdd}
Xcell_bdn5_drive vss vdd cell_bdn5_src cell_bdn5 INVx1_ASAP7_75t_L
Vcell_hi6 cell_hi6_src 0 {vdd}
Xcell_hi6_drive vss vdd cell_hi6_src cell_hi6 INVx1_ASAP7_75t_L
Vcell_lo6 cell_lo6_src 0 0
Xcell_lo6_drive vss vdd cell_lo6_src cell_lo6 INVx1_ASAP7_75t_L
Vcell_bup6 cell_bup6_src 0 {vdd}
Xcell_bup6_drive vss vdd cell_bup6_src cell_bup6 INVx1_ASAP7_75t_L
Vcell_bdn6 cell_bdn6_src 0 {vdd}
Xcell_bdn6_drive vss vdd cell_bdn6_src cell_bdn6 INVx1_ASAP7_75t_L
Vcell_hi7 cell_hi7_src 0 {vdd}
Xcell_hi7_drive vss vdd cell_hi7_src cell_hi7 INVx1_ASAP7_75t_L
Vcell_lo7 cell_lo7_src 0 0
Xcell_lo7_drive vss vdd cell_lo7_src cell_lo7 INVx1_ASAP7_75t_L
Vcell_bup7 cell_bup7_src 0 {vdd}
Xcell_bup7_drive vss vdd cell_bup7_src cell_bup7 INVx1_ASAP7_75t_L
Vcell_bdn7 cell_bdn7_src 0 {vdd}
Xcell_bdn7_drive vss vdd cell_bdn7_src cell_bdn7 INVx1_ASAP7_75t_L
Vcell_hi8 cell_hi8_src 0 {vdd}
Xcell_hi8_drive vss vdd cell_hi8_src cell_hi8 INVx1_ASAP7_75t_L
Vcell_lo8 cell_lo8_src 0 0
Xcell_lo8_drive vss vdd cell_lo8_src cell_lo8 INVx1_ASAP7_75t_L
Vcell_bup8 cell_bup8_src 0 {vdd}
Xcell_bup8_drive vss vdd cell_bup8_src cell_bup8 INVx1_ASAP7_75t_L
Vcell_bdn8 cell_bdn8_src 0 {vdd}
Xcell_bdn8_drive vss vdd cell_bdn8_src cell_bdn8 INVx1_ASAP7_75t_L

* LOOP WITHOUT ITS OSCILLATOR
Xbias vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias
Xpfd vdd vss ref fb pump_en int_en restart guard force_up force_dn up upb dn dnb upi dni wide miss tsp_pfd
Xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop tsp_cpprop
Xcell1 vdd vss upi dni cell_hi1 cell_lo1 cell_bup1 cell_bdn1 preset cell_clk vu vd nint cmp_hi1 cmp_lo1 isum kn kp kf tsp_cell
Xcell2 vdd vss upi dni cell_hi2 cell_lo2 cell_bup2 cell_bdn2 preset cell_clk vu vd nint cmp_hi2 cmp_lo2 isum kn kp kf tsp_cell
Xcell3 vdd vss upi dni cell_hi3 cell_lo3 cell_bup3 cell_bdn3 preset cell_clk vu vd nint cmp_hi3 cmp_lo3 isum kn kp kf tsp_cell
Xcell4 vdd vss upi dni cell_hi4 cell_lo4 cell_bup4 cell_bdn4 preset cell_clk vu vd nint cmp_hi4 cmp_lo4 isum kn kp kf tsp_cell
Xcell5 vdd vss upi dni cell_hi5 cell_lo5 cell_bup5 cell_bdn5 preset cell_clk vu vd nint cmp_hi5 cmp_lo5 isum kn kp kf tsp_cell
Xcell6 vdd vss upi dni cell_hi6 cell_lo6 cell_bup6 cell_bdn6 preset cell_clk vu vd nint cmp_hi6 cmp_lo6 isum kn kp kf tsp_cell
Xcell7 vdd vss upi dni cell_hi7 cell_lo7 cell_bup7 cell_bdn7 preset cell_clk vu vd nint cmp_hi7 cmp_lo7 isum kn kp kf tsp_cell
Xcell8 vdd vss upi dni cell_hi8 cell_lo8 cell_bup8 cell_bdn8 preset cell_clk vu vd nint cmp_hi8 cmp_lo8 isum kn kp kf tsp_cell
Xmirror vdd vss isum nbias vbp vbn tsp_mirror
Cvbn vbn vss 1f
.nodeset v(nbias)=0.36 v(pbias)={vdd-0.4} v(nint)=0.36 v(isum)=0.35 v(vbp)=0.35 v(vbn)=0.35
.ic v(xcell1.vc)={vdd} v(xcell1.hq)=0 v(xcell1.hqb)={vdd} v(xcell1.kq)=0 v(xcell1.kqb)={vdd} v(xcell2.vc)=0.53 v(xcell2.hq)=0 v(xcell2.hqb)={vdd} v(xcell2.kq)=0 v(xcell2.kqb)={vdd} v(xcell3.vc)=0 v(xcell3.hq)=0 v(xcell3.hqb)={vdd} v(xcell3.kq)=0 v(xcell3.kqb)={vdd} v(xcell4.vc)=0 v(xcell4.hq)=0 v(xcell4.hqb)={vdd} v(xcell4.kq)=0 v(xcell4.kqb)={vdd} v(xcell5.vc)=0 v(xcell5.hq)=0 v(xcell5.hqb)={vdd} v(xcell5.kq)=0 v(xcell5.kqb)={vdd} v(xcell6.vc)=0 v(xcell6.hq)=0 v(xcell6.hqb)={vdd} v(xcell6.kq)=0 v(xcell6.kqb)={vdd} v(xcell7.vc)=0 v(xcell7.hq)=0 v(xcell7.hqb)={vdd} v(xcell7.kq)=0 v(xcell7.kqb)={vdd} v(xcell8.vc)=0 v(xcell8.hq)=0 v(xcell8.hqb)={vdd} v(xcell8.kq)=0 v(xcell8.kqb)={vdd}
.options method=gear klu chgtol=1e-16 itl1=1000 itl6=1000

.csparam kcap_value={kcap}
.control
* the tuning cell's drift a reference cycle, after ten cycles to settle
tran 10p 84n
meas tran v_start find v(xcell2.vc) at=43.5n
meas tran v_end find v(xcell2.vc) at=83.5n
let drift_uv = 1e6*(v_end - v_start)/10
let charge_ac = 1e18*2e-12*kcap_value*(v_end - v_start)/10
echo "cell2_drift_uv_per_cycle = $&drift_uv"
echo "cell2_charge_ac_per_cycle = $&charge_ac"
wrdata cell_balance.txt v(xcell2.vc) v(xcell3.vc) v(upi) v(dni) v(xcell2.pg)
.endc
.end

tsp_ctrl co-simulated in ngspice: pointer up, down, hold-off and register write

* Absolute includes: build/corners/tt.inc, build/netlist/kit_cells.spice and
* build/cosim/tsp_ctrl_cosim.spice (written by make cosim).
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/cosim/tsp_ctrl_cosim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
* 250 MHz through a kit inverter, rising edges of clk_ref near 1 ns + k*4 ns
vref ref_b 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
xref vss vdd ref_b clk_ref INVx1_ASAP7_75t_L
vfb clk_fb 0 0

* STIMULUS
vrst rst_n 0 pwl(0 0 10.5n 0 10.52n {vdd})
vhi5 cmp_hi5 0 pwl(0 0 118n 0 118.02n {vdd} 122n {vdd} 122.02n 0
+ 238n 0 238.02n {vdd} 250n {vdd} 250.02n 0)
vhi6 cmp_hi6 0 pwl(0 0 238n 0 238.02n {vdd} 250n {vdd} 250.02n 0)
vlo5 cmp_lo5 0 pwl(0 0 198n 0 198.02n {vdd} 202n {vdd} 202.02n 0)
vwe reg_we 0 pwl(0 0 298n 0 298.02n {vdd} 302n {vdd} 302.02n 0)
va2 reg_addr2 0 {vdd}
va0 reg_addr0 0 {vdd}
vw2 reg_wdata2 0 {vdd}
vw1 reg_wdata1 0 {vdd}
vw0 reg_wdata0 0 {vdd}

vq1 cmp_hi1 0 0
vq2 cmp_hi2 0 0
vq3 cmp_hi3 0 0
vq4 cmp_hi4 0 0
vq7 cmp_hi7 0 0
vq8 cmp_hi8 0 0
vr1 cmp_lo1 0 0
vr2 cmp_lo2 0 0
vr3 cmp_lo3 0 0
vr4 cmp_lo4 0 0
vr6 cmp_lo6 0 0
vr7 cmp_lo7 0 0
vr8 cmp_lo8 0 0
vwide wide 0 0
vmiss miss 0 0
va1 reg_addr1 0 0
vw7 reg_wdata7 0 0
vw6 reg_wdata6 0 0
vw5 reg_wdata5 0 0
vw4 reg_wdata4 0 0
vw3 reg_wdata3 0 0

* CONTROLLER
xctrl vdd vss clk_ref clk_fb rst_n
+ cmp_hi1 cmp_hi2 cmp_hi3 cmp_hi4 cmp_hi5 cmp_hi6 cmp_hi7 cmp_hi8
+ cmp_lo1 cmp_lo2 cmp_lo3 cmp_lo4 cmp_lo5 cmp_lo6 cmp_lo7 cmp_lo8
+ wide miss reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ cell_hi1 cell_hi2 cell_hi3 cell_hi4 cell_hi5 cell_hi6 cell_hi7 cell_hi8
+ cell_lo1 cell_lo2 cell_lo3 cell_lo4 cell_lo5 cell_lo6 cell_lo7 cell_lo8
+ cell_bup1 cell_bup2 cell_bup3 cell_bup4 cell_bup5 cell_bup6 cell_bup7 cell_bup8
+ cell_bdn1 cell_bdn2 cell_bdn3 cell_bdn4 cell_bdn5 cell_bdn6 cell_bdn7 cell_bdn8
+ pump_en int_en guard force_up force_dn trim4 trim3 trim2 trim1 trim0
+ div_sel1 div_sel0 restart preset range_edge locked p2 p1 p0 tsp_ctrl_cosim

* LOADS
* A kit inverter stands in for the gate load of each observed output.
xl1 vss vdd cell_hi4 l_hi4 INVx1_ASAP7_75t_L
xl2 vss vdd cell_lo6 l_lo6 INVx1_ASAP7_75t_L
xl3 vss vdd preset l_preset INVx1_ASAP7_75t_L

.options method=trap
.control
tran 1p 400n 0 20p
let tend = time[length(time) - 1]
if tend lt 399.9e-9
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let low20 = 0.2 * v(vdd)[0]
let high80 = 0.8 * v(vdd)[0]

* POINTER FROM P2..P0
let pval = 4 * (v(p2) gt half) + 2 * (v(p1) gt half) + (v(p0) gt half)

* CELL CONTROLS
let cells_hi = 0
let cells_lo = 0
let cells_bup = 0
let k = 1
let weight = 1
repeat 8
  let cells_hi = cells_hi + weight * (v(cell_hi$&k) gt half)
  let cells_lo = cells_lo + weight * (v(cell_lo$&k) gt half)
  let cells_bup = cells_bup + weight * (v(cell_bup$&k) gt half)
  let k = k + 1
  let weight = 2 * weight
end
let flags = (v(preset) gt half) + 2 * (v(range_edge) gt half)
compose t_check values 0.5n 50n 110n 130n 210n 256n 310n 395n
* expected cell_hi, cell_lo, cell_bup (cell k on bit k - 1), preset + 2 range_edge
compose want_hi values 15 15 7 15 7 15 127 63
compose want_lo values 240 240 224 192 224 192 128 0
compose want_bup values 8 8 8 16 8 16 64 64
compose want_flags values 1 1 0 0 0 0 3 2
compose want_p values 4 4 4 5 4 5 7 7
let failures = 0
let i = 0
repeat 8
  let t = t_check[i]
  let got_hi = -1
  let got_lo = -1
  let got_bup = -1
  let got_flags = -1
  let got_p = -1
  meas tran got_hi find cells_hi at=$&t
  meas tran got_lo find cells_lo at=$&t
  meas tran got_bup find cells_bup at=$&t
  meas tran got_flags find flags at=$&t
  meas tran got_p find pval at=$&t
  let bad = (abs(got_hi - want_hi[i]) gt 0.5) + (abs(got_lo - want_lo[i]) gt 0.5)
  let bad = bad + (abs(got_bup - want_bup[i]) gt 0.5) + (abs(got_flags - want_flags[i]) gt 0.5)
  let bad = bad + (abs(got_p - want_p[i]) gt 0.5)
  echo "t = $&t s: p $&got_p cell_hi $&got_hi cell_lo $&got_lo cell_bup $&got_bup flags $&got_flags bad $&bad"
  let failures = failures + (bad gt 0)
  let i = i + 1
end

* OUTPUT TIMING
foreach name t_clk_up t_hi4_up t_lo6_up t_clk_dn t_hi4_dn t_lo6_dn t_clk_rel t_preset_fall t_clk_wr t_preset_wr t_preset_wr_end hi4_rise lo6_fall high_level low_level
  let $name = -1
end
meas tran t_clk_up when v(clk_ref)=half rise=1 td=119n
meas tran t_hi4_up when v(cell_hi4)=half rise=1 td=119n
meas tran t_lo6_up when v(cell_lo6)=half fall=1 td=119n
meas tran t_clk_dn when v(clk_ref)=half rise=1 td=199n
meas tran t_hi4_dn when v(cell_hi4)=half fall=1 td=199n
meas tran t_lo6_dn when v(cell_lo6)=half rise=1 td=199n
meas tran t_clk_rel when v(clk_ref)=half rise=2 td=10.6n
meas tran t_preset_fall when v(preset)=half fall=1 td=10.6n
meas tran t_clk_wr when v(clk_ref)=half rise=1 td=299n
meas tran t_preset_wr when v(preset)=half rise=1 td=299n
meas tran t_preset_wr_end when v(preset)=half fall=1 td=299n
meas tran hi4_rise trig v(cell_hi4) val=$&low20 rise=1 td=119n targ v(cell_hi4) val=$&high80 rise=1 td=119n
meas tran lo6_fall trig v(cell_lo6) val=$&high80 fall=1 td=119n targ v(cell_lo6) val=$&low20 fall=1 td=119n
meas tran high_level find v(pump_en) at=395n
meas tran low_level find v(guard) at=395n

foreach name t_clk_up t_hi4_up t_lo6_up t_clk_dn t_hi4_dn t_lo6_dn t_clk_rel t_preset_fall t_clk_wr t_preset_wr t_preset_wr_end hi4_rise lo6_fall high_level low_level
  if $name lt 0
    echo "FAIL measurement $name"
    let failures = failures + 1
  end
end

let delay_hi4_up_ps = (t_hi4_up - t_clk_up) * 1e12
let delay_lo6_up_ps = (t_lo6_up - t_clk_up) * 1e12
let delay_hi4_down_ps = (t_hi4_dn - t_clk_dn) * 1e12
let delay_lo6_down_ps = (t_lo6_dn - t_clk_dn) * 1e12
let delay_preset_ps = (t_preset_wr - t_clk_wr) * 1e12
let rise_hi4_ps = hi4_rise * 1e12
let fall_lo6_ps = lo6_fall * 1e12
let preset_cycles_reset = (t_preset_fall - t_clk_rel) / 4n
let preset_cycles_write = (t_preset_wr_end - t_preset_wr) / 4n
print delay_hi4_up_ps delay_lo6_up_ps delay_hi4_down_ps delay_lo6_down_ps delay_preset_ps
print rise_hi4_ps fall_lo6_ps preset_cycles_reset preset_cycles_write high_level low_level
print failures
if failures gt 0
  quit 1
end
quit 0
.endc
.end

tsp_ctrl co-simulated in ngspice: reset, preset, register writes, bias wait, pointer moves and keepers

* Paths are relative to bench/blocks, where make block runs the deck. The
* controller subcircuit is written by make cosim.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/cosim/tsp_ctrl_cosim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE AND FEEDBACK
* 250 MHz through a kit inverter, rising edges of clk_ref near 1 ns + k*4 ns.
* The feedback runs at the reference frequency in phase with it, as in lock,
* so the reference monitor sees every edge and declares no loss.
vref ref_b 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
xref vss vdd ref_b clk_ref INVx1_ASAP7_75t_L
vfb_b fb_b 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
xfb vss vdd fb_b clk_fb INVx1_ASAP7_75t_L

* RESET
vrst rst_n 0 pwl(0 0 10.5n 0 10.52n {vdd})

* COMPARATORS
* Levels change at 3 ns + k*4 ns, half way between reference edges.
vhi4 cmp_hi4 0 pwl(0 0 355n 0 355.02n {vdd} 359n {vdd} 359.02n 0)
vhi5 cmp_hi5 0 pwl(0 0 327n 0 327.02n {vdd} 331n {vdd} 331.02n 0
+ 363n 0 363.02n {vdd} 367n {vdd} 367.02n 0)
vlo4 cmp_lo4 0 pwl(0 0 363n 0 363.02n {vdd} 367n {vdd} 367.02n 0)
vlo5 cmp_lo5 0 pwl(0 0 331n 0 331.02n {vdd} 343n {vdd} 343.02n 0
+ 359n 0 359.02n {vdd} 363n {vdd} 363.02n 0)

vq1 cmp_hi1 0 0
vq2 cmp_hi2 0 0
vq3 cmp_hi3 0 0
vq6 cmp_hi6 0 0
vq7 cmp_hi7 0 0
vq8 cmp_hi8 0 0
vr1 cmp_lo1 0 0
vr2 cmp_lo2 0 0
vr3 cmp_lo3 0 0
vr6 cmp_lo6 0 0
vr7 cmp_lo7 0 0
vr8 cmp_lo8 0 0
vwide wide 0 0
vmiss miss 0 0

* REGISTER WRITES
* Each write is taken on one reference edge: pointer 7 with a preset (101 ns),
* pointer 4 restored without one (181 ns), trim 9 (201 ns), divider 3
* (221 ns) and control 0x03, force hold, during the pump run (373 ns).
* Address and data change only while reg_we is low.
vwe reg_we 0 pwl(0 0 99n 0 99.02n {vdd} 103n {vdd} 103.02n 0
+ 179n 0 179.02n {vdd} 183n {vdd} 183.02n 0
+ 199n 0 199.02n {vdd} 203n {vdd} 203.02n 0
+ 219n 0 219.02n {vdd} 223n {vdd} 223.02n 0
+ 371n 0 371.02n {vdd} 375n {vdd} 375.02n 0)
va2 reg_addr2 0 pwl(0 {vdd} 191n {vdd} 191.02n 0)
va1 reg_addr1 0 pwl(0 0 191n 0 191.02n {vdd} 211n {vdd} 211.02n 0)
va0 reg_addr0 0 pwl(0 {vdd} 300n {vdd} 300.02n 0)
vw7 reg_wdata7 0 pwl(0 0 141n 0 141.02n {vdd} 191n {vdd} 191.02n 0)
vw6 reg_wdata6 0 0
vw5 reg_wdata5 0 0
vw4 reg_wdata4 0 0
vw3 reg_wdata3 0 pwl(0 0 191n 0 191.02n {vdd} 211n {vdd} 211.02n 0)
vw2 reg_wdata2 0 pwl(0 {vdd} 191n {vdd} 191.02n 0)
vw1 reg_wdata1 0 pwl(0 {vdd} 141n {vdd} 141.02n 0 211n 0 211.02n {vdd})
vw0 reg_wdata0 0 pwl(0 {vdd} 141n {vdd} 141.02n 0 191n 0 191.02n {vdd})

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
rusage all
let tend = time[length(time) - 1]
if tend lt 399.9e-9
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let low20 = 0.2 * v(vdd)[0]
let high80 = 0.8 * v(vdd)[0]

* OBSERVED WORDS
let pval = 4 * (v(p2) gt half) + 2 * (v(p1) gt half) + (v(p0) gt half)
let cells_hi = 0
let cells_lo = 0
let cells_bup = 0
let cells_bdn = 0
let k = 1
let weight = 1
repeat 8
  let cells_hi = cells_hi + weight * (v(cell_hi$&k) gt half)
  let cells_lo = cells_lo + weight * (v(cell_lo$&k) gt half)
  let cells_bup = cells_bup + weight * (v(cell_bup$&k) gt half)
  let cells_bdn = cells_bdn + weight * (v(cell_bdn$&k) gt half)
  let k = k + 1
  let weight = 2 * weight
end
let flags = (v(preset) gt half) + 2 * (v(range_edge) gt half) + 4 * (v(restart) gt half)
let flags = flags + 8 * (v(pump_en) gt half) + 16 * (v(int_en) gt half)
let flags = flags + 32 * (v(guard) gt half) + 64 * (v(locked) gt half)
let trimval = 16 * (v(trim4) gt half) + 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half)
let trimval = trimval + 2 * (v(trim1) gt half) + (v(trim0) gt half)
let divval = 2 * (v(div_sel1) gt half) + (v(div_sel0) gt half)

* EXPECTED STATE
* Each row is: time, p, cell_hi, cell_lo, cell_bup, cell_bdn, flags, trim,
* div_sel. Cell k sits on bit k - 1. Flags are preset + 2 range_edge +
* 4 restart + 8 pump_en + 16 int_en + 32 guard + 64 locked. Reference edges
* fall at 1 ns + k*4 ns, the synchronised reset releases on the edge at 17 ns
* and the sequencer's first edge is 21 ns. Guard and locked stay low because
* the loop needs 64 quiet cycles in acquisition to lock.
* reset values: p = 4, cells up to L high, U and above low, restart held, mid-scale trim
compose check1 values 0.5n 4 15 240 0 0 4 16 2
* preset from the edge at 21 ns closes both cells of the pair to their rails
compose check2 values 50n 4 15 240 0 0 5 16 2
* preset over, pair free, keepers stay off while the pumps are stopped
compose check3 values 90n 4 7 224 0 0 4 16 2
* pointer write of 7 presets the new pair (cells 7 and 8) and sets range_edge
compose check4 values 110n 7 127 128 0 0 7 16 2
* 16 cycles after the write the pair is free again
compose check5 values 170n 7 63 0 0 0 6 16 2
* restore write (bit 7) sets p = 4 with the pair free and no preset
compose check6 values 186n 4 7 224 0 0 4 16 2
* trim register written, its output follows one cycle late
compose check7 values 202n 4 7 224 0 0 4 16 2
compose check8 values 206n 4 7 224 0 0 4 9 2
* divider register written, div_sel follows one cycle late
compose check9 values 222n 4 7 224 0 0 4 9 2
compose check10 values 226n 4 7 224 0 0 4 9 3
* bias wait: 64 cycles from 21 ns with restart high and the pumps stopped
compose check11 values 270n 4 7 224 0 0 4 9 3
* acquisition from the edge at 273 ns, outputs one cycle late at 277 ns
compose check12 values 278n 4 7 224 0 0 8 9 3
* integral pumps held for the first 12 cycles of acquisition, so no keepers
compose check13 values 322n 4 7 224 0 0 8 9 3
* integral pumps from 325 ns, both cells of the pair tune, keepers on L and U
compose check14 values 326n 4 7 224 8 16 24 9 3
* cmp_hi5 (U over Vu) moves the pointer up at 329 ns, keepers off on a move
compose check15 values 330n 5 15 192 0 0 24 9 3
* cmp_lo5 (L under Vd) waits out the two cycles of holdoff after the move
compose check16 values 334n 5 15 192 0 0 24 9 3
compose check17 values 338n 5 15 192 0 0 24 9 3
* and moves the pointer down at 341 ns
compose check18 values 342n 4 7 224 0 0 24 9 3
* keepers off through the holdoff after the move
compose check19 values 350n 4 7 224 0 0 24 9 3
* keepers back on the pair from 353 ns
compose check20 values 354n 4 7 224 8 16 24 9 3
* cmp_hi4 (L over Vu): L no longer tunes, so no keepers and no move
compose check21 values 358n 4 7 224 0 0 24 9 3
* cmp_lo5 (U under Vd): U no longer tunes, so no keepers and no move
compose check22 values 362n 4 7 224 0 0 24 9 3
* cmp_hi5 and cmp_lo4 together: no move, and both cells still tune
compose check23 values 366n 4 7 224 8 16 24 9 3
* force hold written at 373 ns, hold entered at 377 ns, outputs still in acquisition
compose check24 values 378n 4 7 224 8 16 24 9 3
* pumps stopped at 381 ns: keepers off, and cell 6, latched by the move down and
* still ramping, is released by its weak hold switch and keeps its level
compose check25 values 382n 4 7 192 0 0 0 9 3
compose check26 values 398n 4 7 192 0 0 0 9 3

let failures = 0
let checks = 26
let i = 1
repeat $&checks
  let row = check$&i
  let t = row[0]
  foreach name got_p got_hi got_lo got_bup got_bdn got_flags got_trim got_div
    let $name = -1
  end
  meas tran got_p find pval at=$&t
  meas tran got_hi find cells_hi at=$&t
  meas tran got_lo find cells_lo at=$&t
  meas tran got_bup find cells_bup at=$&t
  meas tran got_bdn find cells_bdn at=$&t
  meas tran got_flags find flags at=$&t
  meas tran got_trim find trimval at=$&t
  meas tran got_div find divval at=$&t
  let bad = (abs(got_p - row[1]) gt 0.5) + (abs(got_hi - row[2]) gt 0.5)
  let bad = bad + (abs(got_lo - row[3]) gt 0.5) + (abs(got_bup - row[4]) gt 0.5)
  let bad = bad + (abs(got_bdn - row[5]) gt 0.5) + (abs(got_flags - row[6]) gt 0.5)
  let bad = bad + (abs(got_trim - row[7]) gt 0.5) + (abs(got_div - row[8]) gt 0.5)
  echo "t = $&t s: p $&got_p cell_hi $&got_hi cell_lo $&got_lo cell_bup $&got_bup cell_bdn $&got_bdn flags $&got_flags trim $&got_trim div_sel $&got_div bad $&bad"
  if bad gt 0
    echo "FAIL check $&i at $&t s"
  end
  let failures = failures + (bad gt 0)
  let i = i + 1
end

* OUTPUT TIMING
* Edges of the move up (329 ns), the move down (341 ns), the pump stop
* (381 ns), the start-up preset (21 ns to 81 ns) and the write preset (101 ns).
foreach name t_clk_up t_hi4_up t_lo6_up t_clk_dn t_hi4_dn t_lo6_dn t_clk_stop t_lo6_stop t_clk_rel t_clk_start t_preset_rise t_preset_fall t_clk_wr t_preset_wr t_preset_wr_end hi4_rise lo6_fall high_level low_level
  let $name = -1
end
meas tran t_clk_up when v(clk_ref)=half rise=1 td=328n
meas tran t_hi4_up when v(cell_hi4)=half rise=1 td=328n
meas tran t_lo6_up when v(cell_lo6)=half fall=1 td=328n
meas tran t_clk_dn when v(clk_ref)=half rise=1 td=340n
meas tran t_hi4_dn when v(cell_hi4)=half fall=1 td=340n
meas tran t_lo6_dn when v(cell_lo6)=half rise=1 td=340n
meas tran t_clk_stop when v(clk_ref)=half rise=1 td=380n
meas tran t_lo6_stop when v(cell_lo6)=half fall=1 td=380n
meas tran t_clk_rel when v(clk_ref)=half rise=2 td=10.6n
meas tran t_clk_start when v(clk_ref)=half rise=3 td=10.6n
meas tran t_preset_rise when v(preset)=half rise=1 td=10.6n
meas tran t_preset_fall when v(preset)=half fall=1 td=10.6n
meas tran t_clk_wr when v(clk_ref)=half rise=1 td=100n
meas tran t_preset_wr when v(preset)=half rise=1 td=100n
meas tran t_preset_wr_end when v(preset)=half fall=1 td=100n
meas tran hi4_rise trig v(cell_hi4) val=$&low20 rise=1 td=328n targ v(cell_hi4) val=$&high80 rise=1 td=328n
meas tran lo6_fall trig v(cell_lo6) val=$&high80 fall=1 td=328n targ v(cell_lo6) val=$&low20 fall=1 td=328n
meas tran high_level find v(pump_en) at=370n
meas tran low_level find v(pump_en) at=395n

foreach name t_clk_up t_hi4_up t_lo6_up t_clk_dn t_hi4_dn t_lo6_dn t_clk_stop t_lo6_stop t_clk_rel t_clk_start t_preset_rise t_preset_fall t_clk_wr t_preset_wr t_preset_wr_end hi4_rise lo6_fall high_level low_level
  if $name lt 0
    echo "FAIL measurement $name"
    let failures = failures + 1
  end
end

let delay_hi4_up_ps = (t_hi4_up - t_clk_up) * 1e12
let delay_lo6_up_ps = (t_lo6_up - t_clk_up) * 1e12
let delay_hi4_down_ps = (t_hi4_dn - t_clk_dn) * 1e12
let delay_lo6_down_ps = (t_lo6_dn - t_clk_dn) * 1e12
let delay_lo6_stop_ps = (t_lo6_stop - t_clk_stop) * 1e12
let delay_preset_start_ps = (t_preset_rise - t_clk_start) * 1e12
let delay_preset_ps = (t_preset_wr - t_clk_wr) * 1e12
let rise_hi4_ps = hi4_rise * 1e12
let fall_lo6_ps = lo6_fall * 1e12
let preset_cycles_reset = (t_preset_fall - t_clk_rel) / 4n
let preset_cycles_write = (t_preset_wr_end - t_preset_wr) / 4n
print delay_hi4_up_ps delay_lo6_up_ps delay_hi4_down_ps delay_lo6_down_ps delay_lo6_stop_ps
print delay_preset_start_ps delay_preset_ps rise_hi4_ps fall_lo6_ps
print preset_cycles_reset preset_cycles_write high_level low_level

* Every output is a flop on clk_ref (or a flop gated by the reference loss)
* behind 1 ps of input bridge, 10 ps of model delay, a 5 ps ramp and a kit
* inverter. A delay outside 11 to 40 ps means the output moved on another edge.
foreach name delay_hi4_up_ps delay_lo6_up_ps delay_hi4_down_ps delay_lo6_down_ps delay_lo6_stop_ps delay_preset_start_ps delay_preset_ps
  if ($name lt 11) or ($name gt 40)
    echo "FAIL $name outside 11 to 40 ps"
    let failures = failures + 1
  end
end

* The preset count is loaded with 16 at reset and at a pointer write, and the
* start-up count runs from the synchronised release (17 ns).
foreach name preset_cycles_reset preset_cycles_write
  if abs($name - 16) gt 0.1
    echo "FAIL $name is not 16 cycles"
    let failures = failures + 1
  end
end

* pump_en must be a full level while the pumps run and near ground in hold
if (high_level lt high80) or (low_level gt low20)
  echo "FAIL pump_en levels"
  let failures = failures + 1
end

print failures
if failures gt 0
  quit 1
end
quit 0
.endc
.end

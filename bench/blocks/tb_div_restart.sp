tsp_div2 and tsp_divm restart, rst release to the first q and fb edges
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_div2.spice
.include ../../build/netlist/tsp_divm.spice

.param period=250p tedge=20p bit1=0 bit0=0 trel=300p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* CLOCK DRIVER
* Four kit inverters in parallel stand in for the 12-fin output of the phase buffer.
Vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Xpre 0 vdd src ckd INVx1_ASAP7_75t_L
Xdrv1 0 vdd ckd ck INVx1_ASAP7_75t_L
Xdrv2 0 vdd ckd ck INVx1_ASAP7_75t_L
Xdrv3 0 vdd ckd ck INVx1_ASAP7_75t_L
Xdrv4 0 vdd ckd ck INVx1_ASAP7_75t_L

* RESET AND CODE
Vrst rstsrc 0 pwl(0 0 {trel} 0 {trel+15p} {vdd})
Xrst 0 vdd rstsrc rst INVx1_ASAP7_75t_L
Vb1 b1n 0 {vdd*(1-bit1)}
Vb0 b0n 0 {vdd*(1-bit0)}
Xm1 0 vdd b1n m1 INVx1_ASAP7_75t_L
Xm0 0 vdd b0n m0 INVx1_ASAP7_75t_L

* DIVIDERS
Xdiv2 vdd_div 0 ck rst q qb tsp_div2
Xdivm vdd_div 0 q rst m1 m0 fb tsp_divm
Xfb 0 vdd fb fbload INVx1_ASAP7_75t_L

.options method=trap
.tran 0.5p 6n

.control
* Each code is released at a different quarter of the clock period.
let bad = 0
foreach code 0 1 2 3
  let b1 = floor($code / 2)
  let b0 = $code - 2 * b1
  let release = 300e-12 + $code * 62.5e-12
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam trel = $&release
  reset
  run
  let tend = time[length(time) - 1]
  if tend < 5.999e-9
    echo "transient stopped early for code $code"
    quit 1
  end
  let supply = v(vdd)[0]
  let half = supply / 2
  let n = length(time)

  let t_rel = 1e99
  let t_ck = 1e99
  let t_q = 1e99
  let t_fb = 1e99
  let q_before = 1e99
  let fb_before = 1e99
  meas tran t_rel when v(rst)=$&half fall=1
  meas tran q_before max v(q) from=0 to=$&t_rel
  meas tran fb_before max v(fb) from=0 to=$&t_rel
  meas tran t_ck when v(ck)=$&half rise=1 td=$&t_rel
  meas tran t_q when v(q)=$&half rise=1 td=$&t_rel
  meas tran t_fb when v(fb)=$&half rise=1 td=$&t_rel
  if t_fb > 1e90
    echo "code $code: no fb edge after release"
    let bad = 1
  else
    let tt = time[1,n-1]
    let win = (tt gt t_rel) * (tt le t_fb)
    let ck_hi = v(ck) gt half
    let ck_rise = (ck_hi[1,n-1] gt ck_hi[0,n-2]) * win
    let n_ck = mean(ck_rise) * (n - 1)
    let m = 6 + $code
    let d_q = (t_q - t_rel) * 1e12
    let d_ckq = (t_q - t_ck) * 1e12
    let d_fb = (t_fb - t_rel) * 1e12
    let ring_to_fb = d_fb - (n_ck - 1) * 250 - (t_ck - t_rel) * 1e12
    let q_hold = q_before / supply
    let fb_hold = fb_before / supply
    echo "code $code: m = $&m ck_edges_to_first_fb = $&n_ck"
    echo "code $code: rst_to_q_ps = $&d_q ck_to_q_ps = $&d_ckq rst_to_fb_ps = $&d_fb last_ck_to_fb_ps = $&ring_to_fb"
    echo "code $code: q_max_in_reset = $&q_hold fb_max_in_reset = $&fb_hold (fraction of vdd)"
    if abs(n_ck - (2 * m - 1)) > 0.01
      let bad = 1
    end
  end
end
echo "restart_count_errors = $&bad"
.endc
.end

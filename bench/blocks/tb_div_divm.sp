tsp_div2 and tsp_divm at a 4 GHz ring rate, input edges counted between fb edges for each code
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_div2.spice
.include ../../build/netlist/tsp_divm.spice

.param period=250p tedge=20p bit1=0 bit0=0

* SUPPLIES
* The two dividers share one source so that their power is read together.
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
Vrst rstsrc 0 pwl(0 0 300p 0 315p {vdd})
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
.tran 1p 14.5n

.control
let bad = 0
foreach code 0 1 2 3
  let b1 = floor($code / 2)
  let b0 = $code - 2 * b1
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  run
  let tend = time[length(time) - 1]
  if tend < 14.499e-9
    echo "transient stopped early for code $code"
    quit 1
  end
  let supply = v(vdd)[0]
  let half = supply / 2
  let n = length(time)

  * FB EDGES 2 TO 3
  let t2 = 1e99
  let t3 = 1e99
  let f2 = 1e99
  meas tran t2 when v(fb)=$&half rise=2
  meas tran t3 when v(fb)=$&half rise=3
  meas tran f2 when v(fb)=$&half fall=2
  if t3 > 1e90
    echo "code $code: fewer than three fb edges"
    let bad = 1
  else
    let tt = time[1,n-1]
    let win = (tt gt t2) * (tt le t3)
    let ck_hi = v(ck) gt half
    let ck_rise = (ck_hi[1,n-1] gt ck_hi[0,n-2]) * win
    let n_ck = mean(ck_rise) * (n - 1)
    let m = 6 + $code
    let high_ck = (f2 - t2) / 250e-12
    echo "code $code: m = $&m input_edges_between_fb = $&n_ck fb_high_input_cycles = $&high_ck"
    if abs(n_ck - 2 * m) > 0.01
      let bad = 1
    end

    * POWER OF BOTH DIVIDERS
    let iavg = 1e99
    meas tran iavg avg i(vdiv) from=$&t2 to=$&t3
    let p = -iavg * supply * 1e3
    echo "code $code: power_mw = $&p"
  end
end
echo "divm_count_errors = $&bad"
.endc
.end

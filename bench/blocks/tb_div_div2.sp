tsp_div2 highest toggle frequency, input stepped up
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_div2.spice

.param period=125p tedge=15p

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

* RESET
Vrst rstsrc 0 pwl(0 0 200p 0 215p {vdd})
Xrst 0 vdd rstsrc rst INVx1_ASAP7_75t_L

* DIVIDER AND ITS LOAD
* The clock input of tsp_divm is a 3-fin inverter into an 8-fin one, modelled by kit inverters.
Xdiv2 vdd_div 0 ck rst q qb tsp_div2
Xload 0 vdd q qload INVx1_ASAP7_75t_L
Xload1 0 vdd qload qload2 INVx1_ASAP7_75t_L
Xload2 0 vdd qload qload2 INVx1_ASAP7_75t_L
Xload3 0 vdd qload qload2 INVx1_ASAP7_75t_L

.options method=trap
.tran 0.5p 3n

.control
let supply = 0.70
let pass_top = 0
let failed = 0
foreach fghz 6 7 8 9 10 11 12 14 16 18
  let per = 1e-9 / $fghz
  alterparam period = $&per
  reset
  run
  let tend = time[length(time) - 1]
  if tend < 2.999e-9
    echo "transient stopped early at $fghz GHz"
    quit 1
  end
  let supply = v(vdd)[0]
  let half = supply / 2
  let n = length(time)

  * EDGE COUNTS AFTER 1 NS
  let win = time[1,n-1] ge 1e-9
  let ck_hi = v(ck) gt half
  let q_hi = v(q) gt half
  let ck_rise = (ck_hi[1,n-1] gt ck_hi[0,n-2]) * win
  let q_rise = (q_hi[1,n-1] gt q_hi[0,n-2]) * win
  let q_fall = (q_hi[1,n-1] lt q_hi[0,n-2]) * win
  let n_ck = mean(ck_rise) * (n - 1)
  let n_q = mean(q_rise) * (n - 1)
  let n_qf = mean(q_fall) * (n - 1)
  let expect = 2e-9 / per
  let ok = (abs(n_ck - 2 * n_q) le 1.01) * (abs(n_ck - expect) le 1.01) * (abs(n_q - n_qf) le 1.01)
  echo "f_in_ghz = $fghz ck_rises = $&n_ck q_rises = $&n_q q_falls = $&n_qf pass = $&ok"
  if ok > 0.5
    if failed < 0.5
      let pass_top = $fghz
    end
  else
    let failed = 1
  end
end
echo "div2_fmax_ghz = $&pass_top"
.endc
.end

tsp_divm highest input frequency at M = 6 and M = 9, input stepped up
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_divm.spice

.param period=250p tedge=20p bit1=0 bit0=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* CLOCK DRIVER
* One kit inverter has the strength of the q output of tsp_div2.
Vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Xpre 0 vdd src ckd INVx1_ASAP7_75t_L
Xdrv 0 vdd ckd ck INVx1_ASAP7_75t_L

* RESET AND CODE
Vrst rstsrc 0 pwl(0 0 200p 0 215p {vdd})
Xrst 0 vdd rstsrc rst INVx1_ASAP7_75t_L
Vb1 b1n 0 {vdd*(1-bit1)}
Vb0 b0n 0 {vdd*(1-bit0)}
Xm1 0 vdd b1n m1 INVx1_ASAP7_75t_L
Xm0 0 vdd b0n m0 INVx1_ASAP7_75t_L

* DIVIDER
Xdivm vdd_div 0 ck rst m1 m0 fb tsp_divm
Xfb 0 vdd fb fbload INVx1_ASAP7_75t_L

.options method=trap

.control
foreach code 0 3
  let b1 = floor($code / 2)
  let b0 = $code - 2 * b1
  let m = 6 + $code
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  let pass_top = 0
  let failed = 0
  foreach fghz 3.5 4 4.5 5 6 7 8
    if failed < 0.5
      let per = 1e-9 / $fghz
      let tstop = (4 * m + 3) * per + 0.3e-9
      alterparam period = $&per
      reset
      tran 0.5p $&tstop
      let tend = time[length(time) - 1]
      if tend < tstop * 0.9999
        echo "transient stopped early at $fghz GHz"
        quit 1
      end
      let supply = v(vdd)[0]
      let half = supply / 2
      let n = length(time)
      let t2 = 1e99
      let t3 = 1e99
      meas tran t2 when v(fb)=$&half rise=2
      meas tran t3 when v(fb)=$&half rise=3
      let n_ck = 0
      if t3 < 1e90
        let tt = time[1,n-1]
        let win = (tt gt t2) * (tt le t3)
        let ck_hi = v(ck) gt half
        let ck_rise = (ck_hi[1,n-1] gt ck_hi[0,n-2]) * win
        let n_ck = mean(ck_rise) * (n - 1)
      end
      echo "code $code f_in_ghz = $fghz input_edges_between_fb = $&n_ck expected = $&m"
      if abs(n_ck - m) < 0.01
        let pass_top = $fghz
      else
        let failed = 1
      end
    end
  end
  echo "divm_fmax_ghz_code$code = $&pass_top"
end
.endc
.end

tsp_phbuf at 4 GHz into a spine tap and into a divider input
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_phbuf.spice
.include ../../build/netlist/tsp_tap.spice

.param period=250p tedge=35p rsrc=1k

* SUPPLIES
* Each buffer has its own source so that its power can be read alone.
Vdd vdd 0 {vdd}
Vspine vdd_spine 0 {vdd}
Vdiv vdd_div 0 {vdd}

* RING PHASE
* Trapezoid behind 1 kOhm, about the output resistance of a starved ring stage.
* Ramps of 35 ps and 70 ps give phase edges (20 to 80%) near 20 ps and 40 ps.
Vphase src 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Rsrc src ph {rsrc}

* BUFFERS UNDER TEST
* Every ring phase drives two buffers, one to the spine and one to the divider or its dummy.
Xspine vdd_spine 0 ph out_spine tsp_phbuf
Xdiv vdd_div 0 ph out_div tsp_phbuf

* SPINE LOAD
Xtap1 vdd 0 out_spine tap1 lane1 tsp_tap
Xtap2 vdd 0 tap1 tap2 lane2 tsp_tap
Clane1 lane1 0 10f
Clane2 lane2 0 10f

* DIVIDER LOAD
Xck 0 vdd out_div ckb INVx1_ASAP7_75t_L
Xckload 0 vdd ckb ckbb INVx1_ASAP7_75t_L

.options method=trap

.control
foreach edge 35p 70p
  alterparam tedge = $edge
  reset
  tran 0.5p 3n
  let tend = time[length(time) - 1]
  echo "edge $edge t_end_ns = $&tend"
  if tend < 2.999e-9
    echo "transient stopped early"
    quit 1
  end

  let supply = v(vdd)[0]
  let half = supply / 2
  let low = 0.2 * supply
  let high = 0.8 * supply
  let start = 1.5e-9
  let stop = 2.5e-9

* INPUT PHASE
  let rise_low = 1e99
  let rise_high = 1e99
  let fall_high = 1e99
  let fall_low = 1e99
  meas tran rise_low when v(ph)=$&low rise=1 td=$&start
  meas tran rise_high when v(ph)=$&high rise=1 td=$&rise_low
  meas tran fall_high when v(ph)=$&high fall=1 td=$&start
  meas tran fall_low when v(ph)=$&low fall=1 td=$&fall_high
  foreach name rise_low rise_high fall_high fall_low
    if abs($name) > 1e90
      echo "measurement $name failed at the input"
      quit 1
    end
  end
  let x = (rise_high - rise_low) * 1e12
  echo "ramp{$edge}_in_rise_ps = $&x"
  let x = (fall_low - fall_high) * 1e12
  echo "ramp{$edge}_in_fall_ps = $&x"

* DELAY, EDGES, DUTY, POWER
  foreach load spine div
    let tr_in = 1e99
    let tr_out = 1e99
    let tf_in = 1e99
    let tf_out = 1e99
    let rise_low = 1e99
    let rise_high = 1e99
    let tr_next = 1e99
    let fall_high = 1e99
    let fall_low = 1e99
    let iavg = 1e99
    meas tran tr_in when v(ph)=$&half rise=1 td=$&start
    meas tran tr_out when v(out_$load)=$&half rise=1 td=$&tr_in
    meas tran tf_in when v(ph)=$&half fall=1 td=$&tr_in
    meas tran tf_out when v(out_$load)=$&half fall=1 td=$&tf_in
    meas tran tr_next when v(out_$load)=$&half rise=1 td=$&tf_out
    meas tran rise_low when v(out_$load)=$&low rise=1 td=$&start
    meas tran rise_high when v(out_$load)=$&high rise=1 td=$&rise_low
    meas tran fall_high when v(out_$load)=$&high fall=1 td=$&start
    meas tran fall_low when v(out_$load)=$&low fall=1 td=$&fall_high
    meas tran iavg avg i(v$load) from=$&start to=$&stop
    foreach name tr_in tr_out tf_in tf_out tr_next rise_low rise_high fall_high fall_low iavg
      if abs($name) > 1e90
        echo "measurement $name failed for the $load load"
        quit 1
      end
    end
    let x = (tr_out - tr_in) * 1e12
    echo "ramp{$edge}_{$load}_delay_rise_ps = $&x"
    let x = (tf_out - tf_in) * 1e12
    echo "ramp{$edge}_{$load}_delay_fall_ps = $&x"
    let x = (rise_high - rise_low) * 1e12
    echo "ramp{$edge}_{$load}_rise_ps = $&x"
    let x = (fall_low - fall_high) * 1e12
    echo "ramp{$edge}_{$load}_fall_ps = $&x"
    let x = 100 * (tf_out - tr_out) / (tr_next - tr_out)
    echo "ramp{$edge}_{$load}_duty_pct = $&x"
    let x = -iavg * supply * 1e3
    echo "ramp{$edge}_{$load}_power_mw = $&x"
  end
end
.endc
.end

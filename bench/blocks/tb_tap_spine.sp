tsp_tap four segments in series behind a phase buffer at 4 GHz
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_phbuf.spice
.include ../../build/netlist/tsp_tap.spice

.param period=250p tedge=50p rsrc=1k

* SUPPLIES
* The buffer and each tap have their own source so that their power can be read alone.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vtap1 vdd1 0 {vdd}
Vtap2 vdd2 0 {vdd}
Vtap3 vdd3 0 {vdd}
Vtap4 vdd4 0 {vdd}

* RING PHASE
* Trapezoid behind 1 kOhm, about the output resistance of a starved ring stage,
* with 30 ps phase edges (20 to 80%).
Vphase src 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Rsrc src ph {rsrc}
Xbuf vdd_buf 0 ph seg1 tsp_phbuf
Xdummy vdd 0 ph dummy tsp_phbuf
Xdummyload 0 vdd dummy dummyb INVx1_ASAP7_75t_L

* SPINE
* The last tap drives no further segment, as at the end of the spine.
Xtap1 vdd1 0 seg1 seg2 lane1 tsp_tap
Xtap2 vdd2 0 seg2 seg3 lane2 tsp_tap
Xtap3 vdd3 0 seg3 seg4 lane3 tsp_tap
Xtap4 vdd4 0 seg4 end lane4 tsp_tap
Clane1 lane1 0 10f
Clane2 lane2 0 10f
Clane3 lane3 0 10f
Clane4 lane4 0 10f

.options method=trap

.control
foreach wire 1 2
  alterparam kwire = $wire
  reset
  tran 0.5p 3n
  let tend = time[length(time) - 1]
  echo "kwire $wire t_end_ns = $&tend"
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

* REFERENCE EDGES AT THE BUFFER OUTPUT
  let tr_ref = 1e99
  let tf_ref = 1e99
  let tr_next = 1e99
  let iavg = 1e99
  meas tran iavg avg i(vbuf) from=$&start to=$&stop
  meas tran tr_ref when v(seg1)=$&half rise=1 td=$&start
  meas tran tf_ref when v(seg1)=$&half fall=1 td=$&tr_ref
  meas tran tr_next when v(seg1)=$&half rise=1 td=$&tf_ref
  foreach name tr_ref tf_ref tr_next iavg
    if abs($name) > 1e90
      echo "measurement $name failed"
      quit 1
    end
  end
  let duty_ref = (tf_ref - tr_ref) / (tr_next - tr_ref)
  let x = 100 * duty_ref
  echo "k{$wire}_buffer_duty_pct = $&x"
  let x = -iavg * supply * 1e3
  echo "k{$wire}_buffer_power_mw = $&x"

* PER TAP
* Delays are from the previous lane, or from the buffer output for the first tap.
  let tr_prev = tr_ref
  let tf_prev = tf_ref
  let total = 0
  foreach tap 1 2 3 4
    let tr = 1e99
    let tf = 1e99
    let tr_after = 1e99
    let fall_high = 1e99
    let fall_low = 1e99
    let rise_low = 1e99
    let rise_high = 1e99
    let iavg = 1e99
    meas tran tr when v(lane$tap)=$&half rise=1 td=$&tr_prev
    meas tran tf when v(lane$tap)=$&half fall=1 td=$&tf_prev
    meas tran tr_after when v(lane$tap)=$&half rise=1 td=$&tf
    meas tran rise_low when v(lane$tap)=$&low rise=1 td=$&start
    meas tran rise_high when v(lane$tap)=$&high rise=1 td=$&rise_low
    meas tran fall_high when v(lane$tap)=$&high fall=1 td=$&start
    meas tran fall_low when v(lane$tap)=$&low fall=1 td=$&fall_high
    meas tran iavg avg i(vtap$tap) from=$&start to=$&stop
    foreach name tr tf tr_after rise_low rise_high fall_high fall_low iavg
      if abs($name) > 1e90
        echo "measurement $name failed at tap $tap"
        quit 1
      end
    end
    let x = (tr - tr_prev) * 1e12
    echo "k{$wire}_tap{$tap}_delay_rise_ps = $&x"
    let x = (tf - tf_prev) * 1e12
    echo "k{$wire}_tap{$tap}_delay_fall_ps = $&x"
    let x = (rise_high - rise_low) * 1e12
    echo "k{$wire}_tap{$tap}_lane_rise_ps = $&x"
    let x = (fall_low - fall_high) * 1e12
    echo "k{$wire}_tap{$tap}_lane_fall_ps = $&x"
    let x = 100 * ((tf - tr) / (tr_after - tr) - duty_ref)
    echo "k{$wire}_tap{$tap}_duty_shift_pct = $&x"
    let x = -iavg * supply * 1e3
    echo "k{$wire}_tap{$tap}_power_mw = $&x"
    let total = total + x
    let tr_prev = tr
    let tf_prev = tf
  end
  let x = (tr_prev - tr_ref) * 1e12
  echo "k{$wire}_lane4_delay_rise_ps = $&x"
  let x = total / 4
  echo "k{$wire}_tap_power_mean_mw = $&x"
end
.endc
.end

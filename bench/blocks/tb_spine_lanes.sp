tsp_spine driven by eight 4 GHz phases through their phase buffers
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_phbuf.spice
.include ../../build/netlist/tsp_tap.spice
.include ../../spice/tsp_spine.spice

.param period=250p spacing=31.25p tedge=50p rsrc=1k

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vspine vdd_spine 0 {vdd}

* RING PHASES
* Trapezoids behind 1 kOhm, about the output resistance of a starved ring
* stage, with 30 ps phase edges (20 to 80%).
Vph0 src0 0 pulse(0 {vdd} {0*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph1 src1 0 pulse(0 {vdd} {1*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph2 src2 0 pulse(0 {vdd} {2*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph3 src3 0 pulse(0 {vdd} {3*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph4 src4 0 pulse(0 {vdd} {4*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph5 src5 0 pulse(0 {vdd} {5*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph6 src6 0 pulse(0 {vdd} {6*spacing} {tedge} {tedge} {period/2-tedge} {period})
Vph7 src7 0 pulse(0 {vdd} {7*spacing} {tedge} {tedge} {period/2-tedge} {period})
Rsrc0 src0 ph0 {rsrc}
Rsrc1 src1 ph1 {rsrc}
Rsrc2 src2 ph2 {rsrc}
Rsrc3 src3 ph3 {rsrc}
Rsrc4 src4 ph4 {rsrc}
Rsrc5 src5 ph5 {rsrc}
Rsrc6 src6 ph6 {rsrc}
Rsrc7 src7 ph7 {rsrc}

* PHASE BUFFERS
* Each phase also drives the divider's buffer or its dummy, as in the loop.
Xbuf0 vdd_buf 0 ph0 in0 tsp_phbuf
Xbuf1 vdd_buf 0 ph1 in1 tsp_phbuf
Xbuf2 vdd_buf 0 ph2 in2 tsp_phbuf
Xbuf3 vdd_buf 0 ph3 in3 tsp_phbuf
Xbuf4 vdd_buf 0 ph4 in4 tsp_phbuf
Xbuf5 vdd_buf 0 ph5 in5 tsp_phbuf
Xbuf6 vdd_buf 0 ph6 in6 tsp_phbuf
Xbuf7 vdd_buf 0 ph7 in7 tsp_phbuf
Xdummy0 vdd 0 ph0 dummy0 tsp_phbuf
Xdummy1 vdd 0 ph1 dummy1 tsp_phbuf
Xdummy2 vdd 0 ph2 dummy2 tsp_phbuf
Xdummy3 vdd 0 ph3 dummy3 tsp_phbuf
Xdummy4 vdd 0 ph4 dummy4 tsp_phbuf
Xdummy5 vdd 0 ph5 dummy5 tsp_phbuf
Xdummy6 vdd 0 ph6 dummy6 tsp_phbuf
Xdummy7 vdd 0 ph7 dummy7 tsp_phbuf
Xdload0 0 vdd dummy0 dload0 INVx1_ASAP7_75t_L
Xdload1 0 vdd dummy1 dload1 INVx1_ASAP7_75t_L
Xdload2 0 vdd dummy2 dload2 INVx1_ASAP7_75t_L
Xdload3 0 vdd dummy3 dload3 INVx1_ASAP7_75t_L
Xdload4 0 vdd dummy4 dload4 INVx1_ASAP7_75t_L
Xdload5 0 vdd dummy5 dload5 INVx1_ASAP7_75t_L
Xdload6 0 vdd dummy6 dload6 INVx1_ASAP7_75t_L
Xdload7 0 vdd dummy7 dload7 INVx1_ASAP7_75t_L

* SPINE
Xspine vdd_spine 0 in0 in1 in2 in3 in4 in5 in6 in7
+ lane0_0 lane0_1 lane0_2 lane0_3 lane0_4 lane0_5 lane0_6 lane0_7
+ lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7
+ lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7
+ lane3_0 lane3_1 lane3_2 lane3_3 lane3_4 lane3_5 lane3_6 lane3_7
+ tsp_spine

.options method=trap

.control
foreach wire 1 2
  alterparam kwire = $wire
  reset
  tran 0.5p 2.5n
  rusage all
  let tend = time[length(time) - 1]
  echo "kwire $wire t_end_ns = $&tend"
  if tend < 2.499e-9
    echo "transient stopped early"
    quit 1
  end

  let supply = v(vdd)[0]
  let half = supply / 2
  let start = 1.25e-9
  let stop = 2.25e-9

* POWER OVER FOUR CYCLES
  let ispine = 1e99
  let ibuf = 1e99
  meas tran ispine avg i(vspine) from=$&start to=$&stop
  meas tran ibuf avg i(vbuf) from=$&start to=$&stop
  if abs(ispine) > 1e90 or abs(ibuf) > 1e90
    echo "power measurement failed"
    quit 1
  end
  let x = -ispine * supply * 1e3
  echo "k{$wire}_spine_power_mw = $&x"
  let x = -ibuf * supply * 1e3
  echo "k{$wire}_buffers_power_mw = $&x"

* LANE DELAYS
* Each delay is from the phase's buffer output, the spine input, to the lane.
  let worst_rise = 0
  let worst_fall = 0
  foreach phase 0 1 2 3 4 5 6 7
    let tr_in = 1e99
    let tf_in = 1e99
    meas tran tr_in when v(in$phase)=$&half rise=1 td=$&start
    meas tran tf_in when v(in$phase)=$&half fall=1 td=$&tr_in
    if abs(tr_in) > 1e90 or abs(tf_in) > 1e90
      echo "measurement of the input of phase $phase failed"
      quit 1
    end
    foreach lane 0 1 2 3
      let tr = 1e99
      let tf = 1e99
      meas tran tr when v(lane{$lane}_{$phase})=$&half rise=1 td=$&tr_in
      meas tran tf when v(lane{$lane}_{$phase})=$&half fall=1 td=$&tf_in
      if abs(tr) > 1e90 or abs(tf) > 1e90
        echo "measurement of lane $lane phase $phase failed"
        quit 1
      end
      let rise = (tr - tr_in) * 1e12
      let fall = (tf - tf_in) * 1e12
      echo "k{$wire}_lane{$lane}_ph{$phase}_delay_rise_ps = $&rise"
      echo "k{$wire}_lane{$lane}_ph{$phase}_delay_fall_ps = $&fall"
      if $lane = 3 and rise > worst_rise
        let worst_rise = rise
      end
      if $lane = 3 and fall > worst_fall
        let worst_fall = fall
      end
    end
  end
  echo "k{$wire}_lane3_delay_rise_worst_ps = $&worst_rise"
  echo "k{$wire}_lane3_delay_fall_worst_ps = $&worst_fall"

* SPACING AT THE FAR LANE
* Rising edges of adjacent phases at lane 3, against 31.25 ps.
  let worst = 0
  foreach phase 0 1 2 3 4 5 6 7
    let next = $phase + 1
    let t0 = 1e99
    let t1 = 1e99
    meas tran t0 when v(lane3_{$phase})=$&half rise=1 td=$&start
    if $phase < 7
      meas tran t1 when v(lane3_{$&next})=$&half rise=1 td=$&t0
    else
      meas tran t1 when v(lane3_0)=$&half rise=1 td=$&t0
    end
    if abs(t0) > 1e90 or abs(t1) > 1e90
      echo "spacing measurement after phase $phase failed"
      quit 1
    end
    let x = (t1 - t0 - 31.25e-12) * 1e12
    echo "k{$wire}_lane3_spacing_error_ph{$phase}_ps = $&x"
    if abs(x) > abs(worst)
      let worst = x
    end
  end
  echo "k{$wire}_lane3_spacing_error_worst_ps = $&worst"
end
.endc
.end

tsp_mirror settling after a step of isum, loaded by tsp_ring
* corner file and netlists are absolute paths for now
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_mirror.spice
.include ../../build/netlist/tsp_ring.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vddl nbias 10u
nref nbias nbias 0 0 nmos_lvt l=40n nfin=2
vprop vprop 0 0.35

* ISUM STEP
* The cells add 5 uA to 155 uA to the base, which the mirror takes from its own reference.
iext isum 0 pwl(0 5u 1n 5u 1.02n 155u 4n 155u 4.02n 5u)

* RING HELD BY START
* The ring is held static so that only its gate load and start state are seen.
vstart startn 0 0
xstart 0 vddl startn start INVx1_ASAP7_75t_L

xmirror vdd 0 isum nbias vbp vbn tsp_mirror
xring vdd 0 vbp vbn vprop start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tsp_ring

xload0a 0 vddl ph0 y0a INVx1_ASAP7_75t_L
xload0b 0 vddl ph0 y0b INVx1_ASAP7_75t_L
xload1a 0 vddl ph1 y1a INVx1_ASAP7_75t_L
xload1b 0 vddl ph1 y1b INVx1_ASAP7_75t_L
xload2a 0 vddl ph2 y2a INVx1_ASAP7_75t_L
xload2b 0 vddl ph2 y2b INVx1_ASAP7_75t_L
xload3a 0 vddl ph3 y3a INVx1_ASAP7_75t_L
xload3b 0 vddl ph3 y3b INVx1_ASAP7_75t_L
xload4a 0 vddl ph4 y4a INVx1_ASAP7_75t_L
xload4b 0 vddl ph4 y4b INVx1_ASAP7_75t_L
xload5a 0 vddl ph5 y5a INVx1_ASAP7_75t_L
xload5b 0 vddl ph5 y5b INVx1_ASAP7_75t_L
xload6a 0 vddl ph6 y6a INVx1_ASAP7_75t_L
xload6b 0 vddl ph6 y6b INVx1_ASAP7_75t_L
xload7a 0 vddl ph7 y7a INVx1_ASAP7_75t_L
xload7b 0 vddl ph7 y7b INVx1_ASAP7_75t_L

.options method=trap
.control
set noaskquit
tran 1p 7n
let tend = time[length(time)-1]
if tend < 6.99e-9
  echo transient stopped early at $&tend
  quit 1
end

* SETTLING TO 1% OF THE STEP
* Each edge is judged against the mean over the last 0.5 ns before the next edge.
foreach node vbp vbn
  meas tran vlow avg v($node) from=0.5n to=1n
  meas tran vhigh avg v($node) from=3.5n to=4n
  meas tran vback avg v($node) from=6.5n to=7n
  let band = 0.01 * abs(vhigh - vlow)
  let upper = vhigh + band
  let lower = vhigh - band
  let ta = 0
  let tb = 0
  meas tran ta when v($node)=$&upper cross=last from=1n to=3.5n
  meas tran tb when v($node)=$&lower cross=last from=1n to=3.5n
  let rise_ps = (max(ta, tb) - 1n) * 1e12
  let upper = vback + band
  let lower = vback - band
  let ta = 0
  let tb = 0
  meas tran ta when v($node)=$&upper cross=last from=4n to=6.5n
  meas tran tb when v($node)=$&lower cross=last from=4n to=6.5n
  let fall_ps = (max(ta, tb) - 4n) * 1e12
  echo $node low = $&vlow high = $&vhigh settle_up_ps = $&rise_ps settle_down_ps = $&fall_ps
end
.endc
.end

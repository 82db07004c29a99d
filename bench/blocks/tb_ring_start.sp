tsp_ring start-up from the latched state and from the symmetric state
* corner file and netlists are absolute paths for now
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_mirror.spice
.include ../../build/netlist/tsp_ring.spice

.param high={vdd} low=0 seed=0 release=2n hold=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vddl nbias 10u
nref nbias nbias 0 0 nmos_lvt l=40n nfin=2
iext isum 0 80u
vprop vprop 0 0.35

* START THROUGH A KIT INVERTER
* hold=1 asserts start until the release time, hold=0 never asserts it.
vstart startn 0 pwl(0 {vdd*(1-hold)} {release} {vdd*(1-hold)} {release+20p} {vdd})
xstart 0 vddl startn start INVx1_ASAP7_75t_L

* DEVICE UNDER TEST
xmirror vdd 0 isum nbias vbp vbn tsp_mirror
xring vdd 0 vbp vbn vprop start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tsp_ring

* PHASE BUFFER INPUTS, TWO A PHASE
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

* INITIAL STATE
* Latched: both outputs of a stage equal, alternating from stage to stage.
* Symmetric: every phase at mid-supply, with a seed of +-seed on ph0 and ph4.
.ic v(ph0)={high+seed} v(ph4)={high-seed} v(ph5)={low} v(ph1)={low}
+ v(ph2)={high} v(ph6)={high} v(ph7)={low} v(ph3)={low}

.options method=trap
.control
set noaskquit
let fail = vector(2)
let fail[0] = 0
let vdd0 = 0

* CASES
* 1 latched with start, 2 latched without start, 3 symmetric with seed, 4 symmetric exact,
* 5 latched with start at the top current, where the drivers fight the start devices hardest
foreach case 1 2 3 4 5
  if $case = 1
    set name = latched_start
  end
  if $case = 2
    set name = latched_free
    alterparam hold = 0
  end
  if $case = 3
    set name = symmetric_seed
    alterparam high = {vdd/2}
    alterparam low = {vdd/2}
    alterparam seed = 0.005
  end
  if $case = 4
    set name = symmetric_exact
    alterparam seed = 0
  end
  if $case = 5
    set name = latched_start_200ua
    alterparam high = {vdd}
    alterparam low = 0
    alterparam hold = 1
  end
  reset
  if $case = 5
    alter iext dc = 160e-6
  end
  destroy all
  tran 1p 5n
  let tend = time[length(time)-1]
  let vh = 0.5 * v(vdd)[0]
  let t1 = -1
  let t4 = -1
  let vmax = -1
  let vmin = -1
  meas tran t1 when v(ph0)=$&vh rise=1 td=3n
  meas tran t4 when v(ph0)=$&vh rise=4 td=3n
  meas tran vmax max v(ph0) from=4n to=5n
  meas tran vmin min v(ph0) from=4n to=5n
  if (t1 > 0) and (t4 > 0) and (tend > 4.99e-9)
    let fghz = 3 / (t4 - t1) / 1e9
    echo $name oscillates f_ghz = $&fghz vmin = $&vmin vmax = $&vmax
  else
    echo $name does not oscillate, ph0 from $&vmin to $&vmax, tend = $&tend
  end
end
.endc
.end

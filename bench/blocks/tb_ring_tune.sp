tsp_ring tuning against isum and vprop, with tsp_mirror
* corner file and netlists are absolute paths for now
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_mirror.spice
.include ../../build/netlist/tsp_ring.spice

* SUPPLIES AND BIAS
* The ring and mirror have their own supply so that their power is measured alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vddl nbias 10u
nref nbias nbias 0 0 nmos_lvt l=40n nfin=2
iext isum 0 80u
vprop vprop 0 0.35

* START PULSE THROUGH A KIT INVERTER
vstart startn 0 pwl(0 0 300p 0 320p {vdd})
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

.options method=trap
.control
set noaskquit
* Accumulators live in the const plot and are only written by index, because
* a plain let after a transient makes a new vector in that transient's plot.
let base = vector(2)
let fail = vector(2)
let fail[0] = 0
let sweep = vector(4)
let isum4 = vector(2)

* FREQUENCY TABLE AT VPROP = VCM
let isums = vector(10)
let freqs = vector(10)
compose isums values 45u 65u 85u 105u 125u 145u 165u 185u 195u 205u
let index = 0

* The mirror's base current, from its own reference, read at the operating
* point with no cells' current, so that isum below is the whole summed current.
alter iext dc = 0
op
let base[0] = @n.xmirror.nmn8[ids]
let base_ua = base[0] * 1e6
echo base_ua = $&base_ua
destroy all

foreach isum 45u 65u 85u 105u 125u 145u 165u 185u 195u 205u
  let ext = $isum - base[0]
  alter iext dc = $&ext
  destroy all
  tran 1p 5n
  let tend = time[length(time)-1]
  let vh = 0.5 * v(vdd)[0]
  let t1 = -1
  let t4 = -1
  let tf = -1
  meas tran t1 when v(ph0)=$&vh rise=1 td=2.5n
  meas tran t4 when v(ph0)=$&vh rise=4 td=2.5n
  meas tran tf when v(ph0)=$&vh fall=1 td=$&t1
  if (t1 < 0) or (t4 < 0) or (tend < 4.99e-9)
    echo isum = $isum no oscillation or early stop, tend = $&tend
    let fail[0] = fail[0] + 1
    let freqs[index] = 0
  else
    let period = (t4 - t1) / 3
    let freqs[index] = 1 / period
    let duty = (tf - t1) / period
    meas tran iavg avg i(vdd) from=$&t1 to=$&t4
    meas tran vmax max v(ph0) from=$&t1 to=$&t4
    meas tran vmin min v(ph0) from=$&t1 to=$&t4
    meas tran ripple pp v(vbp) from=$&t1 to=$&t4
    let ripple_mv = ripple * 1e3
    let power = -iavg * v(vdd)[0]
    let worst = 0
    let k = 1
    foreach phase ph1 ph2 ph3 ph4 ph5 ph6 ph7
      let tk = -1
      meas tran tk when v($phase)=$&vh rise=1 td=$&t1
      let skew = abs(tk - t1 - k * period / 8)
      if skew > worst
        let worst = skew
      end
      let k = k + 1
    end
    let fghz = freqs[index] / 1e9
    let pmw = power * 1e3
    let sps = worst * 1e12
    echo isum = $isum f_ghz = $&fghz duty = $&duty vmin = $&vmin vmax = $&vmax spacing_err_ps = $&sps power_mw = $&pmw vbp_ripple_mv = $&ripple_mv
  end
  let index = index + 1
end

* ISUM NEAR 4 GHZ
let isum4[0] = 0
let j = 0
while j < 9
  if (freqs[j] <= 4e9) and (freqs[j+1] > 4e9)
    let isum4[0] = isums[j] + (4e9 - freqs[j]) * (isums[j+1] - isums[j]) / (freqs[j+1] - freqs[j])
  end
  let j = j + 1
end
let i4ua = isum4[0] * 1e6
echo isum_4ghz_ua = $&i4ua

* VPROP SWEEP AT THAT CURRENT
if isum4[0] > 0
  let ext = isum4[0] - base[0]
  alter iext dc = $&ext
  let sweep[0] = 0
  let sweep[1] = 0
  let sweep[2] = 0
  let sweep[3] = 1
  foreach vp 0.19 0.27 0.31 0.39 0.43 0.51
    alter vprop dc = $vp
    destroy all
    tran 1p 5n
    let tend = time[length(time)-1]
    let vh = 0.5 * v(vdd)[0]
    let t1 = -1
    let t4 = -1
    meas tran t1 when v(ph0)=$&vh rise=1 td=2.5n
    meas tran t4 when v(ph0)=$&vh rise=4 td=2.5n
    if (t1 < 0) or (t4 < 0) or (tend < 4.99e-9)
      echo vprop = $vp no oscillation or early stop
      let fail[0] = fail[0] + 1
      let sweep[3] = 0
    else
      let fv = 3 / (t4 - t1)
      if fv <= sweep[0]
        let sweep[3] = 0
      end
      let sweep[0] = fv
      if $vp = 0.31
        let sweep[1] = fv
      end
      if $vp = 0.39
        let sweep[2] = fv
      end
      let fghz = fv / 1e9
      echo vprop = $vp f_ghz = $&fghz
    end
  end
  let kp = (sweep[2] - sweep[1]) / 0.08 / 1e9
  let mono = sweep[3]
  echo kp_ghz_per_v = $&kp monotonic = $&mono
end

* FMAX AT ISUM = 200 UA AND VPROP = VCM + 0.16 V
alter iext dc = 160e-6
alter vprop dc = 0.51
destroy all
tran 1p 5n
let tend = time[length(time)-1]
let vh = 0.5 * v(vdd)[0]
let t1 = -1
let t4 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=2.5n
meas tran t4 when v(ph0)=$&vh rise=4 td=2.5n
if (t1 < 0) or (t4 < 0) or (tend < 4.99e-9)
  echo fmax run failed
  let fail[0] = fail[0] + 1
else
  let fmax = 3 / (t4 - t1) / 1e9
  echo fmax_ghz = $&fmax
end
let failures = fail[0]
echo failures = $&failures
.endc
.end

tsp_phbuf and four tsp_tap with per-device threshold mismatch at 4 GHz
* Slow corner, which the phase spacing row is judged at.
.include ../../build/corners/ss.inc
.include ../../build/netlist/tsp_phbuf.spice
.include ../../build/netlist/tsp_tap.spice

.param period=250p tedge=50p rsrc=1k

Vdd vdd 0 {vdd}

* RING PHASE
Vphase src 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Rsrc src ph {rsrc}
Xbuf vdd 0 ph seg1 tsp_phbuf
Xdummy vdd 0 ph dummy tsp_phbuf

* SPINE
Xtap1 vdd 0 seg1 seg2 lane1 tsp_tap
Xtap2 vdd 0 seg2 seg3 lane2 tsp_tap
Xtap3 vdd 0 seg3 seg4 lane3 tsp_tap
Xtap4 vdd 0 seg4 end lane4 tsp_tap
Clane1 lane1 0 10f
Clane2 lane2 0 10f
Clane3 lane3 0 10f
Clane4 lane4 0 10f

.options method=trap

.control
* MISMATCH DRAW
* Each device gets delvtrand from a fixed-seed draw of 10 mV sigma. The ASAP7
* models carry no mismatch statistics, so the draw is made here.
setseed 1
let sum = 0 * vector(6)
let square = 0 * vector(6)
let count = 0
foreach seed 1 2 3 4 5 6 7 8
  foreach dev nmp1a nmn1a nmp1b nmn1b nmp1c nmn1c nmp2a nmn2a nmp2b nmn2b nmp2c nmn2c nmp3a nmn3a nmp3b nmn3b nmp4a nmn4a nmp4b nmn4b nmp4c nmn4c nmp4d nmn4d
    let shift = 0.01 * sgauss(0)
    alter @n.xbuf.{$dev}[delvtrand] = $&shift
  end
  foreach tap xtap1 xtap2 xtap3 xtap4
    foreach dev nmpa0 nmna0 nmpo0 nmno0 nmpl0 nmnl0 nmpa1 nmna1 nmpo1 nmno1 nmpl1 nmnl1 nmpa2 nmna2 nmpo2 nmno2 nmpl2 nmnl2 nmpa3 nmna3 nmpo3 nmno3 nmpl3 nmnl3 nmpa4 nmna4 nmpo4 nmno4 nmpl4 nmnl4 nmpa5 nmna5 nmpo5 nmno5 nmpl5 nmnl5 nmpa6 nmna6 nmpo6 nmno6 nmpl6 nmnl6 nmpa7 nmna7 nmpo7 nmno7 nmpl7 nmnl7
      let shift = 0.01 * sgauss(0)
      alter @n.{$tap}.{$dev}[delvtrand] = $&shift
    end
  end
  tran 0.5p 2n
  let tend = time[length(time) - 1]
  if tend < 1.999e-9
    echo "transient stopped early at seed $seed"
    quit 1
  end

* RISING EDGES AFTER 1.5 NS
  let half = v(vdd)[0] / 2
  let edges = vector(6)
  let index = 0
  foreach node ph seg1 lane1 lane2 lane3 lane4
    let t = 1e99
    meas tran t when v($node)=$&half rise=1 td=1.5e-9
    if abs(t) > 1e90
      echo "measurement failed at $node, seed $seed"
      quit 1
    end
    let edges[index] = t
    let index = index + 1
  end

* STAGE DELAYS
* 0 buffer, 1 to 4 taps (the first from the buffer output), 5 phase to lane 4
  let delay = vector(6)
  let delay[0] = edges[1] - edges[0]
  let delay[1] = edges[2] - edges[1]
  let delay[2] = edges[3] - edges[2]
  let delay[3] = edges[4] - edges[3]
  let delay[4] = edges[5] - edges[4]
  let delay[5] = edges[5] - edges[0]
  let delay = delay * 1e12
  let sum = sum + delay
  let square = square + delay * delay
  let count = count + 1
  echo "seed $seed delays_ps = $&delay"
end

let mean = sum / count
let sigma = sqrt(abs(square / count - mean * mean) * count / (count - 1))
let x = sigma[0]
echo "buffer_delay_sigma_ps = $&x"
let x = (sigma[2] + sigma[3] + sigma[4]) / 3
echo "tap_delay_sigma_ps = $&x"
let x = sigma[5]
echo "lane4_arrival_sigma_ps = $&x"
.endc
.end

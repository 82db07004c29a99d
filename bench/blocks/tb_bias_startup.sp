tsp_bias and the mirror's base reference, start-up from a 50 ns supply ramp
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_bias.spice
.include ../../build/netlist/tsp_mirror.spice

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 50n {vdd})
Vmid mid 0 pwl(0 0 50n {vdd/2})

* DIV_SEL THROUGH KIT INVERTERS
* Code 2 (N = 16), inverters powered by the same ramp.
Xinv1 0 vdd 0 div_sel1 INVx1_ASAP7_75t_L
Xinv0 0 vdd vdd div_sel0 INVx1_ASAP7_75t_L

Xbias vdd 0 div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias

* MIRROR
* Its base reference starts from nbias; its supply current, the base with the
* quarter copy of the vbn branch and the reference's own branches, must settle too.
Vmir vdd vddm 0
Xmirror vddm 0 isum nbias vbp vbn tsp_mirror

* REFERENCE LOADS
Vin in_n mid 0
Nref_n in_n nbias 0 0 nmos_lvt l=40n nfin=2
Nload_n mid nbias 0 0 nmos_lvt l=40n nfin=22
Vip ip_n mid 0
Nref_p ip_n pbias vdd vdd pmos_lvt l=40n nfin=2
Nload_p mid pbias vdd vdd pmos_lvt l=40n nfin=6
Vii ii_n mid 0
Nref_i ii_n nint 0 0 nmos_lvt l=40n nfin=2
Nload_i mid nint 0 0 nmos_lvt l=40n nfin=30

.options method=trap
.tran 0.1n 500n 0 0.2n

.control
run
let tend_ns = time[length(time) - 1] * 1e9
echo "t_end_ns = $&tend_ns"
if tend_ns < 499.9
  echo "transient stopped early"
  quit 1
end

* SETTLING TO 2 PERCENT OF THE FINAL VALUE
* Times count from the start of the ramp. A signal inside the band for the whole run reports 0.
let i_nbias = -i(vin)
let i_pbias = i(vip)
let i_nint = -i(vii)
let i_mirror = i(vmir)
let worst = 0
foreach sig i_nbias i_pbias i_nint i_mirror vcm vu vd
  let final = {$sig}[length(time) - 1]
  let err = abs({$sig} / final - 1) - 0.02
  let tset = 0
  let k = length(time) - 1
  while k > 0
    if err[k] > 0
      let tset = time[k]
      break
    end
    let k = k - 1
  end
  let tset_ns = tset * 1e9
  if tset_ns > worst
    let worst = tset_ns
  end
  echo "settle_ns_$sig = $&tset_ns"
end
echo "startup_ns = $&worst"
let inb_ua = i_nbias[length(time) - 1] * 1e6
let ipb_ua = i_pbias[length(time) - 1] * 1e6
let iint_ua = i_nint[length(time) - 1] * 1e6
echo "final_i_nbias_ua = $&inb_ua"
echo "final_i_pbias_ua = $&ipb_ua"
echo "final_i_nint_ua = $&iint_ua"
let imir_ua = i_mirror[length(time) - 1] * 1e6
echo "final_i_mirror_ua = $&imir_ua"
.endc
.end

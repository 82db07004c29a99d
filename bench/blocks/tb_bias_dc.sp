tsp_bias operating point, reference currents, levels and power
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_bias.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vdig vdig 0 {vdd}
Vmid mid 0 {vdd/2}

* DIV_SEL THROUGH KIT INVERTERS
Vsel1b sel1b 0 0
Vsel0b sel0b 0 0
Xinv1 0 vdig sel1b div_sel1 INVx1_ASAP7_75t_L
Xinv0 0 vdig sel0b div_sel0 INVx1_ASAP7_75t_L

Xbias vdd 0 div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias

* REFERENCE LOADS
* One measured copy each, the rest lumped by fins into one device with the same gate area.
Vin in_n mid 0
Nref_n in_n nbias 0 0 nmos_lvt l=40n nfin=2
Nload_n mid nbias 0 0 nmos_lvt l=40n nfin=22
Vip ip_n mid 0
Nref_p ip_n pbias vload vload pmos_lvt l=40n nfin=2
Nload_p mid pbias vload vload pmos_lvt l=40n nfin=6
Vii ii_n mid 0
Nref_i ii_n nint 0 0 nmos_lvt l=40n nfin=2
Nload_i mid nint 0 0 nmos_lvt l=40n nfin=30

* VCM PROBE
Icm 0 vcm dc 0 ac 1
Iup 0 vu dc 0 ac 0
Idown 0 vd dc 0 ac 0

.control
op
let vsup = v(vdd)
set vsupply = "$&vsup"

* Control vectors live in the plot that made them, so each code recomputes from shell variables.
foreach code 0 1 2 3
  let b1 = floor($code / 2)
  let b0 = $code - 2 * b1
  let sb1 = (1 - b1) * $vsupply
  let sb0 = (1 - b0) * $vsupply
  alter Vsel1b dc = $&sb1
  alter Vsel0b dc = $&sb0
  op
  let iint_target = 11e-6 * (12 + 2 * $code) / 16
  let inb_ua = -i(vin) * 1e6
  let ipb_ua = i(vip) * 1e6
  let iint_ua = -i(vii) * 1e6
  let iint_err_pct = (-i(vii) / iint_target - 1) * 100
  let pwr_uw = -i(vdd) * $vsupply * 1e6
  let vcm_rel = v(vcm) / $vsupply
  let vu_rel = v(vu) / $vsupply
  let vd_rel = v(vd) / $vsupply
  echo "i_nbias_ua_$code = $&inb_ua"
  echo "i_pbias_ua_$code = $&ipb_ua"
  echo "i_nint_ua_$code = $&iint_ua"
  echo "i_nint_error_pct_$code = $&iint_err_pct"
  echo "power_uw_$code = $&pwr_uw"
  echo "vcm_over_vdd_$code = $&vcm_rel"
  echo "vu_over_vdd_$code = $&vu_rel"
  echo "vd_over_vdd_$code = $&vd_rel"
end

* SOURCE IMPEDANCE AT 1 KHZ
ac lin 1 1k 1k
let zcm = abs(v(vcm)) / 1e3
echo "vcm_source_kohm = $&zcm"
alter Icm ac = 0
alter Iup ac = 1
ac lin 1 1k 1k
let zu = abs(v(vu)) / 1e3
echo "vu_source_kohm = $&zu"
alter Iup ac = 0
alter Idown ac = 1
ac lin 1 1k 1k
let zd = abs(v(vd)) / 1e3
echo "vd_source_kohm = $&zd"
.endc
.end

tsp_pfd net pulse against phase error and reset pulse
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_pfd.spice

Vdd vdd 0 {vdd}

* CLOCKS THROUGH KIT INVERTERS
* The fb edge follows the ref edge by the phase error of each cycle.
Vref ref_src 0 pwl(0.0000n {vdd} 1.9900n {vdd} 2.0100n 0 3.9900n 0 4.0100n {vdd} 5.9900n {vdd}
+ 6.0100n 0 7.9900n 0 8.0100n {vdd} 9.9900n {vdd} 10.0100n 0 11.9900n 0 12.0100n {vdd} 13.9900n
+ {vdd} 14.0100n 0 15.9900n 0 16.0100n {vdd} 17.9900n {vdd} 18.0100n 0 19.9900n 0 20.0100n {vdd}
+ 21.9900n {vdd} 22.0100n 0 23.9900n 0 24.0100n {vdd} 25.9900n {vdd} 26.0100n 0 27.9900n 0
+ 28.0100n {vdd} 29.9900n {vdd} 30.0100n 0 31.9900n 0 32.0100n {vdd} 33.9900n {vdd} 34.0100n 0
+ 35.9900n 0 36.0100n {vdd} 37.9900n {vdd} 38.0100n 0 39.9900n 0 40.0100n {vdd} 41.9900n {vdd}
+ 42.0100n 0 43.9900n 0 44.0100n {vdd} 45.9900n {vdd} 46.0100n 0 47.9900n 0 48.0100n {vdd}
+ 49.9900n {vdd} 50.0100n 0 51.9900n 0 52.0100n {vdd} 53.9900n {vdd} 54.0100n 0 55.9900n 0
+ 56.0100n {vdd} 57.9900n {vdd} 58.0100n 0 59.9900n 0 60.0100n {vdd} 62.0000n {vdd})
Xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_L

Vfb fb_src 0 pwl(0.0000n {vdd} 1.9900n {vdd} 2.0100n 0 3.4900n 0 3.5100n {vdd} 5.9900n {vdd}
+ 6.0100n 0 7.4900n 0 7.5100n {vdd} 9.9900n {vdd} 10.0100n 0 11.4900n 0 11.5100n {vdd} 13.9920n
+ {vdd} 14.0120n 0 15.4920n 0 15.5120n {vdd} 17.9880n {vdd} 18.0080n 0 19.4880n 0 19.5080n {vdd}
+ 21.9950n {vdd} 22.0150n 0 23.4950n 0 23.5150n {vdd} 25.9850n {vdd} 26.0050n 0 27.4850n 0
+ 27.5050n {vdd} 30.0000n {vdd} 30.0200n 0 31.5000n 0 31.5200n {vdd} 33.9800n {vdd} 34.0000n 0
+ 35.4800n 0 35.5000n {vdd} 38.0200n {vdd} 38.0400n 0 39.5200n 0 39.5400n {vdd} 41.9600n {vdd}
+ 41.9800n 0 43.4600n 0 43.4800n {vdd} 46.0900n {vdd} 46.1100n 0 47.5900n 0 47.6100n {vdd}
+ 49.8900n {vdd} 49.9100n 0 51.3900n 0 51.4100n {vdd} 54.1900n {vdd} 54.2100n 0 55.6900n 0
+ 55.7100n {vdd} 57.7900n {vdd} 57.8100n 0 59.2900n 0 59.3100n {vdd} 62.0000n {vdd})
Xfb_drive 0 vdd fb_src fb INVx1_ASAP7_75t_L

* CONTROLS THROUGH KIT INVERTERS
Ven en_src 0 pwl(0.0000n 0)
Xen_drive 0 vdd en_src en INVx1_ASAP7_75t_L

Vint_en int_en_src 0 pwl(0.0000n 0)
Xint_en_drive 0 vdd int_en_src int_en INVx1_ASAP7_75t_L

Vrst rst_src 0 pwl(0.0000n 0 0.9900n 0 1.0100n {vdd})
Xrst_drive 0 vdd rst_src rst INVx1_ASAP7_75t_L

Vguard guard_src 0 pwl(0.0000n {vdd})
Xguard_drive 0 vdd guard_src guard INVx1_ASAP7_75t_L

Vforce_up force_up_src 0 pwl(0.0000n {vdd})
Xforce_up_drive 0 vdd force_up_src force_up INVx1_ASAP7_75t_L

Vforce_dn force_dn_src 0 pwl(0.0000n {vdd})
Xforce_dn_drive 0 vdd force_dn_src force_dn INVx1_ASAP7_75t_L

Xpfd vdd 0 ref fb en int_en rst guard force_up force_dn up upb dn dnb upi dni wide miss tsp_pfd

* STEERING GATE LOADS
Vtail_p tail_p 0 {0.6*vdd}
Vtail_n tail_n 0 {0.4*vdd}
Nload_up tail_p up tail_p vdd pmos_lvt l=20n nfin=4
Nload_upb tail_p upb tail_p vdd pmos_lvt l=20n nfin=4
Nload_dn tail_n dn tail_n 0 nmos_lvt l=20n nfin=4
Nload_dnb tail_n dnb tail_n 0 nmos_lvt l=20n nfin=4

* INTEGRAL LOADS
* Sixteen inverter inputs of nfin=2, lumped into one inverter each.
Nupi_p upi_load upi vdd vdd pmos_lvt l=20n nfin=32
Nupi_n upi_load upi 0 0 nmos_lvt l=20n nfin=32
Ndni_p dni_load dni vdd vdd pmos_lvt l=20n nfin=32
Ndni_n dni_load dni 0 0 nmos_lvt l=20n nfin=32

* FLAG LOADS
Xwide_load 0 vdd wide wide_load INVx1_ASAP7_75t_L
Xmiss_load 0 vdd miss miss_load INVx1_ASAP7_75t_L

.options method=trap
.tran 1p 62.0n 0 1p

.control
run
let tend = time[length(time) - 1]
echo "t_end_ns = $&tend"
if tend < 61.99e-9
  echo "transient stopped early"
  quit 1
end
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2

* WIDTHS PER CYCLE
let errors = 0 * vector(15)
let errors[3] = 2
let errors[4] = -2
let errors[5] = 5
let errors[6] = -5
let errors[7] = 10
let errors[8] = -10
let errors[9] = 30
let errors[10] = -30
let errors[11] = 100
let errors[12] = -100
let errors[13] = 200
let errors[14] = -200
let net = vector(15)
let overlap = vector(15)
let k = 0
while k < 15
  let t0 = 1.0e-9 + k * 4.0e-9
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  meas tran upr when v(up)=$&half rise=1 td=$&t0
  meas tran upf when v(up)=$&half fall=1 td=$&t0
  meas tran dnr when v(dn)=$&half rise=1 td=$&t0
  meas tran dnf when v(dn)=$&half fall=1 td=$&t0
  if upr < 0 | upf < 0 | dnr < 0 | dnf < 0
    echo "measurement failed in cycle $&k"
    quit 1
  end
  let up_ps = (upf - upr) * 1e12
  let dn_ps = (dnf - dnr) * 1e12
  let net[k] = up_ps - dn_ps
  let netk = net[k]
  let first_fall = upf
  if dnf < upf
    let first_fall = dnf
  end
  let last_rise = upr
  if dnr > upr
    let last_rise = dnr
  end
  let overlap[k] = (first_fall - last_rise) * 1e12
  let ovk = overlap[k]
  let errk = errors[k]
  echo "cycle $&k error_ps $&errk up_ps $&up_ps dn_ps $&dn_ps net_ps $&netk overlap_ps $&ovk"
  let k = k + 1
end

* FIGURES
* The third zero-error cycle is the reference for the offset.
let offset = net[2]
let reset_pulse_ps = overlap[2]
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "static_offset_ps = $&offset"
let k = 3
while k < 15
  let gain = (net[k] - offset) / errors[k]
  let errk = errors[k]
  echo "gain_at_$&errk = $&gain"
  let k = k + 1
end
let ov_min = vecmin(overlap)
let ov_max = vecmax(overlap)
echo "reset_pulse_min_ps = $&ov_min"
echo "reset_pulse_max_ps = $&ov_max"

* COMPLEMENT CROSSING
meas tran t_up when v(up)=$&half rise=1 td=9n
meas tran t_upb when v(upb)=$&half fall=1 td=9n
meas tran t_x when v(up)=v(upb) td=9n cross=1
meas tran v_x find v(up) at=t_x
let skew_up_ps = (t_upb - t_up) * 1e12
let cross_up_rel = v_x / vsupply
echo "skew_up_ps = $&skew_up_ps"
echo "cross_up_rel = $&cross_up_rel"
meas tran t_upf when v(up)=$&half fall=1 td=9n
meas tran t_upbr when v(upb)=$&half rise=1 td=9n
meas tran t_x2 when v(up)=v(upb) td=9n cross=2
meas tran v_x2 find v(up) at=t_x2
let skew_up_fall_ps = (t_upbr - t_upf) * 1e12
let cross_up_fall_rel = v_x2 / vsupply
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "cross_up_fall_rel = $&cross_up_fall_rel"
meas tran t_dn when v(dn)=$&half rise=1 td=9n
meas tran t_dnb when v(dnb)=$&half fall=1 td=9n
meas tran t_y when v(dn)=v(dnb) td=9n cross=1
meas tran v_y find v(dn) at=t_y
let skew_dn_ps = (t_dnb - t_dn) * 1e12
let cross_dn_rel = v_y / vsupply
echo "skew_dn_ps = $&skew_dn_ps"
echo "cross_dn_rel = $&cross_dn_rel"
meas tran t_dnf when v(dn)=$&half fall=1 td=9n
meas tran t_dnbr when v(dnb)=$&half rise=1 td=9n
meas tran t_y2 when v(dn)=v(dnb) td=9n cross=2
meas tran v_y2 find v(dn) at=t_y2
let skew_dn_fall_ps = (t_dnbr - t_dnf) * 1e12
let cross_dn_fall_rel = v_y2 / vsupply
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "cross_dn_fall_rel = $&cross_dn_fall_rel"
meas tran t_ref when v(ref)=$&half rise=1 td=9n
let ref_to_up_ps = (t_up - t_ref) * 1e12
echo "ref_to_up_ps = $&ref_to_up_ps"
meas tran t_upi when v(upi)=$&half rise=1 td=9n
meas tran t_dni when v(dni)=$&half rise=1 td=9n
let upi_to_dni_ps = (t_dni - t_upi) * 1e12
echo "upi_skew_ps = $&upi_to_dni_ps"
meas tran idd avg i(vdd) from=6n to=62.0n
let power_uw = -idd * vsupply * 1e6
echo "power_uw = $&power_uw"
.endc
.end

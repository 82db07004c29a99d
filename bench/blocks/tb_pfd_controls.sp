tsp_pfd enable, integral gating, guard, forcing, reset and flags
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_pfd.spice

Vdd vdd 0 {vdd}

* CLOCKS THROUGH KIT INVERTERS
* Errors of 1 ns in the first four cycles, no ref edge at 42 ns, 40 and 100 ps at 54 and 58 ns.
Vref ref_src 0 pwl(0.0000n {vdd} 1.9900n {vdd} 2.0100n 0 3.9900n 0 4.0100n {vdd} 5.9900n {vdd}
+ 6.0100n 0 7.9900n 0 8.0100n {vdd} 9.9900n {vdd} 10.0100n 0 11.9900n 0 12.0100n {vdd} 13.9900n
+ {vdd} 14.0100n 0 15.9900n 0 16.0100n {vdd} 17.9900n {vdd} 18.0100n 0 19.9900n 0 20.0100n {vdd}
+ 21.9900n {vdd} 22.0100n 0 23.9900n 0 24.0100n {vdd} 25.9900n {vdd} 26.0100n 0 27.9900n 0
+ 28.0100n {vdd} 29.9900n {vdd} 30.0100n 0 31.9900n 0 32.0100n {vdd} 33.9900n {vdd} 34.0100n 0
+ 35.9900n 0 36.0100n {vdd} 37.9900n {vdd} 38.0100n 0 39.9900n 0 40.0100n {vdd} 45.9900n {vdd}
+ 46.0100n 0 47.9900n 0 48.0100n {vdd} 49.9900n {vdd} 50.0100n 0 51.9900n 0 52.0100n {vdd}
+ 53.9900n {vdd} 54.0100n 0 55.9900n 0 56.0100n {vdd} 57.9900n {vdd} 58.0100n 0 59.9900n 0
+ 60.0100n {vdd} 61.9900n {vdd} 62.0100n 0 63.9900n 0 64.0100n {vdd} 65.9900n {vdd} 66.0100n 0
+ 67.9900n 0 68.0100n {vdd} 70.0000n {vdd})
Xref_drive 0 vdd ref_src ref INVx1_ASAP7_75t_L

Vfb fb_src 0 pwl(0.0000n {vdd} 2.9900n {vdd} 3.0100n 0 4.4900n 0 4.5100n {vdd} 6.9900n {vdd}
+ 7.0100n 0 8.4900n 0 8.5100n {vdd} 8.9900n {vdd} 9.0100n 0 10.4900n 0 10.5100n {vdd} 14.9900n
+ {vdd} 15.0100n 0 16.4900n 0 16.5100n {vdd} 17.9900n {vdd} 18.0100n 0 19.4900n 0 19.5100n {vdd}
+ 21.9900n {vdd} 22.0100n 0 23.4900n 0 23.5100n {vdd} 25.9900n {vdd} 26.0100n 0 27.4900n 0
+ 27.5100n {vdd} 29.9900n {vdd} 30.0100n 0 31.4900n 0 31.5100n {vdd} 33.9900n {vdd} 34.0100n 0
+ 35.4900n 0 35.5100n {vdd} 37.9900n {vdd} 38.0100n 0 39.4900n 0 39.5100n {vdd} 41.9900n {vdd}
+ 42.0100n 0 43.4900n 0 43.5100n {vdd} 45.9900n {vdd} 46.0100n 0 47.4900n 0 47.5100n {vdd}
+ 49.9900n {vdd} 50.0100n 0 51.4900n 0 51.5100n {vdd} 54.0300n {vdd} 54.0500n 0 55.5300n 0
+ 55.5500n {vdd} 58.0900n {vdd} 58.1100n 0 59.5900n 0 59.6100n {vdd} 61.9900n {vdd} 62.0100n 0
+ 63.4900n 0 63.5100n {vdd} 65.9900n {vdd} 66.0100n 0 67.4900n 0 67.5100n {vdd} 70.0000n {vdd})
Xfb_drive 0 vdd fb_src fb INVx1_ASAP7_75t_L

* CONTROLS THROUGH KIT INVERTERS
Ven en_src 0 pwl(0.0000n 0 20.9900n 0 21.0100n {vdd} 29.4900n {vdd} 29.5100n 0)
Xen_drive 0 vdd en_src en INVx1_ASAP7_75t_L

Vint_en int_en_src 0 pwl(0.0000n 0 12.9900n 0 13.0100n {vdd} 16.9900n {vdd} 17.0100n 0)
Xint_en_drive 0 vdd int_en_src int_en INVx1_ASAP7_75t_L

Vrst rst_src 0 pwl(0.0000n 0 0.9900n 0 1.0100n {vdd} 33.4900n {vdd} 33.5100n 0 35.4900n 0 35.5100n {vdd})
Xrst_drive 0 vdd rst_src rst INVx1_ASAP7_75t_L

Vguard guard_src 0 pwl(0.0000n {vdd} 4.9900n {vdd} 5.0100n 0)
Xguard_drive 0 vdd guard_src guard INVx1_ASAP7_75t_L

Vforce_up force_up_src 0 pwl(0.0000n {vdd} 22.9900n {vdd} 23.0100n 0 23.9900n 0 24.0100n {vdd})
Xforce_up_drive 0 vdd force_up_src force_up INVx1_ASAP7_75t_L

Vforce_dn force_dn_src 0 pwl(0.0000n {vdd} 26.9900n {vdd} 27.0100n 0 27.9900n 0 28.0100n {vdd})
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
.tran 1p 70.0n 0 1p

.control
run
let tend = time[length(time) - 1]
echo "t_end_ns = $&tend"
if tend < 69.99e-9
  echo "transient stopped early"
  quit 1
end
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2

* PULSE WIDTHS
* name, signal, start of the search
let r_upi_open = -1
let f_upi_open = -1
meas tran r_upi_open when v(upi)=$&half rise=1 td=1.5n
meas tran f_upi_open when v(upi)=$&half fall=1 td=1.5n
if r_upi_open < 0 | f_upi_open < 0
  echo "no upi pulse after 1.5 ns"
  quit 1
end
let upi_open_ns = (f_upi_open - r_upi_open) * 1e9
echo "upi_open_ns = $&upi_open_ns"
let r_up_1ns = -1
let f_up_1ns = -1
meas tran r_up_1ns when v(up)=$&half rise=1 td=1.5n
meas tran f_up_1ns when v(up)=$&half fall=1 td=1.5n
if r_up_1ns < 0 | f_up_1ns < 0
  echo "no up pulse after 1.5 ns"
  quit 1
end
let up_1ns_ns = (f_up_1ns - r_up_1ns) * 1e9
echo "up_1ns_ns = $&up_1ns_ns"
let r_upi_clip = -1
let f_upi_clip = -1
meas tran r_upi_clip when v(upi)=$&half rise=1 td=5.5n
meas tran f_upi_clip when v(upi)=$&half fall=1 td=5.5n
if r_upi_clip < 0 | f_upi_clip < 0
  echo "no upi pulse after 5.5 ns"
  quit 1
end
let upi_clip_ns = (f_upi_clip - r_upi_clip) * 1e9
echo "upi_clip_ns = $&upi_clip_ns"
let r_dni_clip = -1
let f_dni_clip = -1
meas tran r_dni_clip when v(dni)=$&half rise=1 td=8.5n
meas tran f_dni_clip when v(dni)=$&half fall=1 td=8.5n
if r_dni_clip < 0 | f_dni_clip < 0
  echo "no dni pulse after 8.5 ns"
  quit 1
end
let dni_clip_ns = (f_dni_clip - r_dni_clip) * 1e9
echo "dni_clip_ns = $&dni_clip_ns"
let r_dn_1ns = -1
let f_dn_1ns = -1
meas tran r_dn_1ns when v(dn)=$&half rise=1 td=8.5n
meas tran f_dn_1ns when v(dn)=$&half fall=1 td=8.5n
if r_dn_1ns < 0 | f_dn_1ns < 0
  echo "no dn pulse after 8.5 ns"
  quit 1
end
let dn_1ns_ns = (f_dn_1ns - r_dn_1ns) * 1e9
echo "dn_1ns_ns = $&dn_1ns_ns"
let r_up_int_off = -1
let f_up_int_off = -1
meas tran r_up_int_off when v(up)=$&half rise=1 td=13.5n
meas tran f_up_int_off when v(up)=$&half fall=1 td=13.5n
if r_up_int_off < 0 | f_up_int_off < 0
  echo "no up pulse after 13.5 ns"
  quit 1
end
let up_int_off_ns = (f_up_int_off - r_up_int_off) * 1e9
echo "up_int_off_ns = $&up_int_off_ns"

* LEVELS IN WINDOWS
* name, signal, from, to (ns)
meas tran upi_int_off_max max v(upi) from=13.5n to=17.0n
echo "upi_int_off_max_v = $&upi_int_off_max"
meas tran up_en_off_max max v(up) from=21.5n to=22.9n
echo "up_en_off_max_v = $&up_en_off_max"
meas tran dn_en_off_max max v(dn) from=21.5n to=26.9n
echo "dn_en_off_max_v = $&dn_en_off_max"
meas tran upi_force_max max v(upi) from=21.5n to=29.4n
echo "upi_force_max_v = $&upi_force_max"
meas tran dni_force_max max v(dni) from=21.5n to=29.4n
echo "dni_force_max_v = $&dni_force_max"
meas tran dn_force_up_max max v(dn) from=23.1n to=23.9n
echo "dn_force_up_max_v = $&dn_force_up_max"
meas tran upb_force_up_max max v(upb) from=23.3n to=23.9n
echo "upb_force_up_max_v = $&upb_force_up_max"
meas tran up_force_dn_max max v(up) from=27.1n to=27.9n
echo "up_force_dn_max_v = $&up_force_dn_max"
meas tran dnb_force_dn_max max v(dnb) from=27.3n to=27.9n
echo "dnb_force_dn_max_v = $&dnb_force_dn_max"
meas tran up_rst_max max v(up) from=33.8n to=35.4n
echo "up_rst_max_v = $&up_rst_max"
meas tran dn_rst_max max v(dn) from=33.8n to=35.4n
echo "dn_rst_max_v = $&dn_rst_max"
meas tran wide_rst_max max v(wide) from=34.0n to=35.4n
echo "wide_rst_max_v = $&wide_rst_max"
meas tran up_after_en_max max v(up) from=30.5n to=31.9n
echo "up_after_en_max_v = $&up_after_en_max"

* LEVELS AT SAMPLING INSTANTS
* Flags are read 0.1 ns before the ref edge that the logic samples on.
meas tran up_forced find v(up) at=23.5n
let up_forced_rel = up_forced / vsupply
echo "up_forced_rel = $&up_forced_rel"
meas tran dn_forced find v(dn) at=27.5n
let dn_forced_rel = dn_forced / vsupply
echo "dn_forced_rel = $&dn_forced_rel"
meas tran wide_after_1ns find v(wide) at=17.9n
let wide_after_1ns_rel = wide_after_1ns / vsupply
echo "wide_after_1ns_rel = $&wide_after_1ns_rel"
meas tran wide_after_zero find v(wide) at=21.9n
let wide_after_zero_rel = wide_after_zero / vsupply
echo "wide_after_zero_rel = $&wide_after_zero_rel"
meas tran miss_before find v(miss) at=45.9n
let miss_before_rel = miss_before / vsupply
echo "miss_before_rel = $&miss_before_rel"
meas tran miss_after_gap find v(miss) at=49.9n
let miss_after_gap_rel = miss_after_gap / vsupply
echo "miss_after_gap_rel = $&miss_after_gap_rel"
meas tran miss_recovered find v(miss) at=53.9n
let miss_recovered_rel = miss_recovered / vsupply
echo "miss_recovered_rel = $&miss_recovered_rel"
meas tran wide_after_40ps find v(wide) at=57.9n
let wide_after_40ps_rel = wide_after_40ps / vsupply
echo "wide_after_40ps_rel = $&wide_after_40ps_rel"
meas tran wide_after_100ps find v(wide) at=61.9n
let wide_after_100ps_rel = wide_after_100ps / vsupply
echo "wide_after_100ps_rel = $&wide_after_100ps_rel"
meas tran wide_after_zero_again find v(wide) at=65.9n
let wide_after_zero_again_rel = wide_after_zero_again / vsupply
echo "wide_after_zero_again_rel = $&wide_after_zero_again_rel"
.endc
.end

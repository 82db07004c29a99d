tb_cpprop_pulse: charge of one up pulse and of an up-dn overlap
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_cpprop.spice
.include ../../build/netlist/kit_cells.spice

.param b4=0 b3=1 b2=0 b1=1 b0=0
.param edge=20p

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref 0 nbias 10u
Nref nbias nbias 0 0 nmos_lvt l=40n nfin=2
Vcmsrc cmsrc 0 0.35
Rcm cmsrc vcm 10k
Ccm vcm 0 4p

* PULSE SOURCES
* Each pin has its own kit inverter, fed the complement of its level, so up
* and upb switch together as they do behind the PFD's output stage.
* Window 1: up alone, 100 ps from 2 ns. Window 2: up and dn for 40 ps from 12 ns.
Vupin upin 0 PWL(0 {vdd} {2n-edge/2} {vdd} {2n+edge/2} 0 {2.1n-edge/2} 0 {2.1n+edge/2} {vdd}
+ {12n-edge/2} {vdd} {12n+edge/2} 0 {12.04n-edge/2} 0 {12.04n+edge/2} {vdd})
Vupbin upbin 0 PWL(0 0 {2n-edge/2} 0 {2n+edge/2} {vdd} {2.1n-edge/2} {vdd} {2.1n+edge/2} 0
+ {12n-edge/2} 0 {12n+edge/2} {vdd} {12.04n-edge/2} {vdd} {12.04n+edge/2} 0)
Vdnin dnin 0 PWL(0 {vdd} {12n-edge/2} {vdd} {12n+edge/2} 0 {12.04n-edge/2} 0 {12.04n+edge/2} {vdd})
Vdnbin dnbin 0 PWL(0 0 {12n-edge/2} 0 {12n+edge/2} {vdd} {12.04n-edge/2} {vdd} {12.04n+edge/2} 0)
Xdrvup 0 vdd upin up INVx1_ASAP7_75t_L
Xdrvupb 0 vdd upbin upb INVx1_ASAP7_75t_L
Xdrvdn 0 vdd dnin dn INVx1_ASAP7_75t_L
Xdrvdnb 0 vdd dnbin dnb INVx1_ASAP7_75t_L

* TRIM
Vt4 t4in 0 {(1-b4)*vdd}
Vt3 t3in 0 {(1-b3)*vdd}
Vt2 t2in 0 {(1-b2)*vdd}
Vt1 t1in 0 {(1-b1)*vdd}
Vt0 t0in 0 {(1-b0)*vdd}
Xdrvt4 0 vdd t4in trim4 INVx1_ASAP7_75t_L
Xdrvt3 0 vdd t3in trim3 INVx1_ASAP7_75t_L
Xdrvt2 0 vdd t2in trim2 INVx1_ASAP7_75t_L
Xdrvt1 0 vdd t1in trim1 INVx1_ASAP7_75t_L
Xdrvt0 0 vdd t0in trim0 INVx1_ASAP7_75t_L

Xdut vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop tsp_cpprop

* Voltage across R and Cr, for the charge integral
Bacross across 0 V = v(vprop) - v(vcm)
Bdump dump_error 0 V = v(xdut.dump) - v(vprop)

.control
option method=trap
foreach code 10 31
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  set s4 = $&bit4
  set s3 = $&bit3
  set s2 = $&bit2
  set s1 = $&bit1
  set s0 = $&bit0
  alterparam b4 = $s4
  alterparam b3 = $s3
  alterparam b2 = $s2
  alterparam b1 = $s1
  alterparam b0 = $s0
  reset
  tran 0.5p 22n 0 0.5p
  let tend = time[length(time) - 1]
  if tend < 21.99n
    echo "transient stopped early at code $code"
    quit 1
  end

  * PIN PULSE WIDTHS
  meas tran upwidth trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1
  meas tran overlapup trig v(up) val=0.35 rise=2 targ v(up) val=0.35 fall=2
  meas tran overlapdn trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1

  * CHARGE INTO R AND CR
  let rprop = @r.xdut.r1[resistance]
  let cprop = @c.xdut.c3[capacitance]
  meas tran a1 find v(across) at=1.5n
  meas tran b1 find v(across) at=11.5n
  meas tran int1 integ v(across) from=1.5n to=11.5n
  meas tran a2 find v(across) at=11.5n
  meas tran b2 find v(across) at=21.5n
  meas tran int2 integ v(across) from=11.5n to=21.5n
  meas tran step1 max v(across) from=1.5n to=3n
  meas tran dump_before find v(dump_error) at=11.5n
  meas tran dump_peak max v(dump_error) from=1.5n to=11.5n
  meas tran dump_trough min v(dump_error) from=1.5n to=11.5n
  let q1 = (cprop*(b1 - a1) + int1/rprop)/1f
  let q2 = (cprop*(b2 - a2) + int2/rprop)/1f
  let width1 = upwidth/1p
  let step = (step1 - a1)/1m
  let inom = q1/width1*1000
  let offset = q2/inom*1000
  let ratio = 100*q2/q1
  echo "cpprop.pulse_code{$code}_up_width_ps = $&width1"
  echo "cpprop.pulse_code{$code}_up_charge_fc = $&q1"
  echo "cpprop.pulse_code{$code}_up_current_ua = $&inom"
  echo "cpprop.pulse_code{$code}_vprop_step_mv = $&step"
  echo "cpprop.pulse_code{$code}_overlap_charge_fc = $&q2"
  echo "cpprop.pulse_code{$code}_overlap_equiv_ps = $&offset"
  echo "cpprop.pulse_code{$code}_overlap_ratio_pct = $&ratio"
  let ow = overlapup/1p
  let odw = overlapdn/1p
  echo "cpprop.pulse_code{$code}_overlap_width_up_ps = $&ow"
  echo "cpprop.pulse_code{$code}_overlap_width_dn_ps = $&odw"
  let dump_offset = dump_before/1m
  let dump_swing = max(abs(dump_peak), abs(dump_trough))/1m
  echo "cpprop.pulse_code{$code}_dump_offset_mv = $&dump_offset"
  echo "cpprop.pulse_code{$code}_dump_swing_mv = $&dump_swing"
end
rusage all
.endc
.end

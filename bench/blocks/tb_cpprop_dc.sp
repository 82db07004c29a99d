tb_cpprop_dc: proportional pump current against vprop, per trim code
.include ../../build/corners/tt.inc
.include ../../build/netlist/tsp_cpprop.spice

.param b4=0 b3=1 b2=0 b1=1 b0=0 upon=1 dnon=0

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref 0 nbias 10u
Nref nbias nbias 0 0 nmos_lvt l=40n nfin=2
Vcmsrc cmsrc 0 0.35
Rcm cmsrc vcm 10k
Ccm vcm 0 4p

* STATIC CONTROLS
Vup up 0 {upon*vdd}
Vupb upb 0 {(1-upon)*vdd}
Vdn dn 0 {dnon*vdd}
Vdnb dnb 0 {(1-dnon)*vdd}
Vt4 trim4 0 {b4*vdd}
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}

* vprop is forced against the vcm pin. The resistor current then circulates
* through the source, and vcm carries only the pump's net current as in the loop.
Vforce vprop vcm 0
Xdut vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop tsp_cpprop

.control
* Modes: 0 both off (both currents into the dump node), 1 up alone, 2 dn
* alone, 3 both on, whose net current is the mismatch.
foreach code 0 10 16 31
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
  foreach mode 0 1 2 3
    if $mode = 0
      set name = idle
      alterparam upon = 0
      alterparam dnon = 0
    end
    if $mode = 1
      set name = up
      alterparam upon = 1
      alterparam dnon = 0
    end
    if $mode = 2
      set name = dn
      alterparam upon = 0
      alterparam dnon = 1
    end
    if $mode = 3
      set name = mismatch
      alterparam upon = 1
      alterparam dnon = 1
    end
    reset
    dc Vforce -0.16 0.16 0.02
    let npoints = length(v(vprop))
    if npoints < 17
      echo "sweep stopped early at code $code mode $mode"
      quit 1
    end

    * PUMP CURRENT
    let rprop = @r.xdut.r1[resistance]
    let ipump = ((v(vprop) - v(vcm))/rprop + i(Vforce))/1u
    if $mode = 2
      let ipump = -ipump
    end

    * FIGURES
    if $mode = 0
      let shift = (v(vcm)[8] - 0.35)/1m
      echo "cpprop.{$name}_code{$code}_vcm_shift_mv = $&shift"
      let dump_error = (v(xdut.dump) - v(vprop))/1m
      let dump_center = dump_error[8]
      let dump_worst = vecmax(abs(dump_error))
      echo "cpprop.{$name}_code{$code}_dump_offset_mv = $&dump_center"
      echo "cpprop.{$name}_code{$code}_dump_worst_mv = $&dump_worst"
    end
    if $mode = 1 or $mode = 2
      let inom = ipump[8]
      let low = 100*(ipump[0]/inom - 1)
      let high = 100*(ipump[16]/inom - 1)
      let worst = vecmax(abs(100*(ipump/inom - 1)))
      echo "cpprop.{$name}_code{$code}_ua = $&inom"
      echo "cpprop.{$name}_code{$code}_low_pct = $&low"
      echo "cpprop.{$name}_code{$code}_high_pct = $&high"
      echo "cpprop.{$name}_code{$code}_compliance_pct = $&worst"
      if $mode = 1
        set upnom = $&inom
      end
    end
    if $mode = 3
      let scale = 100/$upnom
      let low = ipump[0]*scale
      let center = ipump[8]*scale
      let high = ipump[16]*scale
      let worst = vecmax(abs(ipump))*scale
      echo "cpprop.{$name}_code{$code}_low_pct = $&low"
      echo "cpprop.{$name}_code{$code}_center_pct = $&center"
      echo "cpprop.{$name}_code{$code}_high_pct = $&high"
      echo "cpprop.{$name}_code{$code}_worst_pct = $&worst"
    end
  end
end

* TRIM LAW AT VPROP = VCM
* Every code with up alone and then dn alone, for monotonicity and the
* model's Icp_p table. Each step is taken as a share of the code below it,
* because the law is an exponent on a mantissa. State is kept in shell
* variables because vectors belong to the plot of the analysis that made them.
set previous_up = 0
set previous_dn = 0
set least = 1000
set largest = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  alterparam upon = 1
  alterparam dnon = 0
  reset
  op
  let iup = ((v(vprop) - v(vcm))/@r.xdut.r1[resistance] + i(Vforce))/1u
  set up_now = $&iup
  alterparam upon = 0
  alterparam dnon = 1
  reset
  op
  let idn = 0 - ((v(vprop) - v(vcm))/@r.xdut.r1[resistance] + i(Vforce))/1u
  set dn_now = $&idn
  echo "cpprop.trim_code{$code}_up_ua = $up_now"
  echo "cpprop.trim_code{$code}_dn_ua = $dn_now"
  if $code > 0
    let step_up = 100*($up_now/$previous_up - 1)
    let step_dn = 100*($dn_now/$previous_dn - 1)
    let low = $least
    let high = $largest
    if step_up < low
      let low = step_up
    end
    if step_dn < low
      let low = step_dn
    end
    if step_up > high
      let high = step_up
    end
    if step_dn > high
      let high = step_dn
    end
    set least = $&low
    set largest = $&high
  end
  set previous_up = $up_now
  set previous_dn = $dn_now
end
echo "cpprop.trim_least_step_pct = $least"
echo "cpprop.trim_largest_step_pct = $largest"
rusage all
.endc
.end

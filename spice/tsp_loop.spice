* Tempspine loop: PFD, pumps, eight storage cells, oscillator, phase buffers and divider
.subckt tsp_loop vdd vss ref
+ pump_en int_en restart guard force_up force_dn trim4 trim3 trim2 trim1 trim0 div_sel1 div_sel0
+ cell_hi1 cell_hi2 cell_hi3 cell_hi4 cell_hi5 cell_hi6 cell_hi7 cell_hi8
+ cell_lo1 cell_lo2 cell_lo3 cell_lo4 cell_lo5 cell_lo6 cell_lo7 cell_lo8
+ cell_bup1 cell_bup2 cell_bup3 cell_bup4 cell_bup5 cell_bup6 cell_bup7 cell_bup8
+ cell_bdn1 cell_bdn2 cell_bdn3 cell_bdn4 cell_bdn5 cell_bdn6 cell_bdn7 cell_bdn8 preset
+ cmp_hi1 cmp_hi2 cmp_hi3 cmp_hi4 cmp_hi5 cmp_hi6 cmp_hi7 cmp_hi8
+ cmp_lo1 cmp_lo2 cmp_lo3 cmp_lo4 cmp_lo5 cmp_lo6 cmp_lo7 cmp_lo8
+ wide miss fb out0 out1 out2 out3 out4 out5 out6 out7

* BIAS
xbias vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias

* PHASE DETECTOR AND PROPORTIONAL PATH
xpfd vdd vss ref fb pump_en int_en restart guard force_up force_dn up upb dn dnb upi dni wide miss tsp_pfd
xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop tsp_cpprop

* SEMI-DIGITAL STORAGE
* The comparators decide on the reference's falling edge, away from the pump pulses.
xcellclk vss vdd ref cell_clk INVx1_ASAP7_75t_L
xcell1 vdd vss upi dni cell_hi1 cell_lo1 cell_bup1 cell_bdn1 preset cell_clk vu vd nint cmp_hi1 cmp_lo1 isum kn kp kf tsp_cell
xcell2 vdd vss upi dni cell_hi2 cell_lo2 cell_bup2 cell_bdn2 preset cell_clk vu vd nint cmp_hi2 cmp_lo2 isum kn kp kf tsp_cell
xcell3 vdd vss upi dni cell_hi3 cell_lo3 cell_bup3 cell_bdn3 preset cell_clk vu vd nint cmp_hi3 cmp_lo3 isum kn kp kf tsp_cell
xcell4 vdd vss upi dni cell_hi4 cell_lo4 cell_bup4 cell_bdn4 preset cell_clk vu vd nint cmp_hi4 cmp_lo4 isum kn kp kf tsp_cell
xcell5 vdd vss upi dni cell_hi5 cell_lo5 cell_bup5 cell_bdn5 preset cell_clk vu vd nint cmp_hi5 cmp_lo5 isum kn kp kf tsp_cell
xcell6 vdd vss upi dni cell_hi6 cell_lo6 cell_bup6 cell_bdn6 preset cell_clk vu vd nint cmp_hi6 cmp_lo6 isum kn kp kf tsp_cell
xcell7 vdd vss upi dni cell_hi7 cell_lo7 cell_bup7 cell_bdn7 preset cell_clk vu vd nint cmp_hi7 cmp_lo7 isum kn kp kf tsp_cell
xcell8 vdd vss upi dni cell_hi8 cell_lo8 cell_bup8 cell_bdn8 preset cell_clk vu vd nint cmp_hi8 cmp_lo8 isum kn kp kf tsp_cell

* OSCILLATOR
xmirror vdd vss isum nbias vbp vbn tsp_mirror
xring vdd vss vbp vbn vprop preset ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tsp_ring

* PHASE BUFFERS
* ph0 also feeds the divider's buffer, and ph1 to ph7 drive copies of it, so every phase sees two buffers.
xbuf0 vdd vss ph0 out0 tsp_phbuf
xbuf1 vdd vss ph1 out1 tsp_phbuf
xbuf2 vdd vss ph2 out2 tsp_phbuf
xbuf3 vdd vss ph3 out3 tsp_phbuf
xbuf4 vdd vss ph4 out4 tsp_phbuf
xbuf5 vdd vss ph5 out5 tsp_phbuf
xbuf6 vdd vss ph6 out6 tsp_phbuf
xbuf7 vdd vss ph7 out7 tsp_phbuf
xbufdiv vdd vss ph0 ckdiv tsp_phbuf
xdummy1 vdd vss ph1 dummy1 tsp_phbuf
xdummy2 vdd vss ph2 dummy2 tsp_phbuf
xdummy3 vdd vss ph3 dummy3 tsp_phbuf
xdummy4 vdd vss ph4 dummy4 tsp_phbuf
xdummy5 vdd vss ph5 dummy5 tsp_phbuf
xdummy6 vdd vss ph6 dummy6 tsp_phbuf
xdummy7 vdd vss ph7 dummy7 tsp_phbuf

* Each dummy drives the same divider input as the divider's own buffer.
xdload1 vss vdd dummy1 dload1 INVx1_ASAP7_75t_L
xdload2 vss vdd dummy2 dload2 INVx1_ASAP7_75t_L
xdload3 vss vdd dummy3 dload3 INVx1_ASAP7_75t_L
xdload4 vss vdd dummy4 dload4 INVx1_ASAP7_75t_L
xdload5 vss vdd dummy5 dload5 INVx1_ASAP7_75t_L
xdload6 vss vdd dummy6 dload6 INVx1_ASAP7_75t_L
xdload7 vss vdd dummy7 dload7 INVx1_ASAP7_75t_L

* DIVIDER
xdiv2 vdd vss ckdiv restart q qb tsp_div2
xdivm vdd vss q restart div_sel1 div_sel0 fb tsp_divm
.ends tsp_loop

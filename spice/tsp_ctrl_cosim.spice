.subckt tsp_ctrl_cosim
+ vdd vss clk_ref clk_fb rst_n cmp_hi1 cmp_hi2 cmp_hi3 cmp_hi4 cmp_hi5
+ cmp_hi6 cmp_hi7 cmp_hi8 cmp_lo1 cmp_lo2 cmp_lo3 cmp_lo4 cmp_lo5 cmp_lo6 cmp_lo7
+ cmp_lo8 wide miss reg_we reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5
+ reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 cell_hi1 cell_hi2 cell_hi3 cell_hi4 cell_hi5
+ cell_hi6 cell_hi7 cell_hi8 cell_lo1 cell_lo2 cell_lo3 cell_lo4 cell_lo5 cell_lo6 cell_lo7
+ cell_lo8 cell_bup1 cell_bup2 cell_bup3 cell_bup4 cell_bup5 cell_bup6 cell_bup7 cell_bup8
+ cell_bdn1 cell_bdn2 cell_bdn3 cell_bdn4 cell_bdn5 cell_bdn6 cell_bdn7 cell_bdn8 pump_en
+ int_en guard force_up force_dn trim4 trim3 trim2 trim1 trim0 div_sel1
+ div_sel0 restart preset range_edge locked p2 p1 p0

* INPUT BRIDGES
ain [clk_ref clk_fb rst_n cmp_hi8 cmp_hi7 cmp_hi6 cmp_hi5 cmp_hi4 cmp_hi3
+ cmp_hi2 cmp_hi1 cmp_lo8 cmp_lo7 cmp_lo6 cmp_lo5 cmp_lo4 cmp_lo3 cmp_lo2
+ cmp_lo1 wide miss reg_we reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6
+ reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] [
+ d_clk_ref d_clk_fb d_rst_n d_cmp_hi8 d_cmp_hi7 d_cmp_hi6 d_cmp_hi5 d_cmp_hi4
+ d_cmp_hi3 d_cmp_hi2 d_cmp_hi1 d_cmp_lo8 d_cmp_lo7 d_cmp_lo6 d_cmp_lo5
+ d_cmp_lo4 d_cmp_lo3 d_cmp_lo2 d_cmp_lo1 d_wide d_miss d_reg_we d_reg_addr2
+ d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4
+ d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0] cosim_adc

* CONTROLLER
acore [d_clk_ref d_clk_fb d_rst_n d_cmp_hi8 d_cmp_hi7 d_cmp_hi6 d_cmp_hi5
+ d_cmp_hi4 d_cmp_hi3 d_cmp_hi2 d_cmp_hi1 d_cmp_lo8 d_cmp_lo7 d_cmp_lo6
+ d_cmp_lo5 d_cmp_lo4 d_cmp_lo3 d_cmp_lo2 d_cmp_lo1 d_wide d_miss d_reg_we
+ d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6 d_reg_wdata5
+ d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0] [
+ q_cell_hi8 q_cell_hi7 q_cell_hi6 q_cell_hi5 q_cell_hi4 q_cell_hi3 q_cell_hi2
+ q_cell_hi1 q_cell_lo8 q_cell_lo7 q_cell_lo6 q_cell_lo5 q_cell_lo4 q_cell_lo3
+ q_cell_lo2 q_cell_lo1 q_cell_bup8 q_cell_bup7 q_cell_bup6 q_cell_bup5
+ q_cell_bup4 q_cell_bup3 q_cell_bup2 q_cell_bup1
+ q_cell_bdn8 q_cell_bdn7 q_cell_bdn6 q_cell_bdn5 q_cell_bdn4 q_cell_bdn3 q_cell_bdn2 q_cell_bdn1
+ q_pump_en q_int_en q_guard
+ q_force_up q_force_dn q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_div_sel1
+ q_div_sel0 q_restart q_preset q_range_edge q_locked q_p2 q_p1 q_p0]
+ cosim_core

* OUTPUT DRIVERS
aout [q_cell_hi8 q_cell_hi7 q_cell_hi6 q_cell_hi5 q_cell_hi4 q_cell_hi3
+ q_cell_hi2 q_cell_hi1 q_cell_lo8 q_cell_lo7 q_cell_lo6 q_cell_lo5 q_cell_lo4
+ q_cell_lo3 q_cell_lo2 q_cell_lo1 q_cell_bup8 q_cell_bup7 q_cell_bup6
+ q_cell_bup5 q_cell_bup4 q_cell_bup3 q_cell_bup2 q_cell_bup1
+ q_cell_bdn8 q_cell_bdn7 q_cell_bdn6 q_cell_bdn5 q_cell_bdn4 q_cell_bdn3 q_cell_bdn2 q_cell_bdn1
+ q_pump_en
+ q_int_en q_guard q_force_up q_force_dn q_trim4 q_trim3 q_trim2 q_trim1
+ q_trim0 q_div_sel1 q_div_sel0 q_restart q_preset q_range_edge q_locked q_p2
+ q_p1 q_p0] [a_cell_hi8 a_cell_hi7 a_cell_hi6 a_cell_hi5 a_cell_hi4
+ a_cell_hi3 a_cell_hi2 a_cell_hi1 a_cell_lo8 a_cell_lo7 a_cell_lo6 a_cell_lo5
+ a_cell_lo4 a_cell_lo3 a_cell_lo2 a_cell_lo1 a_cell_bup8 a_cell_bup7
+ a_cell_bup6 a_cell_bup5 a_cell_bup4 a_cell_bup3 a_cell_bup2 a_cell_bup1
+ a_cell_bdn8 a_cell_bdn7 a_cell_bdn6 a_cell_bdn5 a_cell_bdn4 a_cell_bdn3 a_cell_bdn2 a_cell_bdn1
+ a_pump_en a_int_en a_guard a_force_up a_force_dn a_trim4 a_trim3 a_trim2
+ a_trim1 a_trim0 a_div_sel1 a_div_sel0 a_restart a_preset a_range_edge
+ a_locked a_p2 a_p1 a_p0] cosim_dac

* Each output leaves through a kit inverter, as from synthesised logic. The
* bridge inverts to match (out_low at VDD), so that the outputs start low
* before the first evaluation. Inverting in the wrapper instead left every
* output high for 16 ps after time zero, hi and lo and preset together.
xcell_hi8 vss vdd a_cell_hi8 cell_hi8 INVx1_ASAP7_75t_L
xcell_hi7 vss vdd a_cell_hi7 cell_hi7 INVx1_ASAP7_75t_L
xcell_hi6 vss vdd a_cell_hi6 cell_hi6 INVx1_ASAP7_75t_L
xcell_hi5 vss vdd a_cell_hi5 cell_hi5 INVx1_ASAP7_75t_L
xcell_hi4 vss vdd a_cell_hi4 cell_hi4 INVx1_ASAP7_75t_L
xcell_hi3 vss vdd a_cell_hi3 cell_hi3 INVx1_ASAP7_75t_L
xcell_hi2 vss vdd a_cell_hi2 cell_hi2 INVx1_ASAP7_75t_L
xcell_hi1 vss vdd a_cell_hi1 cell_hi1 INVx1_ASAP7_75t_L
xcell_lo8 vss vdd a_cell_lo8 cell_lo8 INVx1_ASAP7_75t_L
xcell_lo7 vss vdd a_cell_lo7 cell_lo7 INVx1_ASAP7_75t_L
xcell_lo6 vss vdd a_cell_lo6 cell_lo6 INVx1_ASAP7_75t_L
xcell_lo5 vss vdd a_cell_lo5 cell_lo5 INVx1_ASAP7_75t_L
xcell_lo4 vss vdd a_cell_lo4 cell_lo4 INVx1_ASAP7_75t_L
xcell_lo3 vss vdd a_cell_lo3 cell_lo3 INVx1_ASAP7_75t_L
xcell_lo2 vss vdd a_cell_lo2 cell_lo2 INVx1_ASAP7_75t_L
xcell_lo1 vss vdd a_cell_lo1 cell_lo1 INVx1_ASAP7_75t_L
xcell_bup8 vss vdd a_cell_bup8 cell_bup8 INVx1_ASAP7_75t_L
xcell_bup7 vss vdd a_cell_bup7 cell_bup7 INVx1_ASAP7_75t_L
xcell_bup6 vss vdd a_cell_bup6 cell_bup6 INVx1_ASAP7_75t_L
xcell_bup5 vss vdd a_cell_bup5 cell_bup5 INVx1_ASAP7_75t_L
xcell_bup4 vss vdd a_cell_bup4 cell_bup4 INVx1_ASAP7_75t_L
xcell_bup3 vss vdd a_cell_bup3 cell_bup3 INVx1_ASAP7_75t_L
xcell_bup2 vss vdd a_cell_bup2 cell_bup2 INVx1_ASAP7_75t_L
xcell_bup1 vss vdd a_cell_bup1 cell_bup1 INVx1_ASAP7_75t_L
xcell_bdn8 vss vdd a_cell_bdn8 cell_bdn8 INVx1_ASAP7_75t_L
xcell_bdn7 vss vdd a_cell_bdn7 cell_bdn7 INVx1_ASAP7_75t_L
xcell_bdn6 vss vdd a_cell_bdn6 cell_bdn6 INVx1_ASAP7_75t_L
xcell_bdn5 vss vdd a_cell_bdn5 cell_bdn5 INVx1_ASAP7_75t_L
xcell_bdn4 vss vdd a_cell_bdn4 cell_bdn4 INVx1_ASAP7_75t_L
xcell_bdn3 vss vdd a_cell_bdn3 cell_bdn3 INVx1_ASAP7_75t_L
xcell_bdn2 vss vdd a_cell_bdn2 cell_bdn2 INVx1_ASAP7_75t_L
xcell_bdn1 vss vdd a_cell_bdn1 cell_bdn1 INVx1_ASAP7_75t_L
xpump_en vss vdd a_pump_en pump_en INVx1_ASAP7_75t_L
xint_en vss vdd a_int_en int_en INVx1_ASAP7_75t_L
xguard vss vdd a_guard guard INVx1_ASAP7_75t_L
xforce_up vss vdd a_force_up force_up INVx1_ASAP7_75t_L
xforce_dn vss vdd a_force_dn force_dn INVx1_ASAP7_75t_L
xtrim4 vss vdd a_trim4 trim4 INVx1_ASAP7_75t_L
xtrim3 vss vdd a_trim3 trim3 INVx1_ASAP7_75t_L
xtrim2 vss vdd a_trim2 trim2 INVx1_ASAP7_75t_L
xtrim1 vss vdd a_trim1 trim1 INVx1_ASAP7_75t_L
xtrim0 vss vdd a_trim0 trim0 INVx1_ASAP7_75t_L
xdiv_sel1 vss vdd a_div_sel1 div_sel1 INVx1_ASAP7_75t_L
xdiv_sel0 vss vdd a_div_sel0 div_sel0 INVx1_ASAP7_75t_L
xrestart vss vdd a_restart restart INVx1_ASAP7_75t_L
xpreset vss vdd a_preset preset INVx1_ASAP7_75t_L
xrange_edge vss vdd a_range_edge range_edge INVx1_ASAP7_75t_L
xlocked vss vdd a_locked locked INVx1_ASAP7_75t_L
xp2 vss vdd a_p2 p2 INVx1_ASAP7_75t_L
xp1 vss vdd a_p1 p1 INVx1_ASAP7_75t_L
xp0 vss vdd a_p0 p0 INVx1_ASAP7_75t_L

.model cosim_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model cosim_core d_cosim(simulation="@COSIM_SO@" delay=10p)
* Ramps of 10 ps into the kit inverter stopped the transient at its first
* output edge (timestep too small) whenever the step limit was 10 ps or more.
.model cosim_dac dac_bridge(out_low={vdd} out_high=0 out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.ends tsp_ctrl_cosim

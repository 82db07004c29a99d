* Tempspine top: loop, co-simulated controller and clock spine
.subckt tsp_top vdd vdd_spine vss ref rst_n
+ reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ range_edge locked p2 p1 p0
+ lane0_0 lane0_1 lane0_2 lane0_3 lane0_4 lane0_5 lane0_6 lane0_7
+ lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7
+ lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7
+ lane3_0 lane3_1 lane3_2 lane3_3 lane3_4 lane3_5 lane3_6 lane3_7

* CONTROLLER
* The deck beside this file defines tsp_ctrl_cosim: the co-simulated RTL built by
* make, or the locked bench's controller with its outputs held at their lock levels.
xctrl vdd vss ref fb rst_n
+ cmp_hi1 cmp_hi2 cmp_hi3 cmp_hi4 cmp_hi5 cmp_hi6 cmp_hi7 cmp_hi8
+ cmp_lo1 cmp_lo2 cmp_lo3 cmp_lo4 cmp_lo5 cmp_lo6 cmp_lo7 cmp_lo8 wide miss
+ reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ cell_hi1 cell_hi2 cell_hi3 cell_hi4 cell_hi5 cell_hi6 cell_hi7 cell_hi8
+ cell_lo1 cell_lo2 cell_lo3 cell_lo4 cell_lo5 cell_lo6 cell_lo7 cell_lo8
+ cell_bup1 cell_bup2 cell_bup3 cell_bup4 cell_bup5 cell_bup6 cell_bup7 cell_bup8
+ cell_bdn1 cell_bdn2 cell_bdn3 cell_bdn4 cell_bdn5 cell_bdn6 cell_bdn7 cell_bdn8
+ pump_en int_en guard force_up force_dn trim4 trim3 trim2 trim1 trim0 div_sel1 div_sel0
+ restart preset range_edge locked p2 p1 p0 tsp_ctrl_cosim

* LOOP
xloop vdd vss ref
+ pump_en int_en restart guard force_up force_dn trim4 trim3 trim2 trim1 trim0 div_sel1 div_sel0
+ cell_hi1 cell_hi2 cell_hi3 cell_hi4 cell_hi5 cell_hi6 cell_hi7 cell_hi8
+ cell_lo1 cell_lo2 cell_lo3 cell_lo4 cell_lo5 cell_lo6 cell_lo7 cell_lo8
+ cell_bup1 cell_bup2 cell_bup3 cell_bup4 cell_bup5 cell_bup6 cell_bup7 cell_bup8
+ cell_bdn1 cell_bdn2 cell_bdn3 cell_bdn4 cell_bdn5 cell_bdn6 cell_bdn7 cell_bdn8 preset
+ cmp_hi1 cmp_hi2 cmp_hi3 cmp_hi4 cmp_hi5 cmp_hi6 cmp_hi7 cmp_hi8
+ cmp_lo1 cmp_lo2 cmp_lo3 cmp_lo4 cmp_lo5 cmp_lo6 cmp_lo7 cmp_lo8
+ wide miss fb out0 out1 out2 out3 out4 out5 out6 out7 tsp_loop

* SPINE
* The spine has its own supply so that its power can be read apart from the loop's.
xspine vdd_spine vss out0 out1 out2 out3 out4 out5 out6 out7
+ lane0_0 lane0_1 lane0_2 lane0_3 lane0_4 lane0_5 lane0_6 lane0_7
+ lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7
+ lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7
+ lane3_0 lane3_1 lane3_2 lane3_3 lane3_4 lane3_5 lane3_6 lane3_7
+ tsp_spine
.ends tsp_top

* Tempspine clock spine: eight phases to four lanes 150 um apart
.subckt tsp_spine vdd vss
+ in0 in1 in2 in3 in4 in5 in6 in7
+ lane0_0 lane0_1 lane0_2 lane0_3 lane0_4 lane0_5 lane0_6 lane0_7
+ lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7
+ lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7
+ lane3_0 lane3_1 lane3_2 lane3_3 lane3_4 lane3_5 lane3_6 lane3_7

* Each tap is the 150 um segment into it and the repeater at its lane. The
* fourth tap's out drives no further segment, because the spine ends there.

* PHASE 0
xtap0_0 vdd vss in0 seg1_0 lane0_0 tsp_tap
xtap1_0 vdd vss seg1_0 seg2_0 lane1_0 tsp_tap
xtap2_0 vdd vss seg2_0 seg3_0 lane2_0 tsp_tap
xtap3_0 vdd vss seg3_0 end0 lane3_0 tsp_tap

* PHASE 1
xtap0_1 vdd vss in1 seg1_1 lane0_1 tsp_tap
xtap1_1 vdd vss seg1_1 seg2_1 lane1_1 tsp_tap
xtap2_1 vdd vss seg2_1 seg3_1 lane2_1 tsp_tap
xtap3_1 vdd vss seg3_1 end1 lane3_1 tsp_tap

* PHASE 2
xtap0_2 vdd vss in2 seg1_2 lane0_2 tsp_tap
xtap1_2 vdd vss seg1_2 seg2_2 lane1_2 tsp_tap
xtap2_2 vdd vss seg2_2 seg3_2 lane2_2 tsp_tap
xtap3_2 vdd vss seg3_2 end2 lane3_2 tsp_tap

* PHASE 3
xtap0_3 vdd vss in3 seg1_3 lane0_3 tsp_tap
xtap1_3 vdd vss seg1_3 seg2_3 lane1_3 tsp_tap
xtap2_3 vdd vss seg2_3 seg3_3 lane2_3 tsp_tap
xtap3_3 vdd vss seg3_3 end3 lane3_3 tsp_tap

* PHASE 4
xtap0_4 vdd vss in4 seg1_4 lane0_4 tsp_tap
xtap1_4 vdd vss seg1_4 seg2_4 lane1_4 tsp_tap
xtap2_4 vdd vss seg2_4 seg3_4 lane2_4 tsp_tap
xtap3_4 vdd vss seg3_4 end4 lane3_4 tsp_tap

* PHASE 5
xtap0_5 vdd vss in5 seg1_5 lane0_5 tsp_tap
xtap1_5 vdd vss seg1_5 seg2_5 lane1_5 tsp_tap
xtap2_5 vdd vss seg2_5 seg3_5 lane2_5 tsp_tap
xtap3_5 vdd vss seg3_5 end5 lane3_5 tsp_tap

* PHASE 6
xtap0_6 vdd vss in6 seg1_6 lane0_6 tsp_tap
xtap1_6 vdd vss seg1_6 seg2_6 lane1_6 tsp_tap
xtap2_6 vdd vss seg2_6 seg3_6 lane2_6 tsp_tap
xtap3_6 vdd vss seg3_6 end6 lane3_6 tsp_tap

* PHASE 7
xtap0_7 vdd vss in7 seg1_7 lane0_7 tsp_tap
xtap1_7 vdd vss seg1_7 seg2_7 lane1_7 tsp_tap
xtap2_7 vdd vss seg2_7 seg3_7 lane2_7 tsp_tap
xtap3_7 vdd vss seg3_7 end7 lane3_7 tsp_tap

* LANE LOADS
* The phase interpolators that the lanes feed are not designed yet. Each lane
* stands as the 10 fF that the tap's lane driver is sized for.
Clane0_0 lane0_0 vss 10f
Clane0_1 lane0_1 vss 10f
Clane0_2 lane0_2 vss 10f
Clane0_3 lane0_3 vss 10f
Clane0_4 lane0_4 vss 10f
Clane0_5 lane0_5 vss 10f
Clane0_6 lane0_6 vss 10f
Clane0_7 lane0_7 vss 10f
Clane1_0 lane1_0 vss 10f
Clane1_1 lane1_1 vss 10f
Clane1_2 lane1_2 vss 10f
Clane1_3 lane1_3 vss 10f
Clane1_4 lane1_4 vss 10f
Clane1_5 lane1_5 vss 10f
Clane1_6 lane1_6 vss 10f
Clane1_7 lane1_7 vss 10f
Clane2_0 lane2_0 vss 10f
Clane2_1 lane2_1 vss 10f
Clane2_2 lane2_2 vss 10f
Clane2_3 lane2_3 vss 10f
Clane2_4 lane2_4 vss 10f
Clane2_5 lane2_5 vss 10f
Clane2_6 lane2_6 vss 10f
Clane2_7 lane2_7 vss 10f
Clane3_0 lane3_0 vss 10f
Clane3_1 lane3_1 vss 10f
Clane3_2 lane3_2 vss 10f
Clane3_3 lane3_3 vss 10f
Clane3_4 lane3_4 vss 10f
Clane3_5 lane3_5 vss 10f
Clane3_6 lane3_6 vss 10f
Clane3_7 lane3_7 vss 10f
.ends tsp_spine

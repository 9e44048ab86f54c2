* samplers: four data and four edge slicers on one input pair
.subckt samplers in_p in_n clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 cal vcm q_d0 q_d1
+ q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_d2_5 trim_d2_4 trim_d2_3
+ trim_d2_2 trim_d2_1 trim_d2_0 trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3
+ trim_e1_2 trim_e1_1 trim_e1_0 trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0
+ trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0 vdd vss

* q_b of each slicer stays local
Xslicer_d0 in_p in_n clk_d0 cal vcm q_d0 q_b_d0 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 vdd vss slicer
Xslicer_d1 in_p in_n clk_d1 cal vcm q_d1 q_b_d1 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 vdd vss slicer
Xslicer_d2 in_p in_n clk_d2 cal vcm q_d2 q_b_d2 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 vdd vss slicer
Xslicer_d3 in_p in_n clk_d3 cal vcm q_d3 q_b_d3 trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 vdd vss slicer
Xslicer_e0 in_p in_n clk_e0 cal vcm q_e0 q_b_e0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 vdd vss slicer
Xslicer_e1 in_p in_n clk_e1 cal vcm q_e1 q_b_e1 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 vdd vss slicer
Xslicer_e2 in_p in_n clk_e2 cal vcm q_e2 q_b_e2 trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 vdd vss slicer
Xslicer_e3 in_p in_n clk_e3 cal vcm q_e3 q_b_e3 trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0 vdd vss slicer
.ends samplers

* samplers: four data and four edge slicers on one input pair
.subckt samplers in_p in_n clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 cal vcm q_d0 q_d1
+ q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 sign_b_d0 lvl_d0_4 lvl_d0_3 lvl_d0_2 lvl_d0_1 lvl_d0_0 sign_b_d1
+ lvl_d1_4 lvl_d1_3 lvl_d1_2 lvl_d1_1 lvl_d1_0 sign_b_d2 lvl_d2_4 lvl_d2_3 lvl_d2_2 lvl_d2_1
+ lvl_d2_0 sign_b_d3 lvl_d3_4 lvl_d3_3 lvl_d3_2 lvl_d3_1 lvl_d3_0 sign_b_e0 lvl_e0_4 lvl_e0_3
+ lvl_e0_2 lvl_e0_1 lvl_e0_0 sign_b_e1 lvl_e1_4 lvl_e1_3 lvl_e1_2 lvl_e1_1 lvl_e1_0 sign_b_e2
+ lvl_e2_4 lvl_e2_3 lvl_e2_2 lvl_e2_1 lvl_e2_0 sign_b_e3 lvl_e3_4 lvl_e3_3 lvl_e3_2 lvl_e3_1
+ lvl_e3_0 slice_a_4 slice_a_3 slice_a_2 slice_a_1 slice_a_0 slice_sign_b_a slice_b_4 slice_b_3
+ slice_b_2 slice_b_1 slice_b_0 slice_sign_b_b vdd vss

* slice DACs, A for d0 and d2, B for d1 and d3
Xslice_dac_a slice_sign_b_a slice_a_4 slice_a_3 slice_a_2 slice_a_1 slice_a_0 slp_a sln_a zero_a vdd vss slice_dac
Xslice_dac_b slice_sign_b_b slice_b_4 slice_b_3 slice_b_2 slice_b_1 slice_b_0 slp_b sln_b zero_b vdd vss slice_dac

* q_b of each slicer stays local
* The edge slicers' slice gates sit at their DAC's zero point, so each DAC carries
* the same load on its outputs and its zero point whatever the code.
Xslicer_d0 in_p in_n clk_d0 cal vcm q_d0 q_b_d0 sign_b_d0 lvl_d0_4 lvl_d0_3 lvl_d0_2 lvl_d0_1 lvl_d0_0 slp_a sln_a vdd vss slicer
Xslicer_d1 in_p in_n clk_d1 cal vcm q_d1 q_b_d1 sign_b_d1 lvl_d1_4 lvl_d1_3 lvl_d1_2 lvl_d1_1 lvl_d1_0 slp_b sln_b vdd vss slicer
Xslicer_d2 in_p in_n clk_d2 cal vcm q_d2 q_b_d2 sign_b_d2 lvl_d2_4 lvl_d2_3 lvl_d2_2 lvl_d2_1 lvl_d2_0 slp_a sln_a vdd vss slicer
Xslicer_d3 in_p in_n clk_d3 cal vcm q_d3 q_b_d3 sign_b_d3 lvl_d3_4 lvl_d3_3 lvl_d3_2 lvl_d3_1 lvl_d3_0 slp_b sln_b vdd vss slicer
Xslicer_e0 in_p in_n clk_e0 cal vcm q_e0 q_b_e0 sign_b_e0 lvl_e0_4 lvl_e0_3 lvl_e0_2 lvl_e0_1 lvl_e0_0 zero_a zero_a vdd vss slicer
Xslicer_e1 in_p in_n clk_e1 cal vcm q_e1 q_b_e1 sign_b_e1 lvl_e1_4 lvl_e1_3 lvl_e1_2 lvl_e1_1 lvl_e1_0 zero_b zero_b vdd vss slicer
Xslicer_e2 in_p in_n clk_e2 cal vcm q_e2 q_b_e2 sign_b_e2 lvl_e2_4 lvl_e2_3 lvl_e2_2 lvl_e2_1 lvl_e2_0 zero_a zero_a vdd vss slicer
Xslicer_e3 in_p in_n clk_e3 cal vcm q_e3 q_b_e3 sign_b_e3 lvl_e3_4 lvl_e3_3 lvl_e3_2 lvl_e3_1 lvl_e3_0 zero_b zero_b vdd vss slicer
.ends samplers

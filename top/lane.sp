* receiver lane, one slice
* vdd and vss lead the port list: ngspice reads a port this far down the list as the global
* parameter of the same name, which left the front end unpowered inside the lane.
.subckt lane vdd vss pad iref ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rst fast cal ctle3 ctle2 ctle1 ctle0
+ ctle_b3 ctle_b2 ctle_b1 ctle_b0 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 dsel_even3 dsel_even2
+ dsel_even1 dsel_even0 dsel_even_b3 dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2
+ dsel_odd1 dsel_odd0 dsel_odd_b3 dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13
+ dweight12 dweight11 dweight10 dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3
+ dweight2 dweight1 dweight0 dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10
+ dweight_b9 dweight_b8 dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1
+ dweight_b0 esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3 esel_even_b2 esel_even_b1
+ esel_even_b0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3 esel_odd_b2 esel_odd_b1
+ esel_odd_b0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7
+ eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0 eweight_b15 eweight_b14 eweight_b13
+ eweight_b12 eweight_b11 eweight_b10 eweight_b9 eweight_b8 eweight_b7 eweight_b6 eweight_b5
+ eweight_b4 eweight_b3 eweight_b2 eweight_b1 eweight_b0 sign_b_d0 lvl_d0_4 lvl_d0_3 lvl_d0_2
+ lvl_d0_1 lvl_d0_0 sign_b_d1 lvl_d1_4 lvl_d1_3 lvl_d1_2 lvl_d1_1 lvl_d1_0 sign_b_d2 lvl_d2_4
+ lvl_d2_3 lvl_d2_2 lvl_d2_1 lvl_d2_0 sign_b_d3 lvl_d3_4 lvl_d3_3 lvl_d3_2 lvl_d3_1 lvl_d3_0
+ sign_b_e0 lvl_e0_4 lvl_e0_3 lvl_e0_2 lvl_e0_1 lvl_e0_0 sign_b_e1 lvl_e1_4 lvl_e1_3 lvl_e1_2
+ lvl_e1_1 lvl_e1_0 sign_b_e2 lvl_e2_4 lvl_e2_3 lvl_e2_2 lvl_e2_1 lvl_e2_0 sign_b_e3 lvl_e3_4
+ lvl_e3_3 lvl_e3_2 lvl_e3_1 lvl_e3_0 slice_a_4 slice_a_3 slice_a_2 slice_a_1 slice_a_0 slice_sign_b_a
+ slice_b_4 slice_b_3 slice_b_2 slice_b_1 slice_b_0 slice_sign_b_b data15 data14 data13 data12 data11 data10 data9 data8 data7
+ data6 data5 data4 data3 data2 data1 data0 edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8
+ edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 word_clk limit in_p in_n

xfrontend pad in_p in_n ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 fast limit vcm iref vdd vss frontend

xclocking vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_even_b3
+ dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dsel_odd_b3
+ dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10
+ dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0
+ dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9 dweight_b8
+ dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0 esel_even3
+ esel_even2 esel_even1 esel_even0 esel_even_b3 esel_even_b2 esel_even_b1 esel_even_b0 esel_odd3
+ esel_odd2 esel_odd1 esel_odd0 esel_odd_b3 esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15 eweight14
+ eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7 eweight6 eweight5 eweight4
+ eweight3 eweight2 eweight1 eweight0 eweight_b15 eweight_b14 eweight_b13 eweight_b12 eweight_b11
+ eweight_b10 eweight_b9 eweight_b8 eweight_b7 eweight_b6 eweight_b5 eweight_b4 eweight_b3
+ eweight_b2 eweight_b1 eweight_b0 clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 clk_rt
+ clk_rt_b clocking

xsamplers in_p in_n clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 cal vcm q_d0 q_d1 q_d2
+ q_d3 q_e0 q_e1 q_e2 q_e3 sign_b_d0 lvl_d0_4 lvl_d0_3 lvl_d0_2 lvl_d0_1 lvl_d0_0 sign_b_d1 lvl_d1_4
+ lvl_d1_3 lvl_d1_2 lvl_d1_1 lvl_d1_0 sign_b_d2 lvl_d2_4 lvl_d2_3 lvl_d2_2 lvl_d2_1 lvl_d2_0
+ sign_b_d3 lvl_d3_4 lvl_d3_3 lvl_d3_2 lvl_d3_1 lvl_d3_0 sign_b_e0 lvl_e0_4 lvl_e0_3 lvl_e0_2
+ lvl_e0_1 lvl_e0_0 sign_b_e1 lvl_e1_4 lvl_e1_3 lvl_e1_2 lvl_e1_1 lvl_e1_0 sign_b_e2 lvl_e2_4
+ lvl_e2_3 lvl_e2_2 lvl_e2_1 lvl_e2_0 sign_b_e3 lvl_e3_4 lvl_e3_3 lvl_e3_2 lvl_e3_1 lvl_e3_0 slice_a_4
+ slice_a_3 slice_a_2 slice_a_1 slice_a_0 slice_sign_b_a slice_b_4 slice_b_3 slice_b_2 slice_b_1 slice_b_0
+ slice_sign_b_b vdd vss samplers

xdeserializer q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 clk_rt clk_rt_b rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1
+ data0 edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2
+ edge1 edge0
+ word_clk vdd vss deserializer
.ends

* Behavioural stand-ins of the lane's levels, development deck only; written by dev/standins.py

.model sa_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.model sa_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=5e-12 fall_delay=5e-12)
.model sa_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)

.subckt frontend pad out_p out_n ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 fast limit vcm iref vdd vss
vsense pad padx 0
rin padx vbias 200
vbias vbias vss 0.9
bsignal raw vss V = 0.9 - 4000 * (i(vsense) - {iph_avg})
rpole raw out_n 1k
cpole out_n vss 0.1p
vref out_p vss 0.9
vcm vcm vss 0.9
rlimit limit vss 1meg
riref iref vss 10k
.ends

.subckt samplers in_p in_n clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 cal vcm q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0 vdd vss
bdecide sign vss V = 1.8 * (v(in_p) > v(in_n))
adecide [sign] [dsign] sa_adc
aclk_clk_d0 [clk_d0] [dclk_d0] sa_adc
ahold_q_d0 dsign dclk_d0 NULL NULL dq_d0 NULL sa_dff
aout_q_d0 [dq_d0] [q_d0] sa_dac
aclk_clk_d1 [clk_d1] [dclk_d1] sa_adc
ahold_q_d1 dsign dclk_d1 NULL NULL dq_d1 NULL sa_dff
aout_q_d1 [dq_d1] [q_d1] sa_dac
aclk_clk_d2 [clk_d2] [dclk_d2] sa_adc
ahold_q_d2 dsign dclk_d2 NULL NULL dq_d2 NULL sa_dff
aout_q_d2 [dq_d2] [q_d2] sa_dac
aclk_clk_d3 [clk_d3] [dclk_d3] sa_adc
ahold_q_d3 dsign dclk_d3 NULL NULL dq_d3 NULL sa_dff
aout_q_d3 [dq_d3] [q_d3] sa_dac
aclk_clk_e0 [clk_e0] [dclk_e0] sa_adc
ahold_q_e0 dsign dclk_e0 NULL NULL dq_e0 NULL sa_dff
aout_q_e0 [dq_e0] [q_e0] sa_dac
aclk_clk_e1 [clk_e1] [dclk_e1] sa_adc
ahold_q_e1 dsign dclk_e1 NULL NULL dq_e1 NULL sa_dff
aout_q_e1 [dq_e1] [q_e1] sa_dac
aclk_clk_e2 [clk_e2] [dclk_e2] sa_adc
ahold_q_e2 dsign dclk_e2 NULL NULL dq_e2 NULL sa_dff
aout_q_e2 [dq_e2] [q_e2] sa_dac
aclk_clk_e3 [clk_e3] [dclk_e3] sa_adc
ahold_q_e3 dsign dclk_e3 NULL NULL dq_e3 NULL sa_dff
aout_q_e3 [dq_e3] [q_e3] sa_dac
.ends

.subckt clocking ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10 dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0 esel_even3 esel_even2 esel_even1 esel_even0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7 eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0 clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 clk_rt clk_rt_b vdd vss
rslow0 ck0 slow0 2k
cslow0 slow0 vss 0.1p
rslow1 ck1 slow1 2k
cslow1 slow1 vss 0.1p
rslow2 ck2 slow2 2k
cslow2 slow2 vss 0.1p
rslow3 ck3 slow3 2k
cslow3 slow3 vss 0.1p
rslow4 ck4 slow4 2k
cslow4 slow4 vss 0.1p
rslow5 ck5 slow5 2k
cslow5 slow5 vss 0.1p
rslow6 ck6 slow6 2k
cslow6 slow6 vss 0.1p
rslow7 ck7 slow7 2k
cslow7 slow7 vss 0.1p
bpi0_mix pi0_mix vss V = ((v(dsel_even0) * v(slow0) + v(dsel_even1) * v(slow2) + v(dsel_even2) * v(slow4) + v(dsel_even3) * v(slow6)) * (1 - (v(dweight0) + v(dweight1) + v(dweight2) + v(dweight3) + v(dweight4) + v(dweight5) + v(dweight6) + v(dweight7) + v(dweight8) + v(dweight9) + v(dweight10) + v(dweight11) + v(dweight12) + v(dweight13) + v(dweight14) + v(dweight15)) / 28.8) + (v(dsel_odd0) * v(slow1) + v(dsel_odd1) * v(slow3) + v(dsel_odd2) * v(slow5) + v(dsel_odd3) * v(slow7)) * (v(dweight0) + v(dweight1) + v(dweight2) + v(dweight3) + v(dweight4) + v(dweight5) + v(dweight6) + v(dweight7) + v(dweight8) + v(dweight9) + v(dweight10) + v(dweight11) + v(dweight12) + v(dweight13) + v(dweight14) + v(dweight15)) / 28.8) / 1.8
bpi0_p pi0_p vss V = 0.9 * (1 + tanh(40 * (v(pi0_mix) - 0.9)))
bpi0_n pi0_n vss V = 1.8 - v(pi0_p)
rpi0_p pi0_p clk_d0 100
cpi0_p clk_d0 vss 0.1p
rpi0_n pi0_n clk_d2 100
cpi0_n clk_d2 vss 0.1p
bpi1_mix pi1_mix vss V = ((v(dsel_even0) * v(slow2) + v(dsel_even1) * v(slow4) + v(dsel_even2) * v(slow6) + v(dsel_even3) * v(slow0)) * (1 - (v(dweight0) + v(dweight1) + v(dweight2) + v(dweight3) + v(dweight4) + v(dweight5) + v(dweight6) + v(dweight7) + v(dweight8) + v(dweight9) + v(dweight10) + v(dweight11) + v(dweight12) + v(dweight13) + v(dweight14) + v(dweight15)) / 28.8) + (v(dsel_odd0) * v(slow3) + v(dsel_odd1) * v(slow5) + v(dsel_odd2) * v(slow7) + v(dsel_odd3) * v(slow1)) * (v(dweight0) + v(dweight1) + v(dweight2) + v(dweight3) + v(dweight4) + v(dweight5) + v(dweight6) + v(dweight7) + v(dweight8) + v(dweight9) + v(dweight10) + v(dweight11) + v(dweight12) + v(dweight13) + v(dweight14) + v(dweight15)) / 28.8) / 1.8
bpi1_p pi1_p vss V = 0.9 * (1 + tanh(40 * (v(pi1_mix) - 0.9)))
bpi1_n pi1_n vss V = 1.8 - v(pi1_p)
rpi1_p pi1_p clk_d1 100
cpi1_p clk_d1 vss 0.1p
rpi1_n pi1_n clk_d3 100
cpi1_n clk_d3 vss 0.1p
bpi2_mix pi2_mix vss V = ((v(esel_even0) * v(slow0) + v(esel_even1) * v(slow2) + v(esel_even2) * v(slow4) + v(esel_even3) * v(slow6)) * (1 - (v(eweight0) + v(eweight1) + v(eweight2) + v(eweight3) + v(eweight4) + v(eweight5) + v(eweight6) + v(eweight7) + v(eweight8) + v(eweight9) + v(eweight10) + v(eweight11) + v(eweight12) + v(eweight13) + v(eweight14) + v(eweight15)) / 28.8) + (v(esel_odd0) * v(slow1) + v(esel_odd1) * v(slow3) + v(esel_odd2) * v(slow5) + v(esel_odd3) * v(slow7)) * (v(eweight0) + v(eweight1) + v(eweight2) + v(eweight3) + v(eweight4) + v(eweight5) + v(eweight6) + v(eweight7) + v(eweight8) + v(eweight9) + v(eweight10) + v(eweight11) + v(eweight12) + v(eweight13) + v(eweight14) + v(eweight15)) / 28.8) / 1.8
bpi2_p pi2_p vss V = 0.9 * (1 + tanh(40 * (v(pi2_mix) - 0.9)))
bpi2_n pi2_n vss V = 1.8 - v(pi2_p)
rpi2_p pi2_p clk_e0 100
cpi2_p clk_e0 vss 0.1p
rpi2_n pi2_n clk_e2 100
cpi2_n clk_e2 vss 0.1p
bpi3_mix pi3_mix vss V = ((v(esel_even0) * v(slow2) + v(esel_even1) * v(slow4) + v(esel_even2) * v(slow6) + v(esel_even3) * v(slow0)) * (1 - (v(eweight0) + v(eweight1) + v(eweight2) + v(eweight3) + v(eweight4) + v(eweight5) + v(eweight6) + v(eweight7) + v(eweight8) + v(eweight9) + v(eweight10) + v(eweight11) + v(eweight12) + v(eweight13) + v(eweight14) + v(eweight15)) / 28.8) + (v(esel_odd0) * v(slow3) + v(esel_odd1) * v(slow5) + v(esel_odd2) * v(slow7) + v(esel_odd3) * v(slow1)) * (v(eweight0) + v(eweight1) + v(eweight2) + v(eweight3) + v(eweight4) + v(eweight5) + v(eweight6) + v(eweight7) + v(eweight8) + v(eweight9) + v(eweight10) + v(eweight11) + v(eweight12) + v(eweight13) + v(eweight14) + v(eweight15)) / 28.8) / 1.8
bpi3_p pi3_p vss V = 0.9 * (1 + tanh(40 * (v(pi3_mix) - 0.9)))
bpi3_n pi3_n vss V = 1.8 - v(pi3_p)
rpi3_p pi3_p clk_e1 100
cpi3_p clk_e1 vss 0.1p
rpi3_n pi3_n clk_e3 100
cpi3_n clk_e3 vss 0.1p
rrt clk_d0 clk_rt 1
rrt_b clk_d2 clk_rt_b 1
.ends

.subckt deserializer q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 clk_rt clk_rt_b rst data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 word_clk vdd vss
aclocks [clk_rt clk_rt_b rst] [drt drt_b drst] sa_adc
adiv2 ndiv2 drt NULL drst ddiv2 ndiv2 sa_dff
adiv4 ndiv4 ddiv2 NULL drst ddiv4 ndiv4 sa_dff
adiv4_b ddiv4 ddiv4_b sa_inv
aword [ddiv4] [word_clk] sa_dac
ain_q_d0 [q_d0] [dq_d0] sa_adc
art_q_d0 dq_d0 drt_b NULL NULL rq_d0 NULL sa_dff
aex_q_d0 rq_d0 drt NULL NULL xq_d0 NULL sa_dff
ash0_q_d0 xq_d0 drt NULL NULL s0_q_d0 NULL sa_dff
ash1_q_d0 s0_q_d0 drt NULL NULL s1_q_d0 NULL sa_dff
ash2_q_d0 s1_q_d0 drt NULL NULL s2_q_d0 NULL sa_dff
ash3_q_d0 s2_q_d0 drt NULL NULL s3_q_d0 NULL sa_dff
ald0_q_d0 s3_q_d0 ddiv4_b NULL NULL o0_d NULL sa_dff
aout0_q_d0 [o0_d] [data0] sa_dac
ald1_q_d0 s2_q_d0 ddiv4_b NULL NULL o4_d NULL sa_dff
aout1_q_d0 [o4_d] [data4] sa_dac
ald2_q_d0 s1_q_d0 ddiv4_b NULL NULL o8_d NULL sa_dff
aout2_q_d0 [o8_d] [data8] sa_dac
ald3_q_d0 s0_q_d0 ddiv4_b NULL NULL o12_d NULL sa_dff
aout3_q_d0 [o12_d] [data12] sa_dac
ain_q_d1 [q_d1] [dq_d1] sa_adc
art_q_d1 dq_d1 drt NULL NULL rq_d1 NULL sa_dff
ash0_q_d1 rq_d1 drt NULL NULL s0_q_d1 NULL sa_dff
ash1_q_d1 s0_q_d1 drt NULL NULL s1_q_d1 NULL sa_dff
ash2_q_d1 s1_q_d1 drt NULL NULL s2_q_d1 NULL sa_dff
ash3_q_d1 s2_q_d1 drt NULL NULL s3_q_d1 NULL sa_dff
ald0_q_d1 s3_q_d1 ddiv4_b NULL NULL o1_d NULL sa_dff
aout0_q_d1 [o1_d] [data1] sa_dac
ald1_q_d1 s2_q_d1 ddiv4_b NULL NULL o5_d NULL sa_dff
aout1_q_d1 [o5_d] [data5] sa_dac
ald2_q_d1 s1_q_d1 ddiv4_b NULL NULL o9_d NULL sa_dff
aout2_q_d1 [o9_d] [data9] sa_dac
ald3_q_d1 s0_q_d1 ddiv4_b NULL NULL o13_d NULL sa_dff
aout3_q_d1 [o13_d] [data13] sa_dac
ain_q_d2 [q_d2] [dq_d2] sa_adc
art_q_d2 dq_d2 drt NULL NULL rq_d2 NULL sa_dff
ash0_q_d2 rq_d2 drt NULL NULL s0_q_d2 NULL sa_dff
ash1_q_d2 s0_q_d2 drt NULL NULL s1_q_d2 NULL sa_dff
ash2_q_d2 s1_q_d2 drt NULL NULL s2_q_d2 NULL sa_dff
ash3_q_d2 s2_q_d2 drt NULL NULL s3_q_d2 NULL sa_dff
ald0_q_d2 s3_q_d2 ddiv4_b NULL NULL o2_d NULL sa_dff
aout0_q_d2 [o2_d] [data2] sa_dac
ald1_q_d2 s2_q_d2 ddiv4_b NULL NULL o6_d NULL sa_dff
aout1_q_d2 [o6_d] [data6] sa_dac
ald2_q_d2 s1_q_d2 ddiv4_b NULL NULL o10_d NULL sa_dff
aout2_q_d2 [o10_d] [data10] sa_dac
ald3_q_d2 s0_q_d2 ddiv4_b NULL NULL o14_d NULL sa_dff
aout3_q_d2 [o14_d] [data14] sa_dac
ain_q_d3 [q_d3] [dq_d3] sa_adc
art_q_d3 dq_d3 drt_b NULL NULL rq_d3 NULL sa_dff
ash0_q_d3 rq_d3 drt NULL NULL s0_q_d3 NULL sa_dff
ash1_q_d3 s0_q_d3 drt NULL NULL s1_q_d3 NULL sa_dff
ash2_q_d3 s1_q_d3 drt NULL NULL s2_q_d3 NULL sa_dff
ash3_q_d3 s2_q_d3 drt NULL NULL s3_q_d3 NULL sa_dff
ald0_q_d3 s3_q_d3 ddiv4_b NULL NULL o3_d NULL sa_dff
aout0_q_d3 [o3_d] [data3] sa_dac
ald1_q_d3 s2_q_d3 ddiv4_b NULL NULL o7_d NULL sa_dff
aout1_q_d3 [o7_d] [data7] sa_dac
ald2_q_d3 s1_q_d3 ddiv4_b NULL NULL o11_d NULL sa_dff
aout2_q_d3 [o11_d] [data11] sa_dac
ald3_q_d3 s0_q_d3 ddiv4_b NULL NULL o15_d NULL sa_dff
aout3_q_d3 [o15_d] [data15] sa_dac
ain_q_e0 [q_e0] [dq_e0] sa_adc
art_q_e0 dq_e0 drt_b NULL NULL rq_e0 NULL sa_dff
aex_q_e0 rq_e0 drt NULL NULL xq_e0 NULL sa_dff
ash0_q_e0 xq_e0 drt NULL NULL s0_q_e0 NULL sa_dff
ash1_q_e0 s0_q_e0 drt NULL NULL s1_q_e0 NULL sa_dff
ash2_q_e0 s1_q_e0 drt NULL NULL s2_q_e0 NULL sa_dff
ash3_q_e0 s2_q_e0 drt NULL NULL s3_q_e0 NULL sa_dff
ald0_q_e0 s3_q_e0 ddiv4_b NULL NULL o0_e NULL sa_dff
aout0_q_e0 [o0_e] [edge0] sa_dac
ald1_q_e0 s2_q_e0 ddiv4_b NULL NULL o4_e NULL sa_dff
aout1_q_e0 [o4_e] [edge4] sa_dac
ald2_q_e0 s1_q_e0 ddiv4_b NULL NULL o8_e NULL sa_dff
aout2_q_e0 [o8_e] [edge8] sa_dac
ald3_q_e0 s0_q_e0 ddiv4_b NULL NULL o12_e NULL sa_dff
aout3_q_e0 [o12_e] [edge12] sa_dac
ain_q_e1 [q_e1] [dq_e1] sa_adc
art_q_e1 dq_e1 drt_b NULL NULL rq_e1 NULL sa_dff
aex_q_e1 rq_e1 drt NULL NULL xq_e1 NULL sa_dff
ash0_q_e1 xq_e1 drt NULL NULL s0_q_e1 NULL sa_dff
ash1_q_e1 s0_q_e1 drt NULL NULL s1_q_e1 NULL sa_dff
ash2_q_e1 s1_q_e1 drt NULL NULL s2_q_e1 NULL sa_dff
ash3_q_e1 s2_q_e1 drt NULL NULL s3_q_e1 NULL sa_dff
ald0_q_e1 s3_q_e1 ddiv4_b NULL NULL o1_e NULL sa_dff
aout0_q_e1 [o1_e] [edge1] sa_dac
ald1_q_e1 s2_q_e1 ddiv4_b NULL NULL o5_e NULL sa_dff
aout1_q_e1 [o5_e] [edge5] sa_dac
ald2_q_e1 s1_q_e1 ddiv4_b NULL NULL o9_e NULL sa_dff
aout2_q_e1 [o9_e] [edge9] sa_dac
ald3_q_e1 s0_q_e1 ddiv4_b NULL NULL o13_e NULL sa_dff
aout3_q_e1 [o13_e] [edge13] sa_dac
ain_q_e2 [q_e2] [dq_e2] sa_adc
art_q_e2 dq_e2 drt NULL NULL rq_e2 NULL sa_dff
ash0_q_e2 rq_e2 drt NULL NULL s0_q_e2 NULL sa_dff
ash1_q_e2 s0_q_e2 drt NULL NULL s1_q_e2 NULL sa_dff
ash2_q_e2 s1_q_e2 drt NULL NULL s2_q_e2 NULL sa_dff
ash3_q_e2 s2_q_e2 drt NULL NULL s3_q_e2 NULL sa_dff
ald0_q_e2 s3_q_e2 ddiv4_b NULL NULL o2_e NULL sa_dff
aout0_q_e2 [o2_e] [edge2] sa_dac
ald1_q_e2 s2_q_e2 ddiv4_b NULL NULL o6_e NULL sa_dff
aout1_q_e2 [o6_e] [edge6] sa_dac
ald2_q_e2 s1_q_e2 ddiv4_b NULL NULL o10_e NULL sa_dff
aout2_q_e2 [o10_e] [edge10] sa_dac
ald3_q_e2 s0_q_e2 ddiv4_b NULL NULL o14_e NULL sa_dff
aout3_q_e2 [o14_e] [edge14] sa_dac
ain_q_e3 [q_e3] [dq_e3] sa_adc
art_q_e3 dq_e3 drt NULL NULL rq_e3 NULL sa_dff
ash0_q_e3 rq_e3 drt NULL NULL s0_q_e3 NULL sa_dff
ash1_q_e3 s0_q_e3 drt NULL NULL s1_q_e3 NULL sa_dff
ash2_q_e3 s1_q_e3 drt NULL NULL s2_q_e3 NULL sa_dff
ash3_q_e3 s2_q_e3 drt NULL NULL s3_q_e3 NULL sa_dff
ald0_q_e3 s3_q_e3 ddiv4_b NULL NULL o3_e NULL sa_dff
aout0_q_e3 [o3_e] [edge3] sa_dac
ald1_q_e3 s2_q_e3 ddiv4_b NULL NULL o7_e NULL sa_dff
aout1_q_e3 [o7_e] [edge7] sa_dac
ald2_q_e3 s1_q_e3 ddiv4_b NULL NULL o11_e NULL sa_dff
aout2_q_e3 [o11_e] [edge11] sa_dac
ald3_q_e3 s0_q_e3 ddiv4_b NULL NULL o15_e NULL sa_dff
aout3_q_e3 [o15_e] [edge15] sa_dac
.ends

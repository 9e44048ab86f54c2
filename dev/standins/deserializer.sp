* Behavioural stand-in, development deck only; written by dev/standins.py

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
art_q_e1 dq_e1 drt NULL NULL rq_e1 NULL sa_dff
ash0_q_e1 rq_e1 drt NULL NULL s0_q_e1 NULL sa_dff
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
art_q_e3 dq_e3 drt_b NULL NULL rq_e3 NULL sa_dff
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

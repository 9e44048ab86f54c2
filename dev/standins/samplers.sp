* Behavioural stand-in, development deck only; written by dev/standins.py

.subckt samplers in_p in_n clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 cal vcm q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 sign_b_d0 lvl_d0_4 lvl_d0_3 lvl_d0_2 lvl_d0_1 lvl_d0_0 sign_b_d1 lvl_d1_4 lvl_d1_3 lvl_d1_2 lvl_d1_1 lvl_d1_0 sign_b_d2 lvl_d2_4 lvl_d2_3 lvl_d2_2 lvl_d2_1 lvl_d2_0 sign_b_d3 lvl_d3_4 lvl_d3_3 lvl_d3_2 lvl_d3_1 lvl_d3_0 sign_b_e0 lvl_e0_4 lvl_e0_3 lvl_e0_2 lvl_e0_1 lvl_e0_0 sign_b_e1 lvl_e1_4 lvl_e1_3 lvl_e1_2 lvl_e1_1 lvl_e1_0 sign_b_e2 lvl_e2_4 lvl_e2_3 lvl_e2_2 lvl_e2_1 lvl_e2_0 sign_b_e3 lvl_e3_4 lvl_e3_3 lvl_e3_2 lvl_e3_1 lvl_e3_0 slice_a_4 slice_a_3 slice_a_2 slice_a_1 slice_a_0 slice_sign_b_a slice_b_4 slice_b_3 slice_b_2 slice_b_1 slice_b_0 slice_sign_b_b vdd vss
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

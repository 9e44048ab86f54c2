* Behavioural stand-in, development deck only; written by dev/standins.py

.subckt clocking vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_even_b3 dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dsel_odd_b3 dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10 dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0 dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9 dweight_b8 dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0 esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3 esel_even_b2 esel_even_b1 esel_even_b0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3 esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7 eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0 eweight_b15 eweight_b14 eweight_b13 eweight_b12 eweight_b11 eweight_b10 eweight_b9 eweight_b8 eweight_b7 eweight_b6 eweight_b5 eweight_b4 eweight_b3 eweight_b2 eweight_b1 eweight_b0 clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 clk_rt clk_rt_b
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

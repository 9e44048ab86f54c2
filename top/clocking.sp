* clocking: receivers, four interpolators and clock buffers

.subckt clocking vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dsel_even3 dsel_even2 dsel_even1 dsel_even0
+ dsel_even_b3 dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0
+ dsel_odd_b3 dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11
+ dweight10 dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1
+ dweight0 dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9
+ dweight_b8 dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0
+ esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3 esel_even_b2 esel_even_b1 esel_even_b0
+ esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3 esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15
+ eweight14 eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7 eweight6 eweight5
+ eweight4 eweight3 eweight2 eweight1 eweight0 eweight_b15 eweight_b14 eweight_b13 eweight_b12
+ eweight_b11 eweight_b10 eweight_b9 eweight_b8 eweight_b7 eweight_b6 eweight_b5 eweight_b4
+ eweight_b3 eweight_b2 eweight_b1 eweight_b0 clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2
+ clk_e3 clk_rt clk_rt_b

* clock receivers
xrx0 ck0 ph0 vdd vss clk_rx
xrx1 ck1 ph1 vdd vss clk_rx
xrx2 ck2 ph2 vdd vss clk_rx
xrx3 ck3 ph3 vdd vss clk_rx
xrx4 ck4 ph4 vdd vss clk_rx
xrx5 ck5 ph5 vdd vss clk_rx
xrx6 ck6 ph6 vdd vss clk_rx
xrx7 ck7 ph7 vdd vss clk_rx

* data interpolators, the second one rotated by two phases (1 UI)
xpi0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_even_b3
+ dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dsel_odd_b3
+ dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10
+ dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0
+ dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9 dweight_b8
+ dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0 pi0_p
+ pi0_n vdd vss pi
xpi1 ph1 ph0 ph7 ph6 ph5 ph4 ph3 ph2 dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_even_b3
+ dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dsel_odd_b3
+ dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10
+ dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0
+ dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9 dweight_b8
+ dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0 pi1_p
+ pi1_n vdd vss pi

* edge interpolators
xpi2 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3
+ esel_even_b2 esel_even_b1 esel_even_b0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3
+ esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10
+ eweight9 eweight8 eweight7 eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0
+ eweight_b15 eweight_b14 eweight_b13 eweight_b12 eweight_b11 eweight_b10 eweight_b9 eweight_b8
+ eweight_b7 eweight_b6 eweight_b5 eweight_b4 eweight_b3 eweight_b2 eweight_b1 eweight_b0 pi2_p
+ pi2_n vdd vss pi
xpi3 ph1 ph0 ph7 ph6 ph5 ph4 ph3 ph2 esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3
+ esel_even_b2 esel_even_b1 esel_even_b0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3
+ esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10
+ eweight9 eweight8 eweight7 eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0
+ eweight_b15 eweight_b14 eweight_b13 eweight_b12 eweight_b11 eweight_b10 eweight_b9 eweight_b8
+ eweight_b7 eweight_b6 eweight_b5 eweight_b4 eweight_b3 eweight_b2 eweight_b1 eweight_b0 pi3_p
+ pi3_n vdd vss pi

* slicer clock buffers
xbuf_d0 pi0_p clk_d0 vdd vss clk_buf
xbuf_d2 pi0_n clk_d2 vdd vss clk_buf
xbuf_d1 pi1_p clk_d1 vdd vss clk_buf
xbuf_d3 pi1_n clk_d3 vdd vss clk_buf
xbuf_e0 pi2_p clk_e0 vdd vss clk_buf
xbuf_e2 pi2_n clk_e2 vdd vss clk_buf
xbuf_e1 pi3_p clk_e1 vdd vss clk_buf
xbuf_e3 pi3_n clk_e3 vdd vss clk_buf

* retimer, demultiplexer and divider clocks
xbuf_rt pi0_p clk_rt vdd vss clk_buf
xbuf_rt_b pi0_n clk_rt_b vdd vss clk_buf

* Interpolators 1 to 3 drive one buffer input per output where interpolator 0
* drives two, which made clk_d0 and clk_d2 12 ps late. Each of them gets an
* unloaded clk_buf as a matching load.
xbuf_match1p pi1_p match1p vdd vss clk_buf
xbuf_match1n pi1_n match1n vdd vss clk_buf
xbuf_match2p pi2_p match2p vdd vss clk_buf
xbuf_match2n pi2_n match2n vdd vss clk_buf
xbuf_match3p pi3_p match3p vdd vss clk_buf
xbuf_match3n pi3_n match3n vdd vss clk_buf

.ends clocking

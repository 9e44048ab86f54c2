* review_r7_walk: interpolator 0 and divider while the code walks one step per divided-by-4 cycle

.include ../blocks/clk_rx.sp
.include ../blocks/pi.sp
.include ../blocks/clk_buf.sp
.include ../blocks/clkdiv.sp

.param period={4/bit_rate}
.param skew=350p

vsup vdd 0 {vdd}
vper per 0 {period}
rper per 0 1k

* Eight bench phases at bit_rate/4, each through 50 ohm with 50 ps edges
vck0 src0 0 pulse(0 {vdd} {100p+0*period/8} 50p 50p {period/2-50p} {period})
rck0 src0 ck0 50
vck1 src1 0 pulse(0 {vdd} {100p+1*period/8} 50p 50p {period/2-50p} {period})
rck1 src1 ck1 50
vck2 src2 0 pulse(0 {vdd} {100p+2*period/8} 50p 50p {period/2-50p} {period})
rck2 src2 ck2 50
vck3 src3 0 pulse(0 {vdd} {100p+3*period/8} 50p 50p {period/2-50p} {period})
rck3 src3 ck3 50
vck4 src4 0 pulse(0 {vdd} {100p+4*period/8} 50p 50p {period/2-50p} {period})
rck4 src4 ck4 50
vck5 src5 0 pulse(0 {vdd} {100p+5*period/8} 50p 50p {period/2-50p} {period})
rck5 src5 ck5 50
vck6 src6 0 pulse(0 {vdd} {100p+6*period/8} 50p 50p {period/2-50p} {period})
rck6 src6 ck6 50
vck7 src7 0 pulse(0 {vdd} {100p+7*period/8} 50p 50p {period/2-50p} {period})
rck7 src7 ck7 50

* receivers and interpolator 0
xrx0 ck0 ph0 vdd 0 clk_rx
xrx1 ck1 ph1 vdd 0 clk_rx
xrx2 ck2 ph2 vdd 0 clk_rx
xrx3 ck3 ph3 vdd 0 clk_rx
xrx4 ck4 ph4 vdd 0 clk_rx
xrx5 ck5 ph5 vdd 0 clk_rx
xrx6 ck6 ph6 vdd 0 clk_rx
xrx7 ck7 ph7 vdd 0 clk_rx
xpi0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sel_even3 sel_even2 sel_even1 sel_even0 sel_even_b3 sel_even_b2 sel_even_b1 sel_even_b0
+ sel_odd3 sel_odd2 sel_odd1 sel_odd0 sel_odd_b3 sel_odd_b2 sel_odd_b1 sel_odd_b0
+ weight15 weight14 weight13 weight12 weight11 weight10 weight9 weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0
+ weight_b15 weight_b14 weight_b13 weight_b12 weight_b11 weight_b10 weight_b9 weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0 out_p out_n vdd 0 pi

* The other three interpolators on each phase are stood in for by 24 fF of MIM.
xcl0 ph0 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl3 ph3 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl4 ph4 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl5 ph5 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl6 ph6 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl7 ph7 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* retimer clocks and divider
xbuf_d0 out_p clk_d0 vdd 0 clk_buf
xbuf_rt out_p clk_rt vdd 0 clk_buf
xbuf_rt_b out_n clk_rt_b vdd 0 clk_buf
xc_d0 clk_d0 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xdiv clk_rt rst div2 div4 vdd 0 clkdiv
* rest of the retimer and demultiplexer tree, 130 fF and 150 fF
xc_rt clk_rt 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xc_rt_b clk_rt_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xload2 div2 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload4 div4 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* reset released asynchronously after six cycles, through 50 ohm
vrst rst_src 0 pwl(0 {vdd} {6.3*period} {vdd} {6.3*period+50p} 0)
rrst rst_src rst 50

* Code walk 14 to 34, one step every four cycles, through the select
* changes at 16 (even) and 32 (odd). Every line and its complement is driven
* as a logic output (1 kohm, 50 ps edges). The steps land 350 ps after a ck0
* edge, while the shared phase nodes are switching, which is the worst
* instant for a runt.
v_sel_even0 sel_even0_src 0 pwl(0 {vdd} {20*period+100p+skew} {vdd} {20*period+100p+skew+50p} 0)
r_sel_even0 sel_even0_src sel_even0 1k
v_sel_even_b0 sel_even_b0_src 0 pwl(0 0 {20*period+100p+skew} 0 {20*period+100p+skew+50p} {vdd})
r_sel_even_b0 sel_even_b0_src sel_even_b0 1k
v_sel_even1 sel_even1_src 0 pwl(0 0 {20*period+100p+skew} 0 {20*period+100p+skew+50p} {vdd})
r_sel_even1 sel_even1_src sel_even1 1k
v_sel_even_b1 sel_even_b1_src 0 pwl(0 {vdd} {20*period+100p+skew} {vdd} {20*period+100p+skew+50p} 0)
r_sel_even_b1 sel_even_b1_src sel_even_b1 1k
v_sel_even2 sel_even2_src 0 0
r_sel_even2 sel_even2_src sel_even2 1k
v_sel_even_b2 sel_even_b2_src 0 {vdd}
r_sel_even_b2 sel_even_b2_src sel_even_b2 1k
v_sel_even3 sel_even3_src 0 0
r_sel_even3 sel_even3_src sel_even3 1k
v_sel_even_b3 sel_even_b3_src 0 {vdd}
r_sel_even_b3 sel_even_b3_src sel_even_b3 1k
v_sel_odd0 sel_odd0_src 0 pwl(0 {vdd} {84*period+100p+skew} {vdd} {84*period+100p+skew+50p} 0)
r_sel_odd0 sel_odd0_src sel_odd0 1k
v_sel_odd_b0 sel_odd_b0_src 0 pwl(0 0 {84*period+100p+skew} 0 {84*period+100p+skew+50p} {vdd})
r_sel_odd_b0 sel_odd_b0_src sel_odd_b0 1k
v_sel_odd1 sel_odd1_src 0 pwl(0 0 {84*period+100p+skew} 0 {84*period+100p+skew+50p} {vdd})
r_sel_odd1 sel_odd1_src sel_odd1 1k
v_sel_odd_b1 sel_odd_b1_src 0 pwl(0 {vdd} {84*period+100p+skew} {vdd} {84*period+100p+skew+50p} 0)
r_sel_odd_b1 sel_odd_b1_src sel_odd_b1 1k
v_sel_odd2 sel_odd2_src 0 0
r_sel_odd2 sel_odd2_src sel_odd2 1k
v_sel_odd_b2 sel_odd_b2_src 0 {vdd}
r_sel_odd_b2 sel_odd_b2_src sel_odd_b2 1k
v_sel_odd3 sel_odd3_src 0 0
r_sel_odd3 sel_odd3_src sel_odd3 1k
v_sel_odd_b3 sel_odd_b3_src 0 {vdd}
r_sel_odd_b3 sel_odd_b3_src sel_odd_b3 1k
v_weight0 weight0_src 0 pwl(0 {vdd} {84*period+100p+skew} {vdd} {84*period+100p+skew+50p} 0 {88*period+100p+skew} 0 {88*period+100p+skew+50p} {vdd})
r_weight0 weight0_src weight0 1k
v_weight_b0 weight_b0_src 0 pwl(0 0 {84*period+100p+skew} 0 {84*period+100p+skew+50p} {vdd} {88*period+100p+skew} {vdd} {88*period+100p+skew+50p} 0)
r_weight_b0 weight_b0_src weight_b0 1k
v_weight1 weight1_src 0 pwl(0 {vdd} {80*period+100p+skew} {vdd} {80*period+100p+skew+50p} 0 {92*period+100p+skew} 0 {92*period+100p+skew+50p} {vdd})
r_weight1 weight1_src weight1 1k
v_weight_b1 weight_b1_src 0 pwl(0 0 {80*period+100p+skew} 0 {80*period+100p+skew+50p} {vdd} {92*period+100p+skew} {vdd} {92*period+100p+skew+50p} 0)
r_weight_b1 weight_b1_src weight_b1 1k
v_weight2 weight2_src 0 pwl(0 {vdd} {76*period+100p+skew} {vdd} {76*period+100p+skew+50p} 0)
r_weight2 weight2_src weight2 1k
v_weight_b2 weight_b2_src 0 pwl(0 0 {76*period+100p+skew} 0 {76*period+100p+skew+50p} {vdd})
r_weight_b2 weight_b2_src weight_b2 1k
v_weight3 weight3_src 0 pwl(0 {vdd} {72*period+100p+skew} {vdd} {72*period+100p+skew+50p} 0)
r_weight3 weight3_src weight3 1k
v_weight_b3 weight_b3_src 0 pwl(0 0 {72*period+100p+skew} 0 {72*period+100p+skew+50p} {vdd})
r_weight_b3 weight_b3_src weight_b3 1k
v_weight4 weight4_src 0 pwl(0 {vdd} {68*period+100p+skew} {vdd} {68*period+100p+skew+50p} 0)
r_weight4 weight4_src weight4 1k
v_weight_b4 weight_b4_src 0 pwl(0 0 {68*period+100p+skew} 0 {68*period+100p+skew+50p} {vdd})
r_weight_b4 weight_b4_src weight_b4 1k
v_weight5 weight5_src 0 pwl(0 {vdd} {64*period+100p+skew} {vdd} {64*period+100p+skew+50p} 0)
r_weight5 weight5_src weight5 1k
v_weight_b5 weight_b5_src 0 pwl(0 0 {64*period+100p+skew} 0 {64*period+100p+skew+50p} {vdd})
r_weight_b5 weight_b5_src weight_b5 1k
v_weight6 weight6_src 0 pwl(0 {vdd} {60*period+100p+skew} {vdd} {60*period+100p+skew+50p} 0)
r_weight6 weight6_src weight6 1k
v_weight_b6 weight_b6_src 0 pwl(0 0 {60*period+100p+skew} 0 {60*period+100p+skew+50p} {vdd})
r_weight_b6 weight_b6_src weight_b6 1k
v_weight7 weight7_src 0 pwl(0 {vdd} {56*period+100p+skew} {vdd} {56*period+100p+skew+50p} 0)
r_weight7 weight7_src weight7 1k
v_weight_b7 weight_b7_src 0 pwl(0 0 {56*period+100p+skew} 0 {56*period+100p+skew+50p} {vdd})
r_weight_b7 weight_b7_src weight_b7 1k
v_weight8 weight8_src 0 pwl(0 {vdd} {52*period+100p+skew} {vdd} {52*period+100p+skew+50p} 0)
r_weight8 weight8_src weight8 1k
v_weight_b8 weight_b8_src 0 pwl(0 0 {52*period+100p+skew} 0 {52*period+100p+skew+50p} {vdd})
r_weight_b8 weight_b8_src weight_b8 1k
v_weight9 weight9_src 0 pwl(0 {vdd} {48*period+100p+skew} {vdd} {48*period+100p+skew+50p} 0)
r_weight9 weight9_src weight9 1k
v_weight_b9 weight_b9_src 0 pwl(0 0 {48*period+100p+skew} 0 {48*period+100p+skew+50p} {vdd})
r_weight_b9 weight_b9_src weight_b9 1k
v_weight10 weight10_src 0 pwl(0 {vdd} {44*period+100p+skew} {vdd} {44*period+100p+skew+50p} 0)
r_weight10 weight10_src weight10 1k
v_weight_b10 weight_b10_src 0 pwl(0 0 {44*period+100p+skew} 0 {44*period+100p+skew+50p} {vdd})
r_weight_b10 weight_b10_src weight_b10 1k
v_weight11 weight11_src 0 pwl(0 {vdd} {40*period+100p+skew} {vdd} {40*period+100p+skew+50p} 0)
r_weight11 weight11_src weight11 1k
v_weight_b11 weight_b11_src 0 pwl(0 0 {40*period+100p+skew} 0 {40*period+100p+skew+50p} {vdd})
r_weight_b11 weight_b11_src weight_b11 1k
v_weight12 weight12_src 0 pwl(0 {vdd} {36*period+100p+skew} {vdd} {36*period+100p+skew+50p} 0)
r_weight12 weight12_src weight12 1k
v_weight_b12 weight_b12_src 0 pwl(0 0 {36*period+100p+skew} 0 {36*period+100p+skew+50p} {vdd})
r_weight_b12 weight_b12_src weight_b12 1k
v_weight13 weight13_src 0 pwl(0 {vdd} {32*period+100p+skew} {vdd} {32*period+100p+skew+50p} 0)
r_weight13 weight13_src weight13 1k
v_weight_b13 weight_b13_src 0 pwl(0 0 {32*period+100p+skew} 0 {32*period+100p+skew+50p} {vdd})
r_weight_b13 weight_b13_src weight_b13 1k
v_weight14 weight14_src 0 pwl(0 0 {16*period+100p+skew} 0 {16*period+100p+skew+50p} {vdd} {28*period+100p+skew} {vdd} {28*period+100p+skew+50p} 0)
r_weight14 weight14_src weight14 1k
v_weight_b14 weight_b14_src 0 pwl(0 {vdd} {16*period+100p+skew} {vdd} {16*period+100p+skew+50p} 0 {28*period+100p+skew} 0 {28*period+100p+skew+50p} {vdd})
r_weight_b14 weight_b14_src weight_b14 1k
v_weight15 weight15_src 0 pwl(0 0 {20*period+100p+skew} 0 {20*period+100p+skew+50p} {vdd} {24*period+100p+skew} {vdd} {24*period+100p+skew+50p} 0)
r_weight15 weight15_src weight15 1k
v_weight_b15 weight_b15_src 0 pwl(0 {vdd} {20*period+100p+skew} {vdd} {20*period+100p+skew+50p} 0 {24*period+100p+skew} 0 {24*period+100p+skew+50p} {vdd})
r_weight_b15 weight_b15_src weight_b15 1k

.save v(src0) v(vdd) v(per) v(out_p) v(clk_rt) v(div2) v(div4) v(rst)

.control
let first_change = 16
let steps = 20
let cycles_per_step = 4
let stop_cycles = 100

* period from a short operating point, so the walk follows bit_rate
op
let tstop = stop_cycles*v(per)
tran 10p $&tstop
let tper = v(per)[0]
let half = v(vdd)[0]/2

* window of exactly 4*steps cycles around the walk, starting half a cycle
* before a div4 edge, so no edge sits near either end
let search_from = (first_change - cycles_per_step)*tper
meas tran t4 when v(div4)=$&half rise=1 from=$&search_from
let t_begin = t4 - tper/2
let t_end = t_begin + 4*steps*tper
let t_back = t4 - tper
meas tran t_rt when v(clk_rt)=$&half rise=1 from=$&t_back
let rt_begin = t_rt - tper/2
let rt_end = rt_begin + 4*steps*tper

* rising edges by vector, counted inside each window
let npts = length(time)
let inside = (time ge t_begin)*(time le t_end)
let inside_rt = (time ge rt_begin)*(time le rt_end)
let high4 = v(div4) gt half
let high2 = v(div2) gt half
let high_rt = v(clk_rt) gt half
let last = npts - 1
let before = npts - 2
let up4 = (high4[1,$&last] - high4[0,$&before]) gt 0.5
let up2 = (high2[1,$&last] - high2[0,$&before]) gt 0.5
let up_rt = (high_rt[1,$&last] - high_rt[0,$&before]) gt 0.5
let count4 = mean(up4*inside[1,$&last])*(npts - 1)
let count2 = mean(up2*inside[1,$&last])*(npts - 1)
let count_rt = mean(up_rt*inside_rt[1,$&last])*(npts - 1)
let r7_div4_expected = steps
let r7_div4_counted = count4
let r7_div2_expected = 2*steps
let r7_div2_counted = count2
let r7_clk_rt_expected = 4*steps
let r7_clk_rt_counted = count_rt
let r7_edges_lost_or_gained = abs(count4 - steps) + abs(count2 - 2*steps) + abs(count_rt - 4*steps)
echo "r7_div4_expected = $&r7_div4_expected"
echo "r7_div4_counted = $&r7_div4_counted"
echo "r7_div2_expected = $&r7_div2_expected"
echo "r7_div2_counted = $&r7_div2_counted"
echo "r7_clk_rt_expected = $&r7_clk_rt_expected"
echo "r7_clk_rt_counted = $&r7_clk_rt_counted"
echo "r7_edges_lost_or_gained = $&r7_edges_lost_or_gained"

* narrowest high and low pulse on out_p over the walk
let shortest_high = tper
let shortest_low = tper
let t_from = t_begin - tper
let k = 0
while k < 4*steps
  meas tran t_up when v(out_p)=$&half rise=1 from=$&t_from
  meas tran t_down when v(out_p)=$&half fall=1 from=$&t_up
  meas tran t_next when v(out_p)=$&half rise=1 from=$&t_down
  let width_high = t_down - t_up
  let width_low = t_next - t_down
  if width_high < shortest_high
    let shortest_high = width_high
  end
  if width_low < shortest_low
    let shortest_low = width_low
  end
  let t_from = t_down
  let k = k + 1
end
let r7_min_high_ps = shortest_high*1e12
let r7_min_low_ps = shortest_low*1e12
echo "r7_min_high_ps = $&r7_min_high_ps"
echo "r7_min_low_ps = $&r7_min_low_ps"
.endc
.end

* review_r2_order: word order over data-to-edge spacing and reset instant

.include ../blocks/slicer.sp
.include ../blocks/retimer.sp
.include ../blocks/clkdiv.sp
.include ../blocks/demux4.sp
.include ../top/deserializer.sp

.param period={4/bit_rate}
.param ui={1/bit_rate}
.param first_edge={period/2}
.param spacing=0.5
.param release_step=0
.param release={first_edge+2*period+release_step*period/8}
.param vcm_level={0.46*vdd}
.param amplitude=50m

* slicer sampling instants, edge slicer k spacing UI ahead of data slicer k
.param t_d0={first_edge+0*ui}
.param t_d1={first_edge+1*ui}
.param t_d2={first_edge+2*ui}
.param t_d3={first_edge+3*ui}
.param t_e0={first_edge+0*ui-spacing*ui}
.param t_e1={first_edge+1*ui-spacing*ui}
.param t_e2={first_edge+2*ui-spacing*ui}
.param t_e3={first_edge+3*ui-spacing*ui}

vsup vdd 0 {vdd}
vdes vdd_des 0 {vdd}
vper per 0 {period}
rper per 0 1k

* retiming clock pair and slicer clocks through 50 ohm with 40 ps edges
vrt rt_src 0 pulse(0 {vdd} {first_edge-20p} 40p 40p {period/2-40p} {period})
rrt rt_src clk_rt 50
vrtb rtb_src 0 pulse({vdd} 0 {first_edge-20p} 40p 40p {period/2-40p} {period})
rrtb rtb_src clk_rt_b 50
vck_d0 ck_d0_src 0 pulse(0 {vdd} {t_d0-20p} 40p 40p {period/2-40p} {period})
rck_d0 ck_d0_src ck_d0 50
vck_d1 ck_d1_src 0 pulse(0 {vdd} {t_d1-20p} 40p 40p {period/2-40p} {period})
rck_d1 ck_d1_src ck_d1 50
vck_d2 ck_d2_src 0 pulse(0 {vdd} {t_d2-20p} 40p 40p {period/2-40p} {period})
rck_d2 ck_d2_src ck_d2 50
vck_d3 ck_d3_src 0 pulse(0 {vdd} {t_d3-20p} 40p 40p {period/2-40p} {period})
rck_d3 ck_d3_src ck_d3 50
vck_e0 ck_e0_src 0 pulse(0 {vdd} {t_e0-20p} 40p 40p {period/2-40p} {period})
rck_e0 ck_e0_src ck_e0 50
vck_e1 ck_e1_src 0 pulse(0 {vdd} {t_e1-20p} 40p 40p {period/2-40p} {period})
rck_e1 ck_e1_src ck_e1 50
vck_e2 ck_e2_src 0 pulse(0 {vdd} {t_e2-20p} 40p 40p {period/2-40p} {period})
rck_e2 ck_e2_src ck_e2 50
vck_e3 ck_e3_src 0 pulse(0 {vdd} {t_e3-20p} 40p 40p {period/2-40p} {period})
rck_e3 ck_e3_src ck_e3 50

* reset from the logic, released asynchronously to the clock
vrst rst_src 0 pwl(0 {vdd} {release-20p} {vdd} {release+20p} 0)
rrst rst_src rst 50

* slicer inputs: each bit is held for a period centred on its own sampling instant
vvcm vcm 0 {vcm_level}
vd0 in_d0_src 0 pwl(0 {vcm_level+amplitude} {t_d0+0.5*period-20p} {vcm_level+amplitude}
+ {t_d0+0.5*period+20p} {vcm_level-amplitude} {t_d0+1.5*period-20p} {vcm_level-amplitude}
+ {t_d0+1.5*period+20p} {vcm_level+amplitude} {t_d0+2.5*period-20p} {vcm_level+amplitude}
+ {t_d0+2.5*period+20p} {vcm_level-amplitude} {t_d0+5.5*period-20p} {vcm_level-amplitude}
+ {t_d0+5.5*period+20p} {vcm_level+amplitude} {t_d0+9.5*period-20p} {vcm_level+amplitude}
+ {t_d0+9.5*period+20p} {vcm_level-amplitude} {t_d0+13.5*period-20p} {vcm_level-amplitude}
+ {t_d0+13.5*period+20p} {vcm_level+amplitude} {t_d0+15.5*period-20p} {vcm_level+amplitude}
+ {t_d0+15.5*period+20p} {vcm_level-amplitude} {t_d0+17.5*period-20p} {vcm_level-amplitude}
+ {t_d0+17.5*period+20p} {vcm_level+amplitude})
rin_d0 in_d0_src in_d0 50
vd1 in_d1_src 0 pwl(0 {vcm_level+amplitude} {t_d1+3.5*period-20p} {vcm_level+amplitude}
+ {t_d1+3.5*period+20p} {vcm_level-amplitude} {t_d1+5.5*period-20p} {vcm_level-amplitude}
+ {t_d1+5.5*period+20p} {vcm_level+amplitude} {t_d1+9.5*period-20p} {vcm_level+amplitude}
+ {t_d1+9.5*period+20p} {vcm_level-amplitude} {t_d1+10.5*period-20p} {vcm_level-amplitude}
+ {t_d1+10.5*period+20p} {vcm_level+amplitude} {t_d1+11.5*period-20p} {vcm_level+amplitude}
+ {t_d1+11.5*period+20p} {vcm_level-amplitude} {t_d1+12.5*period-20p} {vcm_level-amplitude}
+ {t_d1+12.5*period+20p} {vcm_level+amplitude} {t_d1+13.5*period-20p} {vcm_level+amplitude}
+ {t_d1+13.5*period+20p} {vcm_level-amplitude} {t_d1+15.5*period-20p} {vcm_level-amplitude}
+ {t_d1+15.5*period+20p} {vcm_level+amplitude} {t_d1+16.5*period-20p} {vcm_level+amplitude}
+ {t_d1+16.5*period+20p} {vcm_level-amplitude} {t_d1+17.5*period-20p} {vcm_level-amplitude}
+ {t_d1+17.5*period+20p} {vcm_level+amplitude} {t_d1+18.5*period-20p} {vcm_level+amplitude}
+ {t_d1+18.5*period+20p} {vcm_level-amplitude})
rin_d1 in_d1_src in_d1 50
vd2 in_d2_src 0 pwl(0 {vcm_level+amplitude} {t_d2+0.5*period-20p} {vcm_level+amplitude}
+ {t_d2+0.5*period+20p} {vcm_level-amplitude} {t_d2+2.5*period-20p} {vcm_level-amplitude}
+ {t_d2+2.5*period+20p} {vcm_level+amplitude} {t_d2+3.5*period-20p} {vcm_level+amplitude}
+ {t_d2+3.5*period+20p} {vcm_level-amplitude} {t_d2+7.5*period-20p} {vcm_level-amplitude}
+ {t_d2+7.5*period+20p} {vcm_level+amplitude} {t_d2+8.5*period-20p} {vcm_level+amplitude}
+ {t_d2+8.5*period+20p} {vcm_level-amplitude} {t_d2+10.5*period-20p} {vcm_level-amplitude}
+ {t_d2+10.5*period+20p} {vcm_level+amplitude} {t_d2+11.5*period-20p} {vcm_level+amplitude}
+ {t_d2+11.5*period+20p} {vcm_level-amplitude} {t_d2+12.5*period-20p} {vcm_level-amplitude}
+ {t_d2+12.5*period+20p} {vcm_level+amplitude} {t_d2+13.5*period-20p} {vcm_level+amplitude}
+ {t_d2+13.5*period+20p} {vcm_level-amplitude} {t_d2+14.5*period-20p} {vcm_level-amplitude}
+ {t_d2+14.5*period+20p} {vcm_level+amplitude} {t_d2+15.5*period-20p} {vcm_level+amplitude}
+ {t_d2+15.5*period+20p} {vcm_level-amplitude})
rin_d2 in_d2_src in_d2 50
vd3 in_d3_src 0 pwl(0 {vcm_level-amplitude} {t_d3+4.5*period-20p} {vcm_level-amplitude}
+ {t_d3+4.5*period+20p} {vcm_level+amplitude} {t_d3+5.5*period-20p} {vcm_level+amplitude}
+ {t_d3+5.5*period+20p} {vcm_level-amplitude} {t_d3+8.5*period-20p} {vcm_level-amplitude}
+ {t_d3+8.5*period+20p} {vcm_level+amplitude} {t_d3+10.5*period-20p} {vcm_level+amplitude}
+ {t_d3+10.5*period+20p} {vcm_level-amplitude} {t_d3+12.5*period-20p} {vcm_level-amplitude}
+ {t_d3+12.5*period+20p} {vcm_level+amplitude} {t_d3+15.5*period-20p} {vcm_level+amplitude}
+ {t_d3+15.5*period+20p} {vcm_level-amplitude} {t_d3+18.5*period-20p} {vcm_level-amplitude}
+ {t_d3+18.5*period+20p} {vcm_level+amplitude})
rin_d3 in_d3_src in_d3 50
ve0 in_e0_src 0 pwl(0 {vcm_level+amplitude} {t_e0+0.5*period-20p} {vcm_level+amplitude}
+ {t_e0+0.5*period+20p} {vcm_level-amplitude} {t_e0+3.5*period-20p} {vcm_level-amplitude}
+ {t_e0+3.5*period+20p} {vcm_level+amplitude} {t_e0+5.5*period-20p} {vcm_level+amplitude}
+ {t_e0+5.5*period+20p} {vcm_level-amplitude} {t_e0+6.5*period-20p} {vcm_level-amplitude}
+ {t_e0+6.5*period+20p} {vcm_level+amplitude} {t_e0+8.5*period-20p} {vcm_level+amplitude}
+ {t_e0+8.5*period+20p} {vcm_level-amplitude} {t_e0+10.5*period-20p} {vcm_level-amplitude}
+ {t_e0+10.5*period+20p} {vcm_level+amplitude} {t_e0+11.5*period-20p} {vcm_level+amplitude}
+ {t_e0+11.5*period+20p} {vcm_level-amplitude} {t_e0+13.5*period-20p} {vcm_level-amplitude}
+ {t_e0+13.5*period+20p} {vcm_level+amplitude} {t_e0+14.5*period-20p} {vcm_level+amplitude}
+ {t_e0+14.5*period+20p} {vcm_level-amplitude} {t_e0+15.5*period-20p} {vcm_level-amplitude}
+ {t_e0+15.5*period+20p} {vcm_level+amplitude} {t_e0+16.5*period-20p} {vcm_level+amplitude}
+ {t_e0+16.5*period+20p} {vcm_level-amplitude} {t_e0+18.5*period-20p} {vcm_level-amplitude}
+ {t_e0+18.5*period+20p} {vcm_level+amplitude})
rin_e0 in_e0_src in_e0 50
ve1 in_e1_src 0 pwl(0 {vcm_level-amplitude} {t_e1+3.5*period-20p} {vcm_level-amplitude}
+ {t_e1+3.5*period+20p} {vcm_level+amplitude} {t_e1+5.5*period-20p} {vcm_level+amplitude}
+ {t_e1+5.5*period+20p} {vcm_level-amplitude} {t_e1+6.5*period-20p} {vcm_level-amplitude}
+ {t_e1+6.5*period+20p} {vcm_level+amplitude} {t_e1+7.5*period-20p} {vcm_level+amplitude}
+ {t_e1+7.5*period+20p} {vcm_level-amplitude} {t_e1+8.5*period-20p} {vcm_level-amplitude}
+ {t_e1+8.5*period+20p} {vcm_level+amplitude} {t_e1+9.5*period-20p} {vcm_level+amplitude}
+ {t_e1+9.5*period+20p} {vcm_level-amplitude} {t_e1+12.5*period-20p} {vcm_level-amplitude}
+ {t_e1+12.5*period+20p} {vcm_level+amplitude} {t_e1+14.5*period-20p} {vcm_level+amplitude}
+ {t_e1+14.5*period+20p} {vcm_level-amplitude} {t_e1+16.5*period-20p} {vcm_level-amplitude}
+ {t_e1+16.5*period+20p} {vcm_level+amplitude} {t_e1+17.5*period-20p} {vcm_level+amplitude}
+ {t_e1+17.5*period+20p} {vcm_level-amplitude} {t_e1+18.5*period-20p} {vcm_level-amplitude}
+ {t_e1+18.5*period+20p} {vcm_level+amplitude})
rin_e1 in_e1_src in_e1 50
ve2 in_e2_src 0 pwl(0 {vcm_level+amplitude} {t_e2+1.5*period-20p} {vcm_level+amplitude}
+ {t_e2+1.5*period+20p} {vcm_level-amplitude} {t_e2+6.5*period-20p} {vcm_level-amplitude}
+ {t_e2+6.5*period+20p} {vcm_level+amplitude} {t_e2+8.5*period-20p} {vcm_level+amplitude}
+ {t_e2+8.5*period+20p} {vcm_level-amplitude} {t_e2+10.5*period-20p} {vcm_level-amplitude}
+ {t_e2+10.5*period+20p} {vcm_level+amplitude} {t_e2+11.5*period-20p} {vcm_level+amplitude}
+ {t_e2+11.5*period+20p} {vcm_level-amplitude} {t_e2+12.5*period-20p} {vcm_level-amplitude}
+ {t_e2+12.5*period+20p} {vcm_level+amplitude} {t_e2+13.5*period-20p} {vcm_level+amplitude}
+ {t_e2+13.5*period+20p} {vcm_level-amplitude} {t_e2+14.5*period-20p} {vcm_level-amplitude}
+ {t_e2+14.5*period+20p} {vcm_level+amplitude} {t_e2+15.5*period-20p} {vcm_level+amplitude}
+ {t_e2+15.5*period+20p} {vcm_level-amplitude} {t_e2+16.5*period-20p} {vcm_level-amplitude}
+ {t_e2+16.5*period+20p} {vcm_level+amplitude} {t_e2+17.5*period-20p} {vcm_level+amplitude}
+ {t_e2+17.5*period+20p} {vcm_level-amplitude})
rin_e2 in_e2_src in_e2 50
ve3 in_e3_src 0 pwl(0 {vcm_level+amplitude} {t_e3+2.5*period-20p} {vcm_level+amplitude}
+ {t_e3+2.5*period+20p} {vcm_level-amplitude} {t_e3+3.5*period-20p} {vcm_level-amplitude}
+ {t_e3+3.5*period+20p} {vcm_level+amplitude} {t_e3+4.5*period-20p} {vcm_level+amplitude}
+ {t_e3+4.5*period+20p} {vcm_level-amplitude} {t_e3+9.5*period-20p} {vcm_level-amplitude}
+ {t_e3+9.5*period+20p} {vcm_level+amplitude} {t_e3+10.5*period-20p} {vcm_level+amplitude}
+ {t_e3+10.5*period+20p} {vcm_level-amplitude} {t_e3+11.5*period-20p} {vcm_level-amplitude}
+ {t_e3+11.5*period+20p} {vcm_level+amplitude} {t_e3+13.5*period-20p} {vcm_level+amplitude}
+ {t_e3+13.5*period+20p} {vcm_level-amplitude} {t_e3+16.5*period-20p} {vcm_level-amplitude}
+ {t_e3+16.5*period+20p} {vcm_level+amplitude} {t_e3+17.5*period-20p} {vcm_level+amplitude}
+ {t_e3+17.5*period+20p} {vcm_level-amplitude})
rin_e3 in_e3_src in_e3 50

* slicers, calibration off and trim at zero
xs_d0 in_d0 vcm ck_d0 0 vcm q_d0 qb_d0 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_d1 in_d1 vcm ck_d1 0 vcm q_d1 qb_d1 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_d2 in_d2 vcm ck_d2 0 vcm q_d2 qb_d2 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_d3 in_d3 vcm ck_d3 0 vcm q_d3 qb_d3 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_e0 in_e0 vcm ck_e0 0 vcm q_e0 qb_e0 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_e1 in_e1 vcm ck_e1 0 vcm q_e1 qb_e1 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_e2 in_e2 vcm ck_e2 0 vcm q_e2 qb_e2 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer
xs_e3 in_e3 vcm ck_e3 0 vcm q_e3 qb_e3 vdd 0 0 0 0 0 vcm vcm vdd 0 slicer

xdes q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3 clk_rt clk_rt_b rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 word_clk vdd_des 0 deserializer

* one logic input on each output, a flip-flop D pin of about 2 fF
xl_data0 data0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data1 data1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data2 data2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data3 data3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data4 data4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data5 data5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data6 data6 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data7 data7 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data8 data8 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data9 data9 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data10 data10 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data11 data11 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data12 data12 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data13 data13 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data14 data14 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_data15 data15 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge0 edge0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge1 edge1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge2 edge2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge3 edge3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge4 edge4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge5 edge5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge6 edge6 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge7 edge7 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge8 edge8 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge9 edge9 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge10 edge10 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge11 edge11 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge12 edge12 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge13 edge13 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge14 edge14 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_edge15 edge15 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xl_word_clk word_clk 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
* loop variables live in the constant plot so that every run can see them
let period = 0
let t_stop = 0
let vhalf = 0.9
let index = 0
let weight = 1
let value = 0
let data_seen = vector(2)
let edge_seen = vector(2)
let best = 0
let start = 0
let best_start = 0
let score = 0
let runs = 0
let words = 0
let misordered = 0
let tf = 0
let load_edge = 0
let latency = 0
let latency_min = 100
let latency_max = -100
* expected words for a word starting at each cycle, data0 the earliest bit
compose data_expected values 25383 1586 32867 14342 13184 29496 46899 35699 26807 1675 57448
+ 40454 55776 11678 729 12333 37634
compose edge_expected values 2253 45196 15112 944 28731 22275 9584 33367 22565 34178 59480
+ 16005 17384 5182 57667 3604 12513

* Spacing only moves the retiming of the edge streams and the release instant only
* moves the divider phase, so each release instant is run once and the spacings
* ride along, the two ends of the range more often than the middle.
compose spacing_list values 0 0.25 0.5 0.75 1 1 0 1
compose step_list values 0 1 2 3 4 5 6 7
let trial = 0
let spacing_value = 0
let release_index = 0

op
let period = v(per)
let t_stop = 11.5*period

while trial lt 8
    let spacing_value = spacing_list[trial]
    let release_index = step_list[trial]
    alterparam spacing = $&spacing_value
    alterparam release_step = $&release_index
    reset
    tran 10p $&t_stop
    let vhalf = 0.5*v(vdd)[0]
    * words at word clock rising edges after release; the first holds no data
    let index = 0
    foreach edge 2
      meas tran tw when v(word_clk)=$&vhalf rise=$edge
      let weight = 1
      let value = 0
      foreach name data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
        meas tran bit find v($name) at=$&tw
        let value = value + weight*(bit gt vhalf)
        let weight = 2*weight
      end
      let data_seen[index] = value
      let weight = 1
      let value = 0
      foreach name edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
        meas tran bit find v($name) at=$&tw
        let value = value + weight*(bit gt vhalf)
        let weight = 2*weight
      end
      let edge_seen[index] = value
      let index = index + 1
    end

    * The release instant picks the cycle that starts a word, so every start is tried and
    * the one that explains most words is kept.
    let best = 0
    let start = 0
    let best_start = -1
    while start le 12
      let score = (data_seen[0] eq data_expected[start] and edge_seen[0] eq edge_expected[start])
      if score gt best
        let best = score
        let best_start = start
      end
      let start = start + 1
    end
    let runs = runs + 1
    let words = words + 1
    let misordered = misordered + 1 - best

    * cycles from the first data bit of the word to the edge that loads it
    meas tran tf when v(word_clk)=$&vhalf fall=1
    let load_edge = floor((tf - period/2)/period)
    let latency = load_edge - best_start
    if latency lt latency_min
      let latency_min = latency
    end
    if latency gt latency_max
      let latency_max = latency
    end
    echo "spacing $&spacing_value UI, release step $&release_index: $&best of 1 word in order, word start $&best_start"
    let trial = trial + 1
end
echo "runs = $&runs"
echo "words = $&words"
echo "misordered_words = $&misordered"
echo "load_cycles_min = $&latency_min"
echo "load_cycles_max = $&latency_max"
.endc
.end

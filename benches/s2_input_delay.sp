* s2_input_delay: logic clock pin to deserializer output change, clock path included

.include ../blocks/clk_rx.sp
.include ../blocks/clk_buf.sp
.include ../blocks/retimer.sp
.include ../blocks/clkdiv.sp
.include ../blocks/demux4.sp
.include ../top/deserializer.sp

.param period={4/bit_rate}
.param first_edge={period}
.param release={first_edge+2.3*period}

vsup vdd 0 {vdd}
vper per 0 {period}
rper per 0 1k

* Interpolator 0's two outputs, with a clk_rx standing in for the interpolator's output
* stage as in clk_buf_drive, then the retiming clock buffers of the clocking level.
vck ck_src 0 pulse(0 {vdd} {first_edge-25p} 50p 50p {period/2-50p} {period})
rck ck_src ck 50
vckb ckb_src 0 pulse({vdd} 0 {first_edge-25p} 50p 50p {period/2-50p} {period})
rckb ckb_src ckb 50
xpi_p ck pi0_p vdd 0 clk_rx
xpi_n ckb pi0_n vdd 0 clk_rx
xbuf_rt pi0_p clk_rt vdd 0 clk_buf
xbuf_rt_b pi0_n clk_rt_b vdd 0 clk_buf

* reset from the logic's ana_rst
vrst rst_src 0 pwl(0 {vdd} {release-20p} {vdd} {release+20p} 0)
rrst rst_src rst 50

* Slicer outputs repeat 00001111, so bits four apart differ and every output toggles at
* every word. Each change lies about half a period from the retiming edges.
.param shift={first_edge+0.4*period}
vq q_src 0 pulse(0 {vdd} {shift} 40p 40p {4*period-40p} {8*period})
rq q_src q 50
vqb qb_src 0 pulse({vdd} 0 {shift} 40p 40p {4*period-40p} {8*period})
rqb qb_src qb 50

xdes q qb q qb qb q qb q clk_rt clk_rt_b rst
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0
+ word_clk vdd 0 deserializer

* one flip-flop D pin on each output and the root clock buffer on word_clk, about 2 fF each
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
let vhalf = 0.9
let t_stop = 0
let word = 0
let t_from = 0
let delay = 0
let high = 0
let outside = 0
let data_min = 1
let data_max = -1
let edge_min = 1
let edge_max = -1
let high_min = 1
let high_max = -1
let all_min = 0
let all_max = 0

op
let period = v(per)
let t_stop = 28*period
tran 20p $&t_stop
let vhalf = 0.5*v(vdd)[0]

* Words 3 to 5 after the release, so every output changes both ways. A change
* is timed from the word_clk rise just before it; a change outside that word, or a
* missing one, is counted as outside.
let word = 3
while word le 5
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(word_clk)=$&vhalf rise=$&word
  meas tran t_fall when v(word_clk)=$&vhalf fall=$&word
  let high = t_fall - t_rise
  if high lt high_min
    let high_min = high
  end
  if high gt high_max
    let high_max = high
  end
  let t_from = t_rise - 0.1*period
  foreach name data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
    let t_change = -1
    meas tran t_change when v($name)=$&vhalf td=$&t_from cross=1
    let delay = t_change - t_rise
    if delay lt 0 or delay gt 4*period
      let outside = outside + 1
    end
    if delay lt data_min
      let data_min = delay
    end
    if delay gt data_max
      let data_max = delay
    end
  end
  foreach name edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
    let t_change = -1
    meas tran t_change when v($name)=$&vhalf td=$&t_from cross=1
    let delay = t_change - t_rise
    if delay lt 0 or delay gt 4*period
      let outside = outside + 1
    end
    if delay lt edge_min
      let edge_min = delay
    end
    if delay gt edge_max
      let edge_max = delay
    end
  end
  let word = word + 1
end

let all_min = 1e9*data_min
if edge_min lt data_min
  let all_min = 1e9*edge_min
end
let all_max = 1e9*data_max
if edge_max gt data_max
  let all_max = 1e9*edge_max
end
let data_min = 1e9*data_min
let data_max = 1e9*data_max
let edge_min = 1e9*edge_min
let edge_max = 1e9*edge_max
let high_min = 1e9*high_min
let high_max = 1e9*high_max
echo "s2_changes_outside = $&outside"
echo "s2_data_min_ns = $&data_min"
echo "s2_data_max_ns = $&data_max"
echo "s2_edge_min_ns = $&edge_min"
echo "s2_edge_max_ns = $&edge_max"
echo "s2_min_ns = $&all_min"
echo "s2_max_ns = $&all_max"
echo "s2_clk_high_min_ns = $&high_min"
echo "s2_clk_high_max_ns = $&high_max"
.endc
.end

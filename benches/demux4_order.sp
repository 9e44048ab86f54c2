* demux4_order: word order and q timing of the demultiplexer after word clock

.include ../blocks/retimer.sp
.include ../blocks/clkdiv.sp
.include ../blocks/demux4.sp

.param freq=625e6
.param period={1/freq}
.param release={4.3*period}

vsup vdd 0 {vdd}
vmux vdd_mux 0 {vdd}

* clock and reset through 50 ohm with 40 ps edges; the clock rises at period/2
vclk clk_src 0 pulse(0 {vdd} {period/2-20p} 40p 40p {period/2-40p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rst_src rst 50

* Bit n is held from n periods to n+1 periods, so the clock edge at (n+1/2) periods
* retimes it. The first stream is a fixed random pattern in which no reordering of
* bits within a word matches another start. In the second, bits four apart differ,
* so every q toggles at every word for the timing.
vd d_src 0 pwl(0 0 {2*period-20p} 0 {2*period+20p} {vdd} {3*period-20p} {vdd}
+ {3*period+20p} 0 {9*period-20p} 0 {9*period+20p} {vdd} {10*period-20p} {vdd}
+ {10*period+20p} 0 {11*period-20p} 0 {11*period+20p} {vdd} {13*period-20p} {vdd}
+ {13*period+20p} 0 {16*period-20p} 0 {16*period+20p} {vdd} {17*period-20p} {vdd}
+ {17*period+20p} 0 {18*period-20p} 0 {18*period+20p} {vdd} {20*period-20p} {vdd}
+ {20*period+20p} 0 {23*period-20p} 0 {23*period+20p} {vdd} {27*period-20p} {vdd}
+ {27*period+20p} 0 {28*period-20p} 0 {28*period+20p} {vdd} {29*period-20p} {vdd}
+ {29*period+20p} 0 {32*period-20p} 0 {32*period+20p} {vdd} {34*period-20p} {vdd}
+ {34*period+20p} 0 {37*period-20p} 0 {37*period+20p} {vdd} {39*period-20p} {vdd}
+ {39*period+20p} 0)
vt t_src 0 pwl(0 0 {2*period-20p} 0 {2*period+20p} {vdd} {3*period-20p} {vdd}
+ {3*period+20p} 0 {4*period-20p} 0 {4*period+20p} {vdd} {6*period-20p} {vdd}
+ {6*period+20p} 0 {7*period-20p} 0 {7*period+20p} {vdd} {8*period-20p} {vdd}
+ {8*period+20p} 0 {10*period-20p} 0 {10*period+20p} {vdd} {11*period-20p} {vdd}
+ {11*period+20p} 0 {12*period-20p} 0 {12*period+20p} {vdd} {14*period-20p} {vdd}
+ {14*period+20p} 0 {15*period-20p} 0 {15*period+20p} {vdd} {16*period-20p} {vdd}
+ {16*period+20p} 0 {18*period-20p} 0 {18*period+20p} {vdd} {19*period-20p} {vdd}
+ {19*period+20p} 0 {20*period-20p} 0 {20*period+20p} {vdd} {22*period-20p} {vdd}
+ {22*period+20p} 0 {23*period-20p} 0 {23*period+20p} {vdd} {24*period-20p} {vdd}
+ {24*period+20p} 0 {26*period-20p} 0 {26*period+20p} {vdd} {27*period-20p} {vdd}
+ {27*period+20p} 0 {28*period-20p} 0 {28*period+20p} {vdd} {30*period-20p} {vdd}
+ {30*period+20p} 0 {31*period-20p} 0 {31*period+20p} {vdd} {32*period-20p} {vdd}
+ {32*period+20p} 0 {34*period-20p} 0 {34*period+20p} {vdd} {35*period-20p} {vdd}
+ {35*period+20p} 0 {36*period-20p} 0 {36*period+20p} {vdd} {38*period-20p} {vdd}
+ {38*period+20p} 0 {39*period-20p} 0 {39*period+20p} {vdd})
rd d_src d_in 50
rt t_src t_in 50

xret d_in clk d vdd 0 retimer
xdiv clk rst div2 div4 vdd 0 clkdiv
xdut d clk div2 div4 q3 q2 q1 q0 vdd_mux 0 demux4
xret_toggle t_in clk t vdd 0 retimer
xdut_toggle t clk div2 div4 t3 t2 t1 t0 vdd 0 demux4

* the six other demultiplexers on div2 and div4, and one logic input on each q
xload2 div2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xload4 div4 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xlt3 t3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlt2 t2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlt1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlt0 t0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlq3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlq2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlq1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xlq0 q0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
* loop variables live in the constant plot so that every run can see them
compose rates values 625e6 800e6
compose expected values 4 2 1 0 0 0 8 4 10 13 6 3 1 8 4 10 13 6 3 1 8 12 14 15 7 11 5 2 1 8 12 6 3 1 8 12 6
let rate = 0
let run = 0
let vhalf = 0.9
let word = 0
let seen = vector(3)
let words = 0
let misordered = 0
let best = 0
let score = 0
let shift = 0
let index = 0
let tw = 0
let tf = 0
let from = 0
let delay = 0
let delay_min = 1
let delay_max = -1
let min_ps = 0
let max_ps = 0
let power_uw = 0
let clk_edge = 0
let after_clk = 0
let clk_min = 1
let clk_max = -1
let clk_min_ps = 0
let clk_max_ps = 0
let t_stop = 0
let t_end = 0

while run lt 2
  let rate = rates[run]
  alterparam freq = $&rate
  reset
  let t_stop = 24/rate
  tran 2p $&t_stop
  let vhalf = 0.5*v(vdd)[0]

  * words at word clock rising edges 2 to 4 after release, q0 the earliest bit
  let index = 0
  foreach edge 2 3 4
    meas tran tw when v(div4)=$&vhalf rise=$edge
    meas tran b0 find v(q0) at=$&tw
    meas tran b1 find v(q1) at=$&tw
    meas tran b2 find v(q2) at=$&tw
    meas tran b3 find v(q3) at=$&tw
    let word = (b0 gt vhalf) + 2*(b1 gt vhalf) + 4*(b2 gt vhalf) + 8*(b3 gt vhalf)
    let seen[index] = word
    let index = index + 1
  end
  print seen

  * The release instant picks which bit starts a word, so every start is tried and the
  * one that explains most words is kept.
  let best = 0
  let shift = 0
  while shift lt 28
    let score = (seen[0] = expected[shift]) + (seen[1] = expected[shift + 4]) + (seen[2] = expected[shift + 8])
    if score gt best
      let best = score
    end
    let shift = shift + 1
  end
  let words = 3
  let misordered = words - best

  * q change relative to the div4 fall that launches it, on the toggling stream
  let delay_min = 1
  let delay_max = -1
  let clk_min = 1
  let clk_max = -1
  foreach edge 2 3 4
    meas tran tf when v(div4)=$&vhalf fall=$edge
    let from = tf - 0.6n
    foreach name t0 t1 t2 t3
      meas tran tq when v($name)=$&vhalf cross=1 from=$&from
      let delay = tq - tf
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
      let clk_edge = 0.5/rate + floor((tq - 0.5/rate)*rate)/rate
      let after_clk = tq - clk_edge
      if after_clk lt clk_min
        let clk_min = after_clk
      end
      if after_clk gt clk_max
        let clk_max = after_clk
      end
    end
  end
  let min_ps = delay_min*1e12
  let max_ps = delay_max*1e12
  let clk_min_ps = clk_min*1e12
  let clk_max_ps = clk_max*1e12
  meas tran t_start when v(div4)=$&vhalf rise=2
  let t_end = t_start + 8/rate
  meas tran current avg i(vmux) from=$&t_start to=$&t_end
  let power_uw = -current*v(vdd)[0]*1e6
  if run = 0
    echo "words_625 = $&words"
    echo "misordered_625 = $&misordered"
    echo "q_after_div4_fall_min_ps_625 = $&min_ps"
    echo "q_after_div4_fall_max_ps_625 = $&max_ps"
    echo "q_after_clk_min_ps_625 = $&clk_min_ps"
    echo "q_after_clk_max_ps_625 = $&clk_max_ps"
    echo "demux4_power_uw_625 = $&power_uw"
  else
    echo "words_800 = $&words"
    echo "misordered_800 = $&misordered"
    echo "q_after_div4_fall_min_ps_800 = $&min_ps"
    echo "q_after_div4_fall_max_ps_800 = $&max_ps"
    echo "q_after_clk_min_ps_800 = $&clk_min_ps"
    echo "q_after_clk_max_ps_800 = $&clk_max_ps"
    echo "demux4_power_uw_800 = $&power_uw"
  end
  let run = run + 1
end
.endc
.end

* clkdiv_tran: divider at 625 MHz and 800 MHz with reset release

.include ../blocks/clkdiv.sp

.param freq=625e6
.param period={1/freq}
.param release={7.3*period}

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* clock and reset through 50 ohm with 40 ps edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rst_src rst 50

xdut clk rst div2 div4 vdd_div 0 clkdiv

* Eight demultiplexer inputs and the logic's input on div4 are stood in for by MIM capacitors.
xload2 div2 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload4 div4 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.control
compose rates values 625e6 800e6
let index = 0
while index < 2
  let rate = rates[index]
  alterparam freq = $&rate
  reset
  let t_per = 1/rate
  let t_stop = 20*t_per
  tran 2p $&t_stop
  let vhalf = v(vdd)[0]/2
  meas tran div2_period trig v(div2) val=$&vhalf rise=2 targ v(div2) val=$&vhalf rise=3
  meas tran div4_period trig v(div4) val=$&vhalf rise=1 targ v(div4) val=$&vhalf rise=2
  meas tran first_rise when v(div2)=$&vhalf rise=1
  meas tran div4_first_rise when v(div4)=$&vhalf rise=1
  meas tran div4_rise when v(div4)=$&vhalf rise=2
  meas tran div2_fall when v(div2)=$&vhalf fall=3
  meas tran div2_high_in_reset max v(div2) from=0.5n to=7n
  let t_end = div4_first_rise + 8*t_per
  meas tran current avg i(vdiv) from=$&div4_first_rise to=$&t_end
  let mhz = rate/1e6
  let edges_to_div2 = (first_rise - 7.3*t_per)/t_per
  let div2_ratio = div2_period/t_per
  let div4_ratio = div4_period/t_per
  let power_uw = -current*v(vdd)[0]*1e6

  * delay from the clock's 50% crossing, which is 20 ps into each rising edge
  let clk_edge = t_per/2 + 20p
  let delay4_ps = (div4_rise - clk_edge - t_per*floor((div4_rise - clk_edge)/t_per))*1e12
  let delay2_ps = (div2_fall - clk_edge - t_per*floor((div2_fall - clk_edge)/t_per))*1e12
  if index = 0
    echo "div2_ratio_625 = $&div2_ratio"
    echo "div4_ratio_625 = $&div4_ratio"
    echo "release_to_div2_periods_625 = $&edges_to_div2"
    echo "clk_to_div4_ps_625 = $&delay4_ps"
    echo "clk_to_div2_ps_625 = $&delay2_ps"
    echo "div2_max_in_reset_625 = $&div2_high_in_reset"
    echo "power_uw_625 = $&power_uw"
  else
    echo "div2_ratio_800 = $&div2_ratio"
    echo "div4_ratio_800 = $&div4_ratio"
    echo "release_to_div2_periods_800 = $&edges_to_div2"
    echo "clk_to_div4_ps_800 = $&delay4_ps"
    echo "clk_to_div2_ps_800 = $&delay2_ps"
    echo "div2_max_in_reset_800 = $&div2_high_in_reset"
    echo "power_uw_800 = $&power_uw"
  end
  let index = index + 1
end
.endc
.end

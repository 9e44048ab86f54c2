* clk_rx_delay: receiver delay, duty cycle and power

.include ../blocks/clk_rx.sp

.param period={4/bit_rate}

vsup vdd 0 {vdd}
vrx vdd_rx 0 {vdd}

* bench phase through 50 ohm with 50 ps edges
vck src 0 pulse(0 {vdd} 100p 50p 50p {period/2-50p} {period})
rck src ck 50

xdut ck out vdd_rx 0 clk_rx

* Load of four interpolators: the gates of eight phase-multiplexer inputs
* (N 0.6 um, P 2.2 um each).
XMLN 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=8 ad=1.392 as=1.392 pd=14.24 ps=14.24 ; eight N inputs
XMLP vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 nf=8 ad=5.104 as=5.104 pd=39.84 ps=39.84 ; eight P inputs

.control
tran 1p 4n
let half = v(vdd)[0]/2
meas tran t_in_rise when v(src)=$&half rise=2
meas tran t_in_fall when v(src)=$&half fall=2
meas tran t_out_rise when v(out)=$&half rise=2
meas tran t_out_fall when v(out)=$&half fall=2
meas tran t_out_rise3 when v(out)=$&half rise=3
let v10 = 0.2*half
let v90 = 1.8*half
meas tran slew_rise trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
meas tran irx avg i(vrx) from=$&t_in_rise to=$&t_out_rise3
let period_out = t_out_rise3 - t_out_rise
let rx_delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let rx_delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let rx_duty_pct = (t_out_fall - t_out_rise)/period_out*100
let rx_slew_ps = slew_rise*1e12
let rx_power_mw = -irx*2*half*1e3
echo "rx_delay_rise_ps = $&rx_delay_rise_ps"
echo "rx_delay_fall_ps = $&rx_delay_fall_ps"
echo "rx_duty_pct = $&rx_duty_pct"
echo "rx_slew_ps = $&rx_slew_ps"
echo "rx_power_mw = $&rx_power_mw"
.endc
.end

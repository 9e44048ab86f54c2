* clk_buf_drive: buffer delay and slew into a slicer and into the retimer tree

.include ../blocks/clk_rx.sp
.include ../blocks/clk_buf.sp
.include ../blocks/slicer.sp

.param period={4/bit_rate}

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vslice vdd_slice 0 {vdd}
vtree vdd_tree 0 {vdd}
vbig vdd_big 0 {vdd}

* Bench phase through 50 ohm with 50 ps edges. A clk_rx stands in for the
* interpolator output stage, which has about the same drive.
vck src 0 pulse(0 {vdd} 100p 50p 50p {period/2-50p} {period})
rck src ck 50
xdrv ck in vdd_drv 0 clk_rx

* into a slicer clock input
xbuf_slice in clk_slice vdd_slice 0 clk_buf
vcm vcm 0 {vdd/2}
vinp in_p 0 {vdd/2+5m}
xslicer in_p vcm clk_slice 0 vcm q q_b vdd 0 0 0 0 0 vcm vcm vdd 0 slicer

* into the 15 fF slicer equivalent used by the clocking benches
xbuf_equiv in clk_equiv vdd 0 clk_buf
xc_equiv clk_equiv 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

* into the retimer, demultiplexer and divider tree, 150 fF
xbuf_tree in clk_tree vdd_tree 0 clk_buf
xc_tree clk_tree 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* into 340 fF, every clock gate of the tree on one phase
xbuf_big in clk_big vdd_big 0 clk_buf
xc_big clk_big 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.control
tran 1p 4n
let half = v(vdd)[0]/2
let v10 = 0.2*half
let v90 = 1.8*half
meas tran t_in when v(in)=$&half rise=2
meas tran t_in_fall when v(in)=$&half fall=2
meas tran t_in3 when v(in)=$&half rise=3
foreach load slice equiv tree big
  meas tran t_$load when v(clk_$load)=$&half rise=2
  meas tran tf_$load when v(clk_$load)=$&half fall=2
  meas tran sr_$load trig v(clk_$load) val=$&v10 rise=2 targ v(clk_$load) val=$&v90 rise=2
  meas tran sf_$load trig v(clk_$load) val=$&v90 fall=2 targ v(clk_$load) val=$&v10 fall=2
  let delay_ps = (t_$load - t_in)*1e12
  let delay_fall_ps = (tf_$load - t_in_fall)*1e12
  let slew_ps = sr_$load*1e12
  let slew_fall_ps = sf_$load*1e12
  echo "buf_delay_rise_ps_$load = $&delay_ps"
  echo "buf_delay_fall_ps_$load = $&delay_fall_ps"
  echo "buf_slew_rise_ps_$load = $&slew_ps"
  echo "buf_slew_fall_ps_$load = $&slew_fall_ps"
end
meas tran i_slice avg i(vslice) from=$&t_in to=$&t_in3
meas tran i_tree avg i(vtree) from=$&t_in to=$&t_in3
meas tran i_big avg i(vbig) from=$&t_in to=$&t_in3
let buf_power_slice_mw = -i_slice*2*half*1e3
let buf_power_tree_mw = -i_tree*2*half*1e3
let buf_power_big_mw = -i_big*2*half*1e3
echo "buf_power_slice_mw = $&buf_power_slice_mw"
echo "buf_power_tree_mw = $&buf_power_tree_mw"
echo "buf_power_big_mw = $&buf_power_big_mw"
.endc
.end

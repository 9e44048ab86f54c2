* R3 polarity and DCOC settling after a +10 uA step of the average photocurrent
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../top/frontend.sp
.option sparse

* codes
.param ctle_code = 8
.param vga_code = 0
.param fast_setting = 1

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 {fast_setting*vdd}

* photodiode and bond wire
iph vdd anode dc {iph_avg} pwl(0 {iph_avg} 1u {iph_avg} 1.00004u {iph_avg + 10u})
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 1

xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend

* eight slicer inputs, about 100 fF a side
XLP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XLN out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* code bits
vc3 c3 0 {vdd*floor(ctle_code/8)}
vc2 c2 0 {vdd*(floor(ctle_code/4) - 2*floor(ctle_code/8))}
vc1 c1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
vc0 c0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
vcb3 cb3 0 {vdd*(1 - floor(ctle_code/8))}
vcb2 cb2 0 {vdd*(1 - floor(ctle_code/4) + 2*floor(ctle_code/8))}
vcb1 cb1 0 {vdd*(1 - floor(ctle_code/2) + 2*floor(ctle_code/4))}
vcb0 cb0 0 {vdd*(1 - ctle_code + 2*floor(ctle_code/2))}
vv2 v2 0 {vdd*floor(vga_code/4)}
vv1 v1 0 {vdd*(floor(vga_code/2) - 2*floor(vga_code/4))}
vv0 v0 0 {vdd*(vga_code - 2*floor(vga_code/2))}
vvb2 vb2 0 {vdd*(1 - floor(vga_code/4))}
vvb1 vb1 0 {vdd*(1 - floor(vga_code/2) + 2*floor(vga_code/4))}
vvb0 vb0 0 {vdd*(1 - vga_code + 2*floor(vga_code/2))}

.control
tran 1n 8u 0 2n
let diff = v(out_p) - v(out_n)
meas tran before_step avg diff from=0.5u to=1u
meas tran after_step find diff at=1.05u
let step_mv = (after_step - before_step)*1000
let step_sign = (after_step - before_step)/abs(after_step - before_step)
print step_mv step_sign
meas tran after_settling avg diff from=7u to=8u
let residual_mv = (after_settling - before_step)*1000
print residual_mv
let error = abs(diff - before_step)
meas tran last_above_1mv when error=1m cross=last
let settling_us = (last_above_1mv - 1u)*1e6
print settling_us
meas tran gate_before find v(xfe.dcoc_gate) at=1u
meas tran gate_after find v(xfe.dcoc_gate) at=8u
.endc
.end

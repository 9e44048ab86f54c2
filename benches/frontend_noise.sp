* frontend input-referred noise, output noise to 2.5 GHz over midband transimpedance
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
iph vdd anode dc {iph_avg} ac 1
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
* reset codes
ac dec 40 1e6 1e10
let zt = mag(v(out_p) - v(out_n))
meas ac zt_mid find zt at=1e8
set zt_mid = "$&zt_mid"
noise v(out_p, out_n) iph dec 40 1e5 2.5e9
let input_noise_ua = onoise_total/$zt_mid*1e6
print input_noise_ua

* CTLE code 12, the lowest that keeps 1.6 GHz at both slow corners with VGA code 0
alterparam ctle_code = 12
reset
ac dec 40 1e6 1e10
let zt = mag(v(out_p) - v(out_n))
meas ac zt_mid_ctle12 find zt at=1e8
set zt_mid_ctle12 = "$&zt_mid_ctle12"
noise v(out_p, out_n) iph dec 40 1e5 2.5e9
let input_noise_ctle12_ua = onoise_total/$zt_mid_ctle12*1e6
print input_noise_ctle12_ua
.endc
.end

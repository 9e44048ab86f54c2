* frontend transimpedance and bandwidth, DCOC loop closed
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
op
let out_p_dc = v(out_p)
let out_n_dc = v(out_n)
let out_diff_mv = (v(out_p) - v(out_n))*1000
let gate_dc = v(xfe.dcoc_gate)
let vcm_dc = v(vcm)
let limit_dc = v(limit)
let frontend_power_mw = -i(vsup)*v(vdd)*1000
print out_p_dc out_n_dc out_diff_mv gate_dc vcm_dc limit_dc frontend_power_mw

ac dec 40 1e3 1e10
let zd = vdb(out_p, out_n)
meas ac zt_db find zd at=1e8
meas ac zt_peak_db max zd from=1e3 to=1e10
meas ac zt_1g25_db find zd at=1.25e9
let zt_3db = zt_db - 3
meas ac f3db_hz when zd=zt_3db fall=last
meas ac zt_30meg_db find zd at=3e7
let zt_hp = zt_30meg_db - 3
meas ac fhp_hz when zd=zt_hp rise=1

* limit flag with no light and with too much light
alter iph dc = 0
op
let limit_dark = v(limit)
let gate_dark = v(xfe.dcoc_gate)
print limit_dark gate_dark
alter iph dc = 200u
op
let limit_200ua = v(limit)
let gate_200ua = v(xfe.dcoc_gate)
print limit_200ua gate_200ua
.endc
.end

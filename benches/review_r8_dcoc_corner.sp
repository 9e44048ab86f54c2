* DCOC high-pass corner at the extreme codes, 120 uA average photocurrent
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../top/frontend.sp
.option sparse
.csparam vdd_value = {vdd}

* codes
.param ctle_code = 0
.param vga_code = 7
.param fast_setting = 1

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 {fast_setting*vdd}

* photodiode and bond wire
iph vdd anode dc 120u ac 1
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
* track setting
alterparam ctle_code = 0
alterparam vga_code = 0
reset
alter vfast dc = 0
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_track_ctle0_vga0_db find zd at=3e7
let zt_hp = zt_30meg_track_ctle0_vga0_db - 3
meas ac fhp_track_ctle0_vga0_hz when zd=zt_hp rise=1

alterparam ctle_code = 0
alterparam vga_code = 7
reset
alter vfast dc = 0
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_track_ctle0_vga7_db find zd at=3e7
let zt_hp = zt_30meg_track_ctle0_vga7_db - 3
meas ac fhp_track_ctle0_vga7_hz when zd=zt_hp rise=1

alterparam ctle_code = 15
alterparam vga_code = 0
reset
alter vfast dc = 0
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_track_ctle15_vga0_db find zd at=3e7
let zt_hp = zt_30meg_track_ctle15_vga0_db - 3
meas ac fhp_track_ctle15_vga0_hz when zd=zt_hp rise=1

alterparam ctle_code = 15
alterparam vga_code = 7
reset
alter vfast dc = 0
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_track_ctle15_vga7_db find zd at=3e7
let zt_hp = zt_30meg_track_ctle15_vga7_db - 3
meas ac fhp_track_ctle15_vga7_hz when zd=zt_hp rise=1

* fast setting
alterparam ctle_code = 0
alterparam vga_code = 0
reset
alter vfast dc = $&vdd_value
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_fast_ctle0_vga0_db find zd at=3e7
let zt_hp = zt_30meg_fast_ctle0_vga0_db - 3
meas ac fhp_fast_ctle0_vga0_hz when zd=zt_hp rise=1

alterparam ctle_code = 0
alterparam vga_code = 7
reset
alter vfast dc = $&vdd_value
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_fast_ctle0_vga7_db find zd at=3e7
let zt_hp = zt_30meg_fast_ctle0_vga7_db - 3
meas ac fhp_fast_ctle0_vga7_hz when zd=zt_hp rise=1

alterparam ctle_code = 15
alterparam vga_code = 0
reset
alter vfast dc = $&vdd_value
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_fast_ctle15_vga0_db find zd at=3e7
let zt_hp = zt_30meg_fast_ctle15_vga0_db - 3
meas ac fhp_fast_ctle15_vga0_hz when zd=zt_hp rise=1

alterparam ctle_code = 15
alterparam vga_code = 7
reset
alter vfast dc = $&vdd_value
ac dec 20 100 1e9
let zd = vdb(out_p, out_n)
meas ac zt_30meg_fast_ctle15_vga7_db find zd at=3e7
let zt_hp = zt_30meg_fast_ctle15_vga7_db - 3
meas ac fhp_fast_ctle15_vga7_hz when zd=zt_hp rise=1

.endc
.end

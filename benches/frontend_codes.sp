* frontend response at every CTLE code and the extreme VGA codes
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
alterparam ctle_code = 0
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle0_vga0_db find zd at=1e8
meas ac peak_ctle0_vga0_db max zd
let zt_3db = zt_ctle0_vga0_db - 3
meas ac f3db_ctle0_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 1
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle1_vga0_db find zd at=1e8
meas ac peak_ctle1_vga0_db max zd
let zt_3db = zt_ctle1_vga0_db - 3
meas ac f3db_ctle1_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 2
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle2_vga0_db find zd at=1e8
meas ac peak_ctle2_vga0_db max zd
let zt_3db = zt_ctle2_vga0_db - 3
meas ac f3db_ctle2_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 3
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle3_vga0_db find zd at=1e8
meas ac peak_ctle3_vga0_db max zd
let zt_3db = zt_ctle3_vga0_db - 3
meas ac f3db_ctle3_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 4
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle4_vga0_db find zd at=1e8
meas ac peak_ctle4_vga0_db max zd
let zt_3db = zt_ctle4_vga0_db - 3
meas ac f3db_ctle4_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 5
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle5_vga0_db find zd at=1e8
meas ac peak_ctle5_vga0_db max zd
let zt_3db = zt_ctle5_vga0_db - 3
meas ac f3db_ctle5_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 6
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle6_vga0_db find zd at=1e8
meas ac peak_ctle6_vga0_db max zd
let zt_3db = zt_ctle6_vga0_db - 3
meas ac f3db_ctle6_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 7
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle7_vga0_db find zd at=1e8
meas ac peak_ctle7_vga0_db max zd
let zt_3db = zt_ctle7_vga0_db - 3
meas ac f3db_ctle7_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 8
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle8_vga0_db find zd at=1e8
meas ac peak_ctle8_vga0_db max zd
let zt_3db = zt_ctle8_vga0_db - 3
meas ac f3db_ctle8_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 9
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle9_vga0_db find zd at=1e8
meas ac peak_ctle9_vga0_db max zd
let zt_3db = zt_ctle9_vga0_db - 3
meas ac f3db_ctle9_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 10
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle10_vga0_db find zd at=1e8
meas ac peak_ctle10_vga0_db max zd
let zt_3db = zt_ctle10_vga0_db - 3
meas ac f3db_ctle10_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 11
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle11_vga0_db find zd at=1e8
meas ac peak_ctle11_vga0_db max zd
let zt_3db = zt_ctle11_vga0_db - 3
meas ac f3db_ctle11_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 12
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle12_vga0_db find zd at=1e8
meas ac peak_ctle12_vga0_db max zd
let zt_3db = zt_ctle12_vga0_db - 3
meas ac f3db_ctle12_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 13
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle13_vga0_db find zd at=1e8
meas ac peak_ctle13_vga0_db max zd
let zt_3db = zt_ctle13_vga0_db - 3
meas ac f3db_ctle13_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 14
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle14_vga0_db find zd at=1e8
meas ac peak_ctle14_vga0_db max zd
let zt_3db = zt_ctle14_vga0_db - 3
meas ac f3db_ctle14_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 15
alterparam vga_code = 0
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle15_vga0_db find zd at=1e8
meas ac peak_ctle15_vga0_db max zd
let zt_3db = zt_ctle15_vga0_db - 3
meas ac f3db_ctle15_vga0_hz when zd=zt_3db fall=last

alterparam ctle_code = 0
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle0_vga7_db find zd at=1e8
meas ac peak_ctle0_vga7_db max zd
let zt_3db = zt_ctle0_vga7_db - 3
meas ac f3db_ctle0_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 1
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle1_vga7_db find zd at=1e8
meas ac peak_ctle1_vga7_db max zd
let zt_3db = zt_ctle1_vga7_db - 3
meas ac f3db_ctle1_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 2
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle2_vga7_db find zd at=1e8
meas ac peak_ctle2_vga7_db max zd
let zt_3db = zt_ctle2_vga7_db - 3
meas ac f3db_ctle2_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 3
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle3_vga7_db find zd at=1e8
meas ac peak_ctle3_vga7_db max zd
let zt_3db = zt_ctle3_vga7_db - 3
meas ac f3db_ctle3_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 4
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle4_vga7_db find zd at=1e8
meas ac peak_ctle4_vga7_db max zd
let zt_3db = zt_ctle4_vga7_db - 3
meas ac f3db_ctle4_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 5
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle5_vga7_db find zd at=1e8
meas ac peak_ctle5_vga7_db max zd
let zt_3db = zt_ctle5_vga7_db - 3
meas ac f3db_ctle5_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 6
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle6_vga7_db find zd at=1e8
meas ac peak_ctle6_vga7_db max zd
let zt_3db = zt_ctle6_vga7_db - 3
meas ac f3db_ctle6_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 7
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle7_vga7_db find zd at=1e8
meas ac peak_ctle7_vga7_db max zd
let zt_3db = zt_ctle7_vga7_db - 3
meas ac f3db_ctle7_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 8
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle8_vga7_db find zd at=1e8
meas ac peak_ctle8_vga7_db max zd
let zt_3db = zt_ctle8_vga7_db - 3
meas ac f3db_ctle8_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 9
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle9_vga7_db find zd at=1e8
meas ac peak_ctle9_vga7_db max zd
let zt_3db = zt_ctle9_vga7_db - 3
meas ac f3db_ctle9_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 10
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle10_vga7_db find zd at=1e8
meas ac peak_ctle10_vga7_db max zd
let zt_3db = zt_ctle10_vga7_db - 3
meas ac f3db_ctle10_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 11
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle11_vga7_db find zd at=1e8
meas ac peak_ctle11_vga7_db max zd
let zt_3db = zt_ctle11_vga7_db - 3
meas ac f3db_ctle11_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 12
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle12_vga7_db find zd at=1e8
meas ac peak_ctle12_vga7_db max zd
let zt_3db = zt_ctle12_vga7_db - 3
meas ac f3db_ctle12_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 13
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle13_vga7_db find zd at=1e8
meas ac peak_ctle13_vga7_db max zd
let zt_3db = zt_ctle13_vga7_db - 3
meas ac f3db_ctle13_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 14
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle14_vga7_db find zd at=1e8
meas ac peak_ctle14_vga7_db max zd
let zt_3db = zt_ctle14_vga7_db - 3
meas ac f3db_ctle14_vga7_hz when zd=zt_3db fall=last

alterparam ctle_code = 15
alterparam vga_code = 7
reset
ac dec 20 1e7 1e10
let zd = vdb(out_p, out_n)
meas ac zt_ctle15_vga7_db find zd at=1e8
meas ac peak_ctle15_vga7_db max zd
let zt_3db = zt_ctle15_vga7_db - 3
meas ac f3db_ctle15_vga7_hz when zd=zt_3db fall=last

.endc
.end

* cmfb_hold: output common mode of a VGA stage pair against an input common-mode offset

.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp

* trip point of the chain unit
Xtripn trip_out trip_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtripp trip_out trip_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtrip trip_in 0 0.9

* inputs: trip point plus a common-mode offset, signal on the signal half
Vbase base 0 0.9
Voffset cm base 0
Vsig src_s cm dc 0 ac 1
Rs src_s in_s 300
Rr cm in_r 300

* stage pair with common-mode feedback
Xsig in_s out_n v2 v1 v0 vb2 vb1 vb0 vddv vss vga_stage
Xref in_r out_p v2 v1 v0 vb2 vb1 vb0 vddv vss vga_stage
Xcmfb out_p out_n ctrl vddm vss cmfb
Xnext_n out_n next_n v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xnext_p out_p next_p v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage

* the same pair without it
Xsig0 in_s open_n v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xref0 in_r open_p v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xnext_n0 open_n next_n0 v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xnext_p0 open_p next_p0 v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage

* default VGA code 4
Vv2 v2 0 {vdd}
Vv1 v1 0 0
Vv0 v0 0 0
Vvb2 vb2 0 0
Vvb1 vb1 0 {vdd}
Vvb0 vb0 0 {vdd}

Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vddm vddm 0 {vdd}
Vss vss 0 0

.option sparse
.control
dc Vtrip 0.3 1.5 1m
meas dc vtrip when v(trip_out)=v(trip_in)
set vtripv = "$&vtrip"
alter Vbase dc = $vtripv

dc Voffset -0.11 0.11 0.01
let cm_out = (v(out_p) + v(out_n))/2
let cm_open = (v(open_p) + v(open_n))/2
meas dc cmfb_out_p_m100 find v(out_p) at=-0.1
meas dc cmfb_out_n_m100 find v(out_n) at=-0.1
meas dc cmfb_out_p_0 find v(out_p) at=0
meas dc cmfb_out_n_0 find v(out_n) at=0
meas dc cmfb_out_p_p100 find v(out_p) at=0.1
meas dc cmfb_out_n_p100 find v(out_n) at=0.1
meas dc cmfb_ctrl_0 find v(ctrl) at=0
meas dc open_cm_0 find cm_open at=0
meas dc cmfb_cm_m100 find cm_out at=-0.1
meas dc cmfb_cm_p100 find cm_out at=0.1
meas dc open_cm_m100 find cm_open at=-0.1
meas dc open_cm_p100 find cm_open at=0.1
let cmfb_cm_gain = (cmfb_cm_p100 - cmfb_cm_m100)/0.2
let open_cm_gain = (open_cm_p100 - open_cm_m100)/0.2
echo "cmfb_cm_gain = $&cmfb_cm_gain"
echo "open_cm_gain = $&open_cm_gain"

op
let cmfb_power = -i(Vddm)*v(vdd)
echo "cmfb_power = $&cmfb_power"
ac dec 50 1e6 3e10
let dm = db((v(out_p) - v(out_n))/v(src_s))
let dm_open = db((v(open_p) - v(open_n))/v(src_s))
meas ac cmfb_dm_gain find dm at=1e8
meas ac open_dm_gain find dm_open at=1e8
let lim = cmfb_dm_gain - 3
meas ac cmfb_dm_bw when dm=lim fall=last
let lim0 = open_dm_gain - 3
meas ac open_dm_bw when dm_open=lim0 fall=last
echo "cmfb_vtrip = $vtripv"
.endc
.end

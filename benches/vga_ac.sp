* vga_ac: one VGA stage at every code, driven by a stage and loaded by the next

.include ../blocks/vga_stage.sp

* trip point of the chain unit
Xtripn trip_out trip_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtripp trip_out trip_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtrip trip_in 0 0.9

* driving stage at the default code, fed through a resistor from the source
Vsrc src 0 dc 0.9 ac 1
Rsrc src drv_in 200
Xdrive drv_in in d2 d1 d0 db2 db1 db0 vdd vss vga_stage

* device under test and its load
Xdut in out c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xnext out next_out d2 d1 d0 db2 db1 db0 vdd vss vga_stage

* codes
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcb2 cb2 0 {vdd}
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Vdb2 db2 0 0
Vdb1 db1 0 {vdd}
Vdb0 db0 0 {vdd}

Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vss vss 0 0

.option sparse
.control
dc Vtrip 0.3 1.5 1m
meas dc vtrip when v(trip_out)=v(trip_in)
let vs = v(vdd)[0]
set vsup = "$&vs"
set vtripv = "$&vtrip"
alter Vsrc dc = $vtripv

foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let x2 = b2*$vsup
  let x1 = b1*$vsup
  let x0 = b0*$vsup
  let y2 = $vsup - x2
  let y1 = $vsup - x1
  let y0 = $vsup - x0
  alter Vc2 dc = $&x2
  alter Vc1 dc = $&x1
  alter Vc0 dc = $&x0
  alter Vcb2 dc = $&y2
  alter Vcb1 dc = $&y1
  alter Vcb0 dc = $&y0
  op
  let vout = v(out)
  let pwr = -i(Vddv)*$vsup
  echo "vga_dc_out_c$code = $&vout"
  echo "vga_power_c$code = $&pwr"
  ac dec 50 1e6 3e10
  let mag = db(v(out)/v(in))
  meas ac gdc find mag at=1e6
  meas ac gmid find mag at=1e8
  let gpk = vecmax(mag)
  let peak = gpk - gmid
  let lim = gmid - 3
  meas ac fbw when mag=lim fall=last
  echo "vga_dc_gain_c$code = $&gdc"
  echo "vga_gain_100m_c$code = $&gmid"
  echo "vga_peaking_c$code = $&peak"
  echo "vga_bw_c$code = $&fbw"
end
echo "vga_vtrip = $vtripv"
.endc
.end

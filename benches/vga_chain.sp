* vga_chain: three VGA stage pairs with common-mode feedback into the slicer load

.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp

* trip point of the chain unit
Xtripn trip_out trip_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtripp trip_out trip_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtrip trip_in 0 0.9

* CTLE-like sources, signal on the signal half
Vbase base 0 0.9
Vsig src_s base dc 0 ac 1
Rs src_s s0 300
Rr base r0 300

* three stage pairs
Xs1 s0 s1 c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xr1 r0 r1 c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xm1 r1 s1 ctrl1 vddv vss cmfb
Xs2 s1 s2 c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xr2 r1 r2 c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xm2 r2 s2 ctrl2 vddv vss cmfb
Xs3 s2 out_n c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xr3 r2 out_p c2 c1 c0 cb2 cb1 cb0 vddv vss vga_stage
Xm3 out_p out_n vcm vddv vss cmfb

* eight slicer inputs, 100 fF a side
XCLn out_n vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCLp out_p vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcb2 cb2 0 {vdd}
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 {vdd}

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
alter Vbase dc = $vtripv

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
  let outp = v(out_p)
  let outn = v(out_n)
  let vcm = v(vcm)
  let pwr = -i(Vddv)*$vsup
  echo "chain_out_p_c$code = $&outp"
  echo "chain_out_n_c$code = $&outn"
  echo "chain_vcm_c$code = $&vcm"
  echo "chain_power_c$code = $&pwr"
  ac dec 50 1e6 3e10
  let mag = db((v(out_p) - v(out_n))/v(s0))
  meas ac gmid find mag at=1e8
  let gpk = vecmax(mag)
  let peak = gpk - gmid
  let lim = gmid - 3
  meas ac fbw when mag=lim fall=last
  echo "chain_gain_c$code = $&gmid"
  echo "chain_peaking_c$code = $&peak"
  echo "chain_bw_c$code = $&fbw"
end
echo "chain_vtrip = $vtripv"
.endc
.end

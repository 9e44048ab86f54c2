* ctle_ac: CTLE half at every code, from a TIA-like source into one VGA stage

.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp

* trip point of the chain unit
Xtripn trip_out trip_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtripp trip_out trip_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtrip trip_in 0 0.9

* TIA-like source
Vsrc src 0 dc 0.9 ac 1
Rsrc src in 200

* device under test and its load
Xdut in out c3 c2 c1 c0 cb3 cb2 cb1 cb0 vddc vss ctle
Xload out load_out v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xnext load_out next_out v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage

* codes
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcb3 cb3 0 {vdd}
Vcb2 cb2 0 {vdd}
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 {vdd}
Vv2 v2 0 {vdd}
Vv1 v1 0 0
Vv0 v0 0 0
Vvb2 vb2 0 0
Vvb1 vb1 0 {vdd}
Vvb0 vb0 0 {vdd}

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0

.option sparse
.control
dc Vtrip 0.3 1.5 1m
meas dc vtrip when v(trip_out)=v(trip_in)
let vs = v(vdd)[0]
set vsup = "$&vs"
set vtripv = "$&vtrip"
alter Vsrc dc = $vtripv

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let x3 = b3*$vsup
  let x2 = b2*$vsup
  let x1 = b1*$vsup
  let x0 = b0*$vsup
  let y3 = $vsup - x3
  let y2 = $vsup - x2
  let y1 = $vsup - x1
  let y0 = $vsup - x0
  alter Vc3 dc = $&x3
  alter Vc2 dc = $&x2
  alter Vc1 dc = $&x1
  alter Vc0 dc = $&x0
  alter Vcb3 dc = $&y3
  alter Vcb2 dc = $&y2
  alter Vcb1 dc = $&y1
  alter Vcb0 dc = $&y0
  op
  let dc_out = v(out)
  let power = -i(Vddc)*$vsup
  echo "ctle_dc_out_c$code = $&dc_out"
  echo "ctle_power_c$code = $&power"
  ac dec 50 1e6 3e10
  let mag = db(v(out)/v(in))
  meas ac gdc find mag at=1e6
  meas ac gmid find mag at=1e8
  let peak = vecmax(mag)
  let boost = peak - gdc
  let lim = peak - 3
  meas ac fbw when mag=lim fall=last
  echo "ctle_dc_gain_c$code = $&gdc"
  echo "ctle_gain_100m_c$code = $&gmid"
  echo "ctle_peak_boost_c$code = $&boost"
  echo "ctle_bw_c$code = $&fbw"
* input divider, tap over input with the inverters' real load behind it
  let kdiv = mag(v(xdut.gate)/v(in))
  meas ac kdc find kdiv at=1e6
  meas ac kmin min kdiv from=1e8 to=2.5e9
  meas ac kmax max kdiv from=1e8 to=2.5e9
  meas ac k2g5 find kdiv at=2.5e9
  let kdip = db(kmin/kdc)
  let krise = db(k2g5/kdc)
  let kpeak = db(kmax/kdc)
  echo "ctle_divider_c$code = $&kdc"
  echo "ctle_divider_dip_db_c$code = $&kdip"
  echo "ctle_divider_2g5_db_c$code = $&krise"
  echo "ctle_divider_peak_db_c$code = $&kpeak"
  let cin = imag(-i(Vsrc)/v(in))/(2*pi*frequency)
  meas ac cin1g find cin at=1e9
  echo "ctle_input_cap_c$code = $&cin1g"

* one real zero over one real pole, least squares from 100 MHz to 1.5 GHz
  let g0 = 10^(gdc/20)
  let r = (mag(v(out)/v(in))/g0)^2
  let u = real(frequency)^2
  let w = (real(frequency) ge 1e8) * (real(frequency) le 1.5e9)
  let a11 = mean(w*u*u)
  let a12 = mean(-w*r*u*u)
  let a22 = mean(w*r*r*u*u)
  let y1 = mean(w*u*(r-1))
  let y2 = mean(-w*r*u*(r-1))
  let det = a11*a22 - a12*a12
  let iz2 = (y1*a22 - a12*y2)/det
  let ip2 = (a11*y2 - a12*y1)/det
  let fz = 1/sqrt(iz2)
  echo "ctle_zero_c$code = $&fz"

* at the top codes the pole lies beyond the band and the fit finds none
  if ip2 > 0
    let fp = 1/sqrt(ip2)
    let fitted = 20*log10(fp/fz)
    echo "ctle_pole_c$code = $&fp"
    echo "ctle_fitted_boost_c$code = $&fitted"
  end
end
echo "ctle_vtrip = $vtripv"
.endc
.end

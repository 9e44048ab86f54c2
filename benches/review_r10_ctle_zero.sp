* review_r10_ctle_zero: CTLE zero at every code against the TIA input pole

.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp

* photodiode and bond wire
Iph vdd anode dc {iph_avg} ac 1
Cpd anode vdd {c_pd}
Lbond anode bond {l_bond}
Rbond bond pad 1

* pad and TIA, DCOC loop closed around the TIA in its fast setting
Xpad pad core vdd vss rx_pad
Xtia core tia_out tia_ref gate vdd vss tia
Iref vdd iref 20u
Xbias iref ibias vdd vss bias
Xdcoc tia_ref tia_out gate fast limit ibias vdd vss dcoc_amp
Vfast fast 0 {vdd}

* CTLE pair and its load, the first VGA stage pair
Xctle_s tia_out ctle_s c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd vss ctle
Xctle_r tia_ref ctle_r c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd vss ctle
Xvga_s ctle_s vga_s v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xvga_r ctle_r vga_r v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xcmfb vga_r vga_s cm1 vdd vss cmfb
Xnext_s vga_s next_s v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage
Xnext_r vga_r next_r v2 v1 v0 vb2 vb1 vb0 vdd vss vga_stage

* codes, VGA at its default code 4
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
Vss vss 0 0

.option sparse
.control
op
let vs = v(vdd)
set vsup = "$&vs"

* TIA input pole: one real pole fitted to the transimpedance from 100 MHz to 1.5 GHz,
* the band of the zero fit below, and the -3 dB point against 30 MHz for comparison
ac dec 50 1e7 3e10
let zmag = mag(v(tia_out))
meas ac z0 find zmag at=3e7
let rz = (z0/zmag)^2
let uz = real(frequency)^2
let wz = (real(frequency) ge 1e8) * (real(frequency) le 1.5e9)
let r10_tia_pole = 1/sqrt(mean(wz*uz*(rz-1))/mean(wz*uz*uz))
echo "r10_tia_pole = $&r10_tia_pole"
let zt = db(zmag)
let zlim = db(z0) - 3
meas ac r10_tia_f3db when zt=zlim fall=last
meas ac zt_1g25 find zt at=1.25e9
let nyquist_loss = db(z0) - zt_1g25
echo "r10_tia_nyquist_loss = $&nyquist_loss"
set polev = "$&r10_tia_pole"

set worst = 0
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
  ac dec 50 1e7 3e10

* zero and pole of one real zero over one real pole, least squares from 100 MHz to 1.5 GHz
  let h = mag(v(ctle_s)/v(tia_out))
  let g0 = h[0]
  let r = (h/g0)^2
  let u = real(frequency)^2
  let w = (real(frequency) ge 1e8) * (real(frequency) le 1.5e9)
  let a11 = mean(w*u*u)
  let a12 = mean(-w*r*u*u)
  let a22 = mean(w*r*r*u*u)
  let y1 = mean(w*u*(r-1))
  let y2 = mean(-w*r*u*(r-1))
  let det = a11*a22 - a12*a12
  let fz = 1/sqrt((y1*a22 - a12*y2)/det)
  let ratio = fz/$polev
  let dev = abs(ratio - 1)
  if dev > $worst
    set worst = "$&dev"
  end
  echo "r10_zero_c$code = $&fz"
  echo "r10_ratio_c$code = $&ratio"
  let planned = fz/320e6
  echo "r10_ratio_320m_c$code = $&planned"
end
echo "r10_worst_deviation = $worst"
.endc
.end

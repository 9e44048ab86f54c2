* review_r11_bandwidth: bandwidth of the CTLE and of each VGA stage, each into its real next stage

.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/slicer.sp

* photodiode and bond wire
Iph vdd anode dc {iph_avg} ac 1
Cpd anode vdd {c_pd}
Lbond anode bond {l_bond}
Rbond bond pad 1

* pad and TIA, DCOC loop closed in its fast setting
Xpad pad core vdd vss rx_pad
Xtia core tia_out tia_ref gate vdd vss tia
Iref vdd iref 20u
Xbias iref ibias vdd vss bias
Xdcoc out_p out_n gate fast limit ibias vdd vss dcoc_amp
Vfast fast 0 {vdd}

* CTLE pair at every code and three VGA stage pairs at code 4
Xctle_s tia_out ctle_s c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd vss ctle
Xctle_r tia_ref ctle_r c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd vss ctle
Xs1 ctle_s s1 vdd vss vss vss vdd vdd vdd vss vga_stage
Xr1 ctle_r r1 vdd vss vss vss vdd vdd vdd vss vga_stage
Xm1 r1 s1 cm1 vdd vss cmfb
Xs2 s1 s2 vdd vss vss vss vdd vdd vdd vss vga_stage
Xr2 r1 r2 vdd vss vss vss vdd vdd vdd vss vga_stage
Xm2 r2 s2 cm2 vdd vss cmfb
Xs3 s2 out_n vdd vss vss vss vdd vdd vdd vss vga_stage
Xr3 r2 out_p vdd vss vss vss vdd vdd vdd vss vga_stage
Xm3 out_p out_n vcm vdd vss cmfb

* eight slicers, clock held high, where the input pair loads the most
Xslicer0 out_p out_n clk cal vcm q0 qb0 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer1 out_p out_n clk cal vcm q1 qb1 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer2 out_p out_n clk cal vcm q2 qb2 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer3 out_p out_n clk cal vcm q3 qb3 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer4 out_p out_n clk cal vcm q4 qb4 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer5 out_p out_n clk cal vcm q5 qb5 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer6 out_p out_n clk cal vcm q6 qb6 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Xslicer7 out_p out_n clk cal vcm q7 qb7 sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd vss slicer
Vclk clk 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcb3 cb3 0 {vdd}
Vcb2 cb2 0 {vdd}
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 {vdd}
Vcal cal 0 0
Vsign_b sign_b 0 {vdd}
Vlvl4 lvl4 0 0
Vlvl3 lvl3 0 0
Vlvl2 lvl2 0 0
Vlvl1 lvl1 0 0
Vlvl0 lvl0 0 0

Vdd vdd 0 {vdd}
Vss vss 0 0

.option sparse
.control
op
let vs = v(vdd)
set vsup = "$&vs"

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

* CTLE: upper -3 dB point against its peak
  let hc = db(v(ctle_s)/v(tia_out))
  let pc = vecmax(hc)
  let lc = pc - 3
  meas ac ctle_bw when hc=lc fall=last
  echo "r11_ctle_bw_c$code = $&ctle_bw"

* VGA stages: -3 dB point against 100 MHz
  let h1 = db(v(s1)/v(ctle_s))
  meas ac g1 find h1 at=1e8
  let l1 = g1 - 3
  meas ac vga1_bw when h1=l1 fall=last
  let h2 = db(v(s2)/v(s1))
  meas ac g2 find h2 at=1e8
  let l2 = g2 - 3
  meas ac vga2_bw when h2=l2 fall=last
  let h3 = db(v(out_n)/v(s2))
  meas ac g3 find h3 at=1e8
  let l3 = g3 - 3
  meas ac vga3_bw when h3=l3 fall=last
  echo "r11_vga1_bw_c$code = $&vga1_bw"
  echo "r11_vga2_bw_c$code = $&vga2_bw"
  echo "r11_vga3_bw_c$code = $&vga3_bw"

* whole front end, differential transimpedance and its peaking over 100 MHz
  let zt = db(v(out_p) - v(out_n))
  meas ac zt_mid find zt at=1e8
  let lz = zt_mid - 3
  meas ac frontend_bw when zt=lz fall=last
  let peaking = vecmax(zt) - zt_mid
  echo "r11_zt_c$code = $&zt_mid"
  echo "r11_frontend_bw_c$code = $&frontend_bw"
  echo "r11_frontend_peaking_c$code = $&peaking"
end
.endc
.end

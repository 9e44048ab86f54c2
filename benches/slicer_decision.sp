* slicer decision time versus input
.include ../blocks/slicer.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87 vin=0.01 vth=0

Vdd vdd 0 {vdd}

* common mode reference: the chain's CMFB with its two sides tied, so that its
* sense node sits at the low-Vt trip point the lane holds the slicers at. Left
* apart, the cross inverters would pull the two sides apart on their mismatch.
Xcmref cmref cmref trip vdd 0 cmfb

* sources
Vcm vcm_src 0 {vcmv}
Rcm vcm_src vcm 200
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 0.76n 1.6n)
Rclk clk_src clk 50
* input steps between vth - vin and vth + vin, so every decision flips q
Vinp inp_src 0 pulse({vcmv+vth/2-vin/2} {vcmv+vth/2+vin/2} 1.4n 40p 40p 1.56n 3.2n)
Vinn inn_src 0 pulse({vcmv-vth/2+vin/2} {vcmv-vth/2-vin/2} 1.4n 40p 40p 1.56n 3.2n)
Rinp inp_src in_p 300
Rinn inn_src in_n 300

* device under test
Xdut in_p in_n clk 0 vcm q q_b vdd 0 0 0 0 0 vcm vcm vdd 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
let vhalf = v(vdd)/2
set vcm = "$&vtrip"
set half = "$&vhalf"
set mvps = mv_ps
echo "vcm_v = $vcm"
alterparam vcmv = $vcm

* own threshold first, by bisection on a held input, so that +-1 mV means
* 1 mV either side of it
alterparam vin = 0
set lo = -0.1
set hi = 0.1
repeat 10
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vth = $midv
  reset
  tran 2p 1n
  meas tran qv find v(q) at=0.95n
  if qv > $half
    set hi = $midv
  else
    set lo = $midv
  end
end
let th = ($lo + $hi)/2
set vthv = "$&th"
let thmv = th*1000
echo "threshold_mv = $&thmv"
alterparam vth = $vthv

foreach amp 1 10 100
  let vstep = $amp*1e-3
  alterparam vin = $&vstep
  reset
  tran 1p 5.2n
  meas tran tdec_one trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=1.7n
  meas tran tdec_zero trig v(clk) val=$half rise=3 targ v(q) val=$half fall=1 td=3.3n
  let t1 = tdec_one*1e12
  let t0 = tdec_zero*1e12
  echo tdec_one_$amp$mvps = $&t1
  echo tdec_zero_$amp$mvps = $&t0
end
.endc
.end

* slicer offset, hysteresis and trim step
.include ../blocks/slicer.sp

.param vcmv=0.87 vin=0 vpre=0.05
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

Vdd vdd 0 {vdd}

* common mode reference: self-biased inverter at the chain's trip point
XMrn trip trip 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sources
Vcm vcm_src 0 {vcmv}
Rcm vcm_src vcm 200
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 0.76n 1.6n)
Rclk clk_src clk 50

* the first decision sees vpre, the second the input under test
Vinp inp_src 0 pwl(0 {vcmv+vpre/2} 1.2n {vcmv+vpre/2} 1.24n {vcmv+vin/2})
Vinn inn_src 0 pwl(0 {vcmv-vpre/2} 1.2n {vcmv-vpre/2} 1.24n {vcmv-vin/2})
Rinp inp_src in_p 300
Rinn inn_src in_n 300

* trim code
Vt5 t5_src 0 {t5*vdd}
Vt4 t4_src 0 {t4*vdd}
Vt3 t3_src 0 {t3*vdd}
Vt2 t2_src 0 {t2*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt0 t0_src 0 {t0*vdd}
Rt5 t5_src trim5 1k
Rt4 t4_src trim4 1k
Rt3 t3_src trim3 1k
Rt2 t2_src trim2 1k
Rt1 t1_src trim1 1k
Rt0 t0_src trim0 1k

* device under test
Xdut in_p in_n clk 0 vcm q q_b trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
let vhalf = v(vdd)/2
set vcm = "$&vtrip"
set half = "$&vhalf"
echo "vcm_v = $vcm"
alterparam vcmv = $vcm

* threshold by bisection over +-100 mV: q after the second edge decides.
* The first edge sees vpre, so two runs at code 0 with vpre of either sign
* give the hysteresis.
set prev = -1000
set monotonic = 1
foreach code 0 0 -31 -16 -8 -4 -1 1 4 8 15 16 31
  let mag = abs($code)
  let b4 = floor(mag/16)
  let b3 = floor(mag/8) - 2*floor(mag/16)
  let b2 = floor(mag/4) - 2*floor(mag/8)
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b0 = mag - 2*floor(mag/2)
  let sgn = 0
  if $code < 0
    let sgn = 1
  end
  alterparam t5 = $&sgn
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  if $prev = -1000
    alterparam vpre = -0.05
  else
    alterparam vpre = 0.05
  end
  set lo = -0.1
  set hi = 0.1
  repeat 11
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam vin = $midv
    reset
    tran 2p 2.6n
    meas tran qv find v(q) at=2.55n
    if qv > $half
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let th = ($lo + $hi)/2*1000
  if $prev = -1000
    set th_after_zero = "$&th"
    set prev = -999
  else
    if $prev > -999
      if th < $prev
        set monotonic = 0
      end
    end
    set prev = "$&th"
    set th_$code = "$&th"
  end
end

* figures
let offset = $th_0
let hysteresis = $th_after_zero - $th_0
let step = ($th_8 - $th_-8)/16
let range_pos = $th_31 - $th_0
let range_neg = $th_-31 - $th_0
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "trim_step_mv = $&step"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
echo "trim_monotonic = $monotonic"
echo "threshold_m31_mv = $th_-31"
echo "threshold_m16_mv = $th_-16"
echo "threshold_m8_mv = $th_-8"
echo "threshold_m4_mv = $th_-4"
echo "threshold_m1_mv = $th_-1"
echo "threshold_p1_mv = $th_1"
echo "threshold_p4_mv = $th_4"
echo "threshold_p8_mv = $th_8"
echo "threshold_p15_mv = $th_15"
echo "threshold_p16_mv = $th_16"
echo "threshold_p31_mv = $th_31"
.endc
.end

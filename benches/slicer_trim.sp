* slicer offset, hysteresis, trim step and slice step
.include ../blocks/slicer.sp
.include ../blocks/slice_dac.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87 vin=0 vpre=0.05
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s5=0 s4=0 s3=0 s2=0 s1=0 s0=0 rdac=1g rzero=1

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

* the first decision sees vpre, the second the input under test
Vinp inp_src 0 pwl(0 {vcmv+vpre/2} 1.2n {vcmv+vpre/2} 1.24n {vcmv+vin/2})
Vinn inn_src 0 pwl(0 {vcmv-vpre/2} 1.2n {vcmv-vpre/2} 1.24n {vcmv-vin/2})
Rinp inp_src in_p 300
Rinn inn_src in_n 300

* trim code as the logic drives it, sign complement and magnitude xor sign
Vt5 t5_src 0 {(1-t5)*vdd}
Vt4 t4_src 0 {(t4+t5-2*t4*t5)*vdd}
Vt3 t3_src 0 {(t3+t5-2*t3*t5)*vdd}
Vt2 t2_src 0 {(t2+t5-2*t2*t5)*vdd}
Vt1 t1_src 0 {(t1+t5-2*t1*t5)*vdd}
Vt0 t0_src 0 {(t0+t5-2*t0*t5)*vdd}
Rt5 t5_src sign_b 1k
Rt4 t4_src lvl4 1k
Rt3 t3_src lvl3 1k
Rt2 t2_src lvl2 1k
Rt1 t1_src lvl1 1k
Rt0 t0_src lvl0 1k

* slice level as the logic drives it: s[4:0] and ~s[5], which is s + 32 in offset binary
Vs5 s5_src 0 {s5*vdd}
Vs4 s4_src 0 {s4*vdd}
Vs3 s3_src 0 {s3*vdd}
Vs2 s2_src 0 {s2*vdd}
Vs1 s1_src 0 {s1*vdd}
Vs0 s0_src 0 {s0*vdd}
Rs5 s5_src slice_sign_b 1k
Rs4 s4_src slice_4 1k
Rs3 s3_src slice_3 1k
Rs2 s2_src slice_2 1k
Rs1 s1_src slice_1 1k
Rs0 s0_src slice_0 1k
Xdac slice_sign_b slice_4 slice_3 slice_2 slice_1 slice_0 dac_p dac_n zero vdd 0 slice_dac

* The slice gates take the DAC's outputs for the slice sweep and its zero point,
* as an edge slicer's do, for the trim sweep.
Rdacp dac_p slp {rdac}
Rdacn dac_n sln {rdac}
Rzerop zero slp {rzero}
Rzeron zero sln {rzero}

* device under test
Xdut in_p in_n clk 0 vcm q q_b sign_b lvl4 lvl3 lvl2 lvl1 lvl0 slp sln vdd 0 slicer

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
let vzero = v(zero)
echo "zero_v = $&vzero"
alterparam vcmv = $vcm

* Codes are written as the register value, 32 x trim5 + magnitude, and run
* from -31 up to +31 (every fourth code, the codes next to zero and the ends),
* then the three memory runs at -31, +0 and +31, whose first edge sees -50 mV
* instead of +50 mV.
* Each threshold is a bisection over +-240 mV on the second decision.
set order = ( 63 60 56 52 48 44 40 36 33 32 0 1 4 8 12 16 20 24 28 31 63 0 31 )
set names = ( m31_mv m28_mv m24_mv m20_mv m16_mv m12_mv m8_mv m4_mv m1_mv m0_mv p0_mv p1_mv p4_mv p8_mv p12_mv p16_mv p20_mv p24_mv p28_mv p31_mv m31_after_zero_mv p0_after_zero_mv p31_after_zero_mv )
set count = 0
set monotonic = 1
set prev = -1000
set step_min = 1000
set step_max = -1000
set prev_code = 0
foreach reg $order
  let count = $count + 1
  set count = "$&count"
  set name = $names[$count]
  let neg = floor($reg/32)
  let mag = $reg - 32*neg
  let b4 = floor(mag/16)
  let b3 = floor(mag/8) - 2*floor(mag/16)
  let b2 = floor(mag/4) - 2*floor(mag/8)
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b0 = mag - 2*floor(mag/2)
  let code = mag*(1 - 2*neg)
  set codev = "$&code"
  alterparam t5 = $&neg
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  if $count > 20
    alterparam vpre = -0.05
  else
    alterparam vpre = 0.05
  end
  set lo = -0.24
  set hi = 0.24
  repeat 12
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
  set th_$name = "$&th"
  echo "threshold_$name = $&th"

  * steps between neighbouring codes of the sweep, per code
  if $count < 21
    if $count > 1
      let dcode = ($codev) - ($prev_code)
      if dcode = 0
        let dcode = 1
      end
      let step = (th - ($prev))/dcode
      if step < 0
        set monotonic = 0
      end
      if step < $step_min
        set step_min = "$&step"
      end
      if step > $step_max
        set step_max = "$&step"
      end
    end
    set prev = "$&th"
    set prev_code = $codev
  end
end

* figures
let offset = ($th_p0_mv + $th_m0_mv)/2
let hyst0 = $th_p0_after_zero_mv - $th_p0_mv
let hystp = $th_p31_after_zero_mv - $th_p31_mv
let hystn = $th_m31_after_zero_mv - $th_m31_mv
let step = ($th_p31_mv - $th_m31_mv)/63
let range_pos = $th_p31_mv - offset
let range_neg = $th_m31_mv - offset
echo "offset_mv = $&offset"
echo "hysteresis_p0_mv = $&hyst0"
echo "hysteresis_p31_mv = $&hystp"
echo "hysteresis_m31_mv = $&hystn"
echo "trim_step_mv = $&step"
echo "trim_step_min_mv = $step_min"
echo "trim_step_max_mv = $step_max"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
echo "trim_monotonic = $monotonic"
set offset_v = "$&offset"

* Slice sweep at trim +0: the slice level s from -32 to +31 in steps of 8 and
* the codes next to zero and the ends, each threshold a bisection over +-320 mV.
* Both decisions see the input under test. At ss_cold a first edge at +50 mV
* left the input switch short of a large second input, since it conducts weakly
* near the top of the range, and the threshold at +-150 mV read up to twice the
* gate difference.
alterparam t5 = 0
alterparam t4 = 0
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
alterparam rdac = 1
alterparam rzero = 1g
set slices = ( -32 -24 -16 -8 -1 0 8 16 24 31 )
set slice_names = ( m32_mv m24_mv m16_mv m8_mv m1_mv z0_mv p8_mv p16_mv p24_mv p31_mv )
set count = 0
set slice_monotonic = 1
set slice_step_min = 1000
set slice_step_max = -1000
foreach level $slices
  let count = $count + 1
  set count = "$&count"
  set name = $slice_names[$count]
  let code = $level + 32
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam s5 = $&b5
  alterparam s4 = $&b4
  alterparam s3 = $&b3
  alterparam s2 = $&b2
  alterparam s1 = $&b1
  alterparam s0 = $&b0
  set lo = -0.32
  set hi = 0.32
  repeat 12
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam vin = $midv
    alterparam vpre = $midv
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
  set sl_$name = "$&th"
  echo "slice_threshold_$name = $&th"
  if $count > 1
    let step = (th - ($prev))/(($level) - ($prev_level))
    if step < 0
      set slice_monotonic = 0
    end
    if step < $slice_step_min
      set slice_step_min = "$&step"
    end
    if step > $slice_step_max
      set slice_step_max = "$&step"
    end
  end
  set prev = "$&th"
  set prev_level = $level
end
let slice_step = ($sl_p31_mv - $sl_m32_mv)/63
let slice_zero = ($sl_z0_mv + $sl_m1_mv)/2 - $offset_v
let slice_range_pos = $sl_p31_mv - $offset_v
let slice_range_neg = $sl_m32_mv - $offset_v
echo "slice_step_mv = $&slice_step"
echo "slice_step_min_mv = $slice_step_min"
echo "slice_step_max_mv = $slice_step_max"
echo "slice_zero_mv = $&slice_zero"
echo "slice_range_pos_mv = $&slice_range_pos"
echo "slice_range_neg_mv = $&slice_range_neg"
echo "slice_monotonic = $slice_monotonic"
.endc
.end

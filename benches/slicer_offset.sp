* slicer residual offset after the calibration search, one mismatch sample
.include ../blocks/slicer.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87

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
Vcal cal_src 0 0
Rcal cal_src cal 1k
Vinp inp_src 0 {vcmv}
Vinn inn_src 0 {vcmv}
Rinp inp_src in_p 300
Rinn inn_src in_n 300

* trim code
Vt5 t5_src 0 0
Vt4 t4_src 0 0
Vt3 t3_src 0 0
Vt2 t2_src 0 0
Vt1 t1_src 0 0
Vt0 t0_src 0 0

* the logic's decode: sign complement and magnitude xor sign
Bt5 sign_src 0 V = v(vdd) - v(t5_src)
Bt4 lvl4_src 0 V = v(t4_src) + v(t5_src) - 2*v(t4_src)*v(t5_src)/v(vdd)
Bt3 lvl3_src 0 V = v(t3_src) + v(t5_src) - 2*v(t3_src)*v(t5_src)/v(vdd)
Bt2 lvl2_src 0 V = v(t2_src) + v(t5_src) - 2*v(t2_src)*v(t5_src)/v(vdd)
Bt1 lvl1_src 0 V = v(t1_src) + v(t5_src) - 2*v(t1_src)*v(t5_src)/v(vdd)
Bt0 lvl0_src 0 V = v(t0_src) + v(t5_src) - 2*v(t0_src)*v(t5_src)/v(vdd)
Rt5 sign_src sign_b 1k
Rt4 lvl4_src lvl4 1k
Rt3 lvl3_src lvl3 1k
Rt2 lvl2_src lvl2 1k
Rt1 lvl1_src lvl1 1k
Rt0 lvl0_src lvl0 1k

Xdut in_p in_n clk cal vcm q q_b sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
let vfull = v(vdd)
let vh = vfull/2
set vcm = "$&vtrip"
set full = "$&vfull"
set half = "$&vh"
alterparam vcmv = $vcm
reset

* Inputs, cal and trim bits are changed with alter from here on, which needs
* no reset and keeps the run short. Every threshold is taken on the second
* decision of a run, because the first one after the operating point does not
* see the latch's steady state.

* untrimmed threshold by bisection over +-128 mV to 1 mV
set lo = -0.128
set hi = 0.128
repeat 8
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  let vp = $vcm + mid/2
  let vn = $vcm - mid/2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 10p 2.55n
  meas tran qv find v(q) at=2.54n
  if qv > $half
    set hi = $midv
  else
    set lo = $midv
  end
end
let untrimmed = ($lo + $hi)/2*1000
echo "untrimmed_offset_mv = $&untrimmed"

* trim search with cal asserted, as offset_cal runs it: sign first, then the
* magnitude from bit 4 down. Each trial runs three clock cycles and takes the
* third decision, once the latch has reached its steady state.
alter vinp dc = $vcm
alter vinn dc = $vcm
alter vcal dc = $full
set sgn = 0
foreach bit 5 4 3 2 1 0
  if $bit < 5
    alter vt$bit dc = $full
  end
  tran 10p 4.15n
  meas tran qk find v(q) at=4.14n
  let one = 0
  if qk > $half
    let one = 1
  end
  if $bit = 5
    if one = 1
      set sgn = 0
    else
      set sgn = 1
      alter vt5 dc = $full
    end
  else
    let keep = 0
    if $sgn = 0
      if one = 1
        let keep = 1
      end
    else
      if one = 0
        let keep = 1
      end
    end
    if keep = 0
      alter vt$bit dc = 0
      set b$bit = 0
    else
      set b$bit = 1
    end
  end
end
let mag = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
let code = mag*(1 - 2*$sgn)
echo "trim_code = $&code"
echo "trim_sign = $sgn"

* trimmed threshold with cal released, bisection over +-16 mV to 0.25 mV. A
* residual beyond that range reads as 16 mV and fails the row.
alter vcal dc = 0
set lo = -0.016
set hi = 0.016
repeat 7
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  let vp = $vcm + mid/2
  let vn = $vcm - mid/2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 10p 2.55n
  meas tran qv find v(q) at=2.54n
  if qv > $half
    set hi = $midv
  else
    set lo = $midv
  end
end
let trimmed = ($lo + $hi)/2*1000
let residual = abs(trimmed)
echo "trimmed_offset_mv = $&trimmed"
echo "residual_offset_mv = $&residual"
.endc
.end

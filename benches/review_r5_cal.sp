* review R5: slicer calibrated through its cal switches against live data
.include ../blocks/slicer.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87 amp=0.15 live=1 vin=0 calv=1
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

Vdd vdd 0 {vdd}

* common mode reference: the chain's CMFB with its two sides tied, so that its
* sense node sits at the low-Vt trip point the lane holds the slicers at. Left
* apart, the cross inverters would pull the two sides apart on their mismatch.
Xcmref cmref cmref trip vdd 0 cmfb

Vcm vcm_src 0 {vcmv}
Rcm vcm_src vcm 200
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 0.76n 1.6n)
Rclk clk_src clk 50
Vcal cal_src 0 {calv}
Rcal cal_src cal 1k

* live PRBS7 at 2.5 Gb/s, +-150 mV differential, behind the VGA output resistance
Vinp inp_live 0 pwl(0n {vcmv-amp/2} 0.4n {vcmv-amp/2} 0.44n {vcmv-amp/2} 0.8n {vcmv-amp/2}
+ 0.84n {vcmv-amp/2} 1.2n {vcmv-amp/2} 1.24n {vcmv-amp/2} 1.6n {vcmv-amp/2} 1.64n {vcmv-amp/2}
+ 2n {vcmv-amp/2} 2.04n {vcmv-amp/2} 2.4n {vcmv-amp/2} 2.44n {vcmv+amp/2} 2.8n {vcmv+amp/2}
+ 2.84n {vcmv-amp/2} 3.2n {vcmv-amp/2} 3.24n {vcmv-amp/2} 3.6n {vcmv-amp/2} 3.64n {vcmv-amp/2}
+ 4n {vcmv-amp/2} 4.04n {vcmv-amp/2} 4.4n {vcmv-amp/2} 4.44n {vcmv-amp/2} 4.8n {vcmv-amp/2}
+ 4.84n {vcmv+amp/2} 5.2n {vcmv+amp/2} 5.24n {vcmv+amp/2} 5.6n {vcmv+amp/2} 5.64n {vcmv-amp/2}
+ 6n {vcmv-amp/2} 6.04n {vcmv-amp/2} 6.4n {vcmv-amp/2} 6.44n {vcmv-amp/2} 6.8n {vcmv-amp/2}
+ 6.84n {vcmv-amp/2} 7.2n {vcmv-amp/2} 7.24n {vcmv+amp/2} 7.6n {vcmv+amp/2} 7.64n {vcmv-amp/2}
+ 8n {vcmv-amp/2} 8.04n {vcmv+amp/2} 8.4n {vcmv+amp/2} 8.44n {vcmv-amp/2} 8.8n {vcmv-amp/2}
+ 8.84n {vcmv-amp/2} 9.2n {vcmv-amp/2} 9.24n {vcmv-amp/2} 9.6n {vcmv-amp/2} 9.64n {vcmv+amp/2}
+ 10n {vcmv+amp/2} 10.04n {vcmv+amp/2} 10.4n {vcmv+amp/2} 10.44n {vcmv+amp/2} 10.8n
+ {vcmv+amp/2} 10.84n {vcmv+amp/2} 11.2n {vcmv+amp/2} 11.24n {vcmv-amp/2} 11.6n {vcmv-amp/2}
+ 11.64n {vcmv-amp/2} 12n {vcmv-amp/2} 12.04n {vcmv+amp/2} 12.4n {vcmv+amp/2} 12.44n
+ {vcmv-amp/2} 12.8n {vcmv-amp/2} 12.84n {vcmv-amp/2} 13.2n {vcmv-amp/2} 13.24n {vcmv-amp/2}
+ 13.6n {vcmv-amp/2} 13.64n {vcmv+amp/2} 14n {vcmv+amp/2} 14.04n {vcmv-amp/2} 14.4n
+ {vcmv-amp/2} 14.44n {vcmv+amp/2} 14.8n {vcmv+amp/2} 14.84n {vcmv+amp/2} 15.2n {vcmv+amp/2}
+ 15.24n {vcmv-amp/2} 15.6n {vcmv-amp/2} 15.64n {vcmv-amp/2} 16n {vcmv-amp/2} 16.04n
+ {vcmv+amp/2} 16.4n {vcmv+amp/2} 16.44n {vcmv+amp/2} 16.8n {vcmv+amp/2} 16.84n {vcmv+amp/2}
+ 17.2n {vcmv+amp/2} 17.24n {vcmv-amp/2} 17.6n {vcmv-amp/2} 17.64n {vcmv+amp/2} 18n
+ {vcmv+amp/2} 18.04n {vcmv-amp/2} 18.4n {vcmv-amp/2} 18.44n {vcmv+amp/2} 18.8n {vcmv+amp/2}
+ 18.84n {vcmv-amp/2})
Vinn inn_live 0 pwl(0n {vcmv+amp/2} 0.4n {vcmv+amp/2} 0.44n {vcmv+amp/2} 0.8n {vcmv+amp/2}
+ 0.84n {vcmv+amp/2} 1.2n {vcmv+amp/2} 1.24n {vcmv+amp/2} 1.6n {vcmv+amp/2} 1.64n {vcmv+amp/2}
+ 2n {vcmv+amp/2} 2.04n {vcmv+amp/2} 2.4n {vcmv+amp/2} 2.44n {vcmv-amp/2} 2.8n {vcmv-amp/2}
+ 2.84n {vcmv+amp/2} 3.2n {vcmv+amp/2} 3.24n {vcmv+amp/2} 3.6n {vcmv+amp/2} 3.64n {vcmv+amp/2}
+ 4n {vcmv+amp/2} 4.04n {vcmv+amp/2} 4.4n {vcmv+amp/2} 4.44n {vcmv+amp/2} 4.8n {vcmv+amp/2}
+ 4.84n {vcmv-amp/2} 5.2n {vcmv-amp/2} 5.24n {vcmv-amp/2} 5.6n {vcmv-amp/2} 5.64n {vcmv+amp/2}
+ 6n {vcmv+amp/2} 6.04n {vcmv+amp/2} 6.4n {vcmv+amp/2} 6.44n {vcmv+amp/2} 6.8n {vcmv+amp/2}
+ 6.84n {vcmv+amp/2} 7.2n {vcmv+amp/2} 7.24n {vcmv-amp/2} 7.6n {vcmv-amp/2} 7.64n {vcmv+amp/2}
+ 8n {vcmv+amp/2} 8.04n {vcmv-amp/2} 8.4n {vcmv-amp/2} 8.44n {vcmv+amp/2} 8.8n {vcmv+amp/2}
+ 8.84n {vcmv+amp/2} 9.2n {vcmv+amp/2} 9.24n {vcmv+amp/2} 9.6n {vcmv+amp/2} 9.64n {vcmv-amp/2}
+ 10n {vcmv-amp/2} 10.04n {vcmv-amp/2} 10.4n {vcmv-amp/2} 10.44n {vcmv-amp/2} 10.8n
+ {vcmv-amp/2} 10.84n {vcmv-amp/2} 11.2n {vcmv-amp/2} 11.24n {vcmv+amp/2} 11.6n {vcmv+amp/2}
+ 11.64n {vcmv+amp/2} 12n {vcmv+amp/2} 12.04n {vcmv-amp/2} 12.4n {vcmv-amp/2} 12.44n
+ {vcmv+amp/2} 12.8n {vcmv+amp/2} 12.84n {vcmv+amp/2} 13.2n {vcmv+amp/2} 13.24n {vcmv+amp/2}
+ 13.6n {vcmv+amp/2} 13.64n {vcmv-amp/2} 14n {vcmv-amp/2} 14.04n {vcmv+amp/2} 14.4n
+ {vcmv+amp/2} 14.44n {vcmv-amp/2} 14.8n {vcmv-amp/2} 14.84n {vcmv-amp/2} 15.2n {vcmv-amp/2}
+ 15.24n {vcmv+amp/2} 15.6n {vcmv+amp/2} 15.64n {vcmv+amp/2} 16n {vcmv+amp/2} 16.04n
+ {vcmv-amp/2} 16.4n {vcmv-amp/2} 16.44n {vcmv-amp/2} 16.8n {vcmv-amp/2} 16.84n {vcmv-amp/2}
+ 17.2n {vcmv-amp/2} 17.24n {vcmv+amp/2} 17.6n {vcmv+amp/2} 17.64n {vcmv-amp/2} 18n
+ {vcmv-amp/2} 18.04n {vcmv+amp/2} 18.4n {vcmv+amp/2} 18.44n {vcmv-amp/2} 18.8n {vcmv-amp/2}
+ 18.84n {vcmv+amp/2})
Rinp_live inp_live in_p {300*live+1e12*(1-live)}
Rinn_live inn_live in_n {300*live+1e12*(1-live)}

* far side held still: one level while cal is high, the test differential once it is low
Vinp_still inp_still 0 {vcmv+vin/2+(amp/2)*(calv/vdd)}
Vinn_still inn_still 0 {vcmv-vin/2-(amp/2)*(calv/vdd)}
Rinp_still inp_still in_p {300*(1-live)+1e12*live}
Rinn_still inn_still in_n {300*(1-live)+1e12*live}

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

Xdut in_p in_n clk cal vcm q q_b sign_b lvl4 lvl3 lvl2 lvl1 lvl0 vcm vcm vdd 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
let vfull = v(vdd)
set vcm = "$&vtrip"
set full = "$&vfull"
let vh = vfull/2
set half = "$&vh"
echo "vcm_v = $vcm"
alterparam vcmv = $vcm
alterparam calv = $full

* trim search with cal asserted, first with live data, then with the data held still.
* Each trial counts the ones among six decisions. The sign comes first, then
* the magnitude from the top bit down, as offset_cal does it.
foreach mode 1 0
  alterparam live = $mode
  alterparam t5 = 0
  alterparam t4 = 0
  alterparam t3 = 0
  alterparam t2 = 0
  alterparam t1 = 0
  alterparam t0 = 0
  set sgn = 0
  set favour = 1
  foreach bit 5 4 3 2 1 0
    if $bit < 5
      alterparam t$bit = 1
    end
    reset
    tran 5p 11.2n
    let ones = 0
    foreach k 1 2 3 4 5 6
      let tk = 0.92e-9 + $k*1.6e-9
      meas tran qk find v(q) at=$&tk
      if qk > $half
        let ones = ones + 1
      end
    end
    if $bit = 5
      if ones > 3
        set sgn = 0
      else
        set sgn = 1
      end
      alterparam t5 = $sgn
    else
      let still = 0
      if $sgn = 0
        if ones > 3
          let still = 1
        end
      else
        if ones < 3
          let still = 1
        end
      end
      if still = 0
        alterparam t$bit = 0
        set b$bit = 0
      else
        set b$bit = 1
      end
    end
  end
  let mag = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
  let code = mag*(1 - 2*$sgn)
  set code_$mode = "$&code"
  set mag_$mode = "$&mag"
  set sgn_$mode = $sgn
  set c4_$mode = $b4
  set c3_$mode = $b3
  set c2_$mode = $b2
  set c1_$mode = $b1
  set c0_$mode = $b0

  * latch input difference left by the far-side data at the sampling edges
  let leak = 0
  let gdv = v(xdut.gp) - v(xdut.gn)
  foreach k 1 2 3 4 5 6
    let tk = 0.22e-9 + $k*1.6e-9
    meas tran gdiff find gdv at=$&tk
    if abs(gdiff) > leak
      let leak = abs(gdiff)
    end
  end
  let leak_mv = leak*1000
  set leak_$mode = "$&leak_mv"
end

echo "trim_code_live = $code_1"
echo "trim_code_still = $code_0"
echo "cal_leak_live_mv = $leak_1"
echo "cal_leak_still_mv = $leak_0"

* threshold with cal released and the input held still, at both codes
alterparam calv = 0
alterparam live = 0
foreach mode 1 0
  if $mode = 1
    alterparam t5 = $sgn_1
    alterparam t4 = $c4_1
    alterparam t3 = $c3_1
    alterparam t2 = $c2_1
    alterparam t1 = $c1_1
    alterparam t0 = $c0_1
  else
    alterparam t5 = $sgn_0
    alterparam t4 = $c4_0
    alterparam t3 = $c3_0
    alterparam t2 = $c2_0
    alterparam t1 = $c1_0
    alterparam t0 = $c0_0
  end
  set lo = -0.1
  set hi = 0.1
  repeat 11
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam vin = $midv
    reset
    tran 5p 2.6n
    meas tran qv find v(q) at=2.55n
    if qv > $half
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let th = ($lo + $hi)/2*1000
  set th_$mode = "$&th"
end
let residual = abs($th_1)
let shift = $th_1 - $th_0
echo "residual_offset_mv = $&residual"
echo "threshold_live_cal_mv = $th_1"
echo "threshold_still_cal_mv = $th_0"
echo "live_data_shift_mv = $&shift"
.endc
.end

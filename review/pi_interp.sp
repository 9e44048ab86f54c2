* pi_interp: interpolator delay at every fourth code of its first two segments

.include ../blocks/clk_rx.sp
.include ../blocks/pi.sp
.include ../blocks/clk_buf.sp

.param period={4/bit_rate}
.param code=0

* code to selects and weights, as the logic decodes it
.param seg={floor(code/16)}
.param frac={code-16*seg}
.param segodd={seg-2*floor(seg/2)}
.param units={segodd ? 16-frac : frac}
.param selev={segodd ? floor((seg+1)/2)-4*floor((seg+1)/8) : seg/2}
.param selod={floor(seg/2)}

* supplies, one per block for power
vsup vdd 0 {vdd}
vrx vdd_rx 0 {vdd}
vpi vdd_pi 0 {vdd}
vbuf vdd_buf 0 {vdd}
vper per 0 {period}
rper per 0 1k

* Eight bench phases at bit_rate/4 through 50 ohm, 50 ps edges
vck0 src0 0 pulse(0 {vdd} {100p+0*period/8} 50p 50p {period/2-50p} {period})
rck0 src0 ck0 50
vck1 src1 0 pulse(0 {vdd} {100p+1*period/8} 50p 50p {period/2-50p} {period})
rck1 src1 ck1 50
vck2 src2 0 pulse(0 {vdd} {100p+2*period/8} 50p 50p {period/2-50p} {period})
rck2 src2 ck2 50
vck3 src3 0 pulse(0 {vdd} {100p+3*period/8} 50p 50p {period/2-50p} {period})
rck3 src3 ck3 50
vck4 src4 0 pulse(0 {vdd} {100p+4*period/8} 50p 50p {period/2-50p} {period})
rck4 src4 ck4 50
vck5 src5 0 pulse(0 {vdd} {100p+5*period/8} 50p 50p {period/2-50p} {period})
rck5 src5 ck5 50
vck6 src6 0 pulse(0 {vdd} {100p+6*period/8} 50p 50p {period/2-50p} {period})
rck6 src6 ck6 50
vck7 src7 0 pulse(0 {vdd} {100p+7*period/8} 50p 50p {period/2-50p} {period})
rck7 src7 ck7 50

* receivers
xrx0 ck0 ph0 vdd_rx 0 clk_rx
xrx1 ck1 ph1 vdd_rx 0 clk_rx
xrx2 ck2 ph2 vdd_rx 0 clk_rx
xrx3 ck3 ph3 vdd_rx 0 clk_rx
xrx4 ck4 ph4 vdd_rx 0 clk_rx
xrx5 ck5 ph5 vdd_rx 0 clk_rx
xrx6 ck6 ph6 vdd_rx 0 clk_rx
xrx7 ck7 ph7 vdd_rx 0 clk_rx

* Each receiver also feeds three other interpolators in the clocking level.
* Their inputs (two multiplexer gates each) are stood in for by 24 fF of MIM.
xcl0 ph0 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl3 ph3 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl4 ph4 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl5 ph5 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl6 ph6 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcl7 ph7 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* selects, weights and their complements, static logic levels
vse0 se0 0 {vdd*(selev==0)}
vso0 so0 0 {vdd*(selod==0)}
vse1 se1 0 {vdd*(selev==1)}
vso1 so1 0 {vdd*(selod==1)}
vse2 se2 0 {vdd*(selev==2)}
vso2 so2 0 {vdd*(selod==2)}
vse3 se3 0 {vdd*(selev==3)}
vso3 so3 0 {vdd*(selod==3)}
vw0 w0 0 {vdd*(0<units)}
vw1 w1 0 {vdd*(1<units)}
vw2 w2 0 {vdd*(2<units)}
vw3 w3 0 {vdd*(3<units)}
vw4 w4 0 {vdd*(4<units)}
vw5 w5 0 {vdd*(5<units)}
vw6 w6 0 {vdd*(6<units)}
vw7 w7 0 {vdd*(7<units)}
vw8 w8 0 {vdd*(8<units)}
vw9 w9 0 {vdd*(9<units)}
vw10 w10 0 {vdd*(10<units)}
vw11 w11 0 {vdd*(11<units)}
vw12 w12 0 {vdd*(12<units)}
vw13 w13 0 {vdd*(13<units)}
vw14 w14 0 {vdd*(14<units)}
vw15 w15 0 {vdd*(15<units)}
vse0b se0b 0 {vdd*(1-(selev==0))}
vso0b so0b 0 {vdd*(1-(selod==0))}
vse1b se1b 0 {vdd*(1-(selev==1))}
vso1b so1b 0 {vdd*(1-(selod==1))}
vse2b se2b 0 {vdd*(1-(selev==2))}
vso2b so2b 0 {vdd*(1-(selod==2))}
vse3b se3b 0 {vdd*(1-(selev==3))}
vso3b so3b 0 {vdd*(1-(selod==3))}
vw0b w0b 0 {vdd*(1-(0<units))}
vw1b w1b 0 {vdd*(1-(1<units))}
vw2b w2b 0 {vdd*(1-(2<units))}
vw3b w3b 0 {vdd*(1-(3<units))}
vw4b w4b 0 {vdd*(1-(4<units))}
vw5b w5b 0 {vdd*(1-(5<units))}
vw6b w6b 0 {vdd*(1-(6<units))}
vw7b w7b 0 {vdd*(1-(7<units))}
vw8b w8b 0 {vdd*(1-(8<units))}
vw9b w9b 0 {vdd*(1-(9<units))}
vw10b w10b 0 {vdd*(1-(10<units))}
vw11b w11b 0 {vdd*(1-(11<units))}
vw12b w12b 0 {vdd*(1-(12<units))}
vw13b w13b 0 {vdd*(1-(13<units))}
vw14b w14b 0 {vdd*(1-(14<units))}
vw15b w15b 0 {vdd*(1-(15<units))}

xpi ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 se3 se2 se1 se0 se3b se2b se1b se0b so3 so2 so1 so0 so3b so2b so1b so0b
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ w15b w14b w13b w12b w11b w10b w9b w8b w7b w6b w5b w4b w3b w2b w1b w0b outp outn vdd_pi 0 pi

* clock buffers into a slicer clock input, about 15 fF
xbufp outp clkp vdd_buf 0 clk_buf
xbufn outn clkn vdd_buf 0 clk_buf
xclp clkp 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcln clkn 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

.save v(src0) v(outp) v(outn) v(per) v(vdd) i(vpi) i(vrx) i(vbuf)

.control
let codes = vector(9)*4
let ncode = 9
let delay = vector(9)*0
let skew = vector(9)*0
let index = 0
let lead = 0
while index < ncode
  let code_now = codes[index]
  alterparam code = $&code_now
  reset
  let tstop = 2.7n + lead + code_now*0.0125n + 0.35n
  if index = 0
    let tstop = 5.4n
  end
  tran 4p $&tstop
  let half = v(vdd)[0]/2
  let tper = v(per)[0]
  meas tran tref when v(src0)=$&half rise=2
  let from_p = tref + lead + code_now*tper/128 - tper/2
  if index = 0
    let from_p = tref
  end
  meas tran tp when v(outp)=$&half rise=1 from=$&from_p
  let from_n = tp + tper/4
  meas tran tn when v(outn)=$&half rise=1 from=$&from_n
  let delay_now = tp - tref
  let skew_now = tn - tp - tper/2
  set delay_text = "$&delay_now"
  set skew_text = "$&skew_now"
  set period_text = "$&tper"
  set lastplot = $curplot
  setplot const
  destroy $lastplot
  let delay[index] = $delay_text
  let skew[index] = $skew_text
  if index = 0
    let lead = delay[0]
  end
  let index = index + 1
end

* steps of four codes in LSB of T/128, and the middle of each segment as a share of it
let tper = $period_text
let lsb = tper/128
let step_lsb = (delay[1,8] - delay[0,7])/lsb
let pi_delay0_ps = delay[0]*1e12
let pi_step4_min_lsb = minimum(step_lsb)
let pi_step4_max_lsb = maximum(step_lsb)
let pi_mid_even_share = (delay[2] - delay[0])/(delay[4] - delay[0])
let pi_mid_odd_share = (delay[6] - delay[4])/(delay[8] - delay[4])
let pi_span_32_lsb = (delay[8] - delay[0])/lsb
let pi_skew_pn_max_ps = maximum(abs(skew))*1e12
echo "pi_delay0_ps = $&pi_delay0_ps"
echo "pi_step4_min_lsb = $&pi_step4_min_lsb"
echo "pi_step4_max_lsb = $&pi_step4_max_lsb"
echo "pi_mid_even_share = $&pi_mid_even_share"
echo "pi_mid_odd_share = $&pi_mid_odd_share"
echo "pi_span_32_lsb = $&pi_span_32_lsb"
echo "pi_skew_pn_max_ps = $&pi_skew_pn_max_ps"
.endc
.end

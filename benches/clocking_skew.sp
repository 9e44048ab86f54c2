* clocking_skew: clock path delay, skew between the eight sampling clocks, power

.include ../blocks/clk_rx.sp
.include ../blocks/pi.sp
.include ../blocks/clk_buf.sp
.include ../top/clocking.sp

.param period={4/bit_rate}
.param dcode=0
.param ecode=0

* codes to selects and weights, as the logic decodes them
.param dseg={floor(dcode/16)}
.param dfrac={dcode-16*dseg}
.param dsegodd={dseg-2*floor(dseg/2)}
.param dunits={dsegodd ? 16-dfrac : dfrac}
.param dselev={dsegodd ? floor((dseg+1)/2)-4*floor((dseg+1)/8) : dseg/2}
.param dselod={floor(dseg/2)}
.param eseg={floor(ecode/16)}
.param efrac={ecode-16*eseg}
.param esegodd={eseg-2*floor(eseg/2)}
.param eunits={esegodd ? 16-efrac : efrac}
.param eselev={esegodd ? floor((eseg+1)/2)-4*floor((eseg+1)/8) : eseg/2}
.param eselod={floor(eseg/2)}

vsup vdd 0 {vdd}
vclk vdd_clk 0 {vdd}

* Eight bench phases at bit_rate/4, each through 50 ohm with 50 ps edges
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

* data and edge codes, static logic levels
vdse0 dsel_even0 0 {vdd*(dselev==0)}
vdso0 dsel_odd0 0 {vdd*(dselod==0)}
vdse1 dsel_even1 0 {vdd*(dselev==1)}
vdso1 dsel_odd1 0 {vdd*(dselod==1)}
vdse2 dsel_even2 0 {vdd*(dselev==2)}
vdso2 dsel_odd2 0 {vdd*(dselod==2)}
vdse3 dsel_even3 0 {vdd*(dselev==3)}
vdso3 dsel_odd3 0 {vdd*(dselod==3)}
vdw0 dweight0 0 {vdd*(0<dunits)}
vdw1 dweight1 0 {vdd*(1<dunits)}
vdw2 dweight2 0 {vdd*(2<dunits)}
vdw3 dweight3 0 {vdd*(3<dunits)}
vdw4 dweight4 0 {vdd*(4<dunits)}
vdw5 dweight5 0 {vdd*(5<dunits)}
vdw6 dweight6 0 {vdd*(6<dunits)}
vdw7 dweight7 0 {vdd*(7<dunits)}
vdw8 dweight8 0 {vdd*(8<dunits)}
vdw9 dweight9 0 {vdd*(9<dunits)}
vdw10 dweight10 0 {vdd*(10<dunits)}
vdw11 dweight11 0 {vdd*(11<dunits)}
vdw12 dweight12 0 {vdd*(12<dunits)}
vdw13 dweight13 0 {vdd*(13<dunits)}
vdw14 dweight14 0 {vdd*(14<dunits)}
vdw15 dweight15 0 {vdd*(15<dunits)}
vese0 esel_even0 0 {vdd*(eselev==0)}
veso0 esel_odd0 0 {vdd*(eselod==0)}
vese1 esel_even1 0 {vdd*(eselev==1)}
veso1 esel_odd1 0 {vdd*(eselod==1)}
vese2 esel_even2 0 {vdd*(eselev==2)}
veso2 esel_odd2 0 {vdd*(eselod==2)}
vese3 esel_even3 0 {vdd*(eselev==3)}
veso3 esel_odd3 0 {vdd*(eselod==3)}
vew0 eweight0 0 {vdd*(0<eunits)}
vew1 eweight1 0 {vdd*(1<eunits)}
vew2 eweight2 0 {vdd*(2<eunits)}
vew3 eweight3 0 {vdd*(3<eunits)}
vew4 eweight4 0 {vdd*(4<eunits)}
vew5 eweight5 0 {vdd*(5<eunits)}
vew6 eweight6 0 {vdd*(6<eunits)}
vew7 eweight7 0 {vdd*(7<eunits)}
vew8 eweight8 0 {vdd*(8<eunits)}
vew9 eweight9 0 {vdd*(9<eunits)}
vew10 eweight10 0 {vdd*(10<eunits)}
vew11 eweight11 0 {vdd*(11<eunits)}
vew12 eweight12 0 {vdd*(12<eunits)}
vew13 eweight13 0 {vdd*(13<eunits)}
vew14 eweight14 0 {vdd*(14<eunits)}
vew15 eweight15 0 {vdd*(15<eunits)}
vdse0b dsel_even_b0 0 {vdd*(1-(dselev==0))}
vdso0b dsel_odd_b0 0 {vdd*(1-(dselod==0))}
vdse1b dsel_even_b1 0 {vdd*(1-(dselev==1))}
vdso1b dsel_odd_b1 0 {vdd*(1-(dselod==1))}
vdse2b dsel_even_b2 0 {vdd*(1-(dselev==2))}
vdso2b dsel_odd_b2 0 {vdd*(1-(dselod==2))}
vdse3b dsel_even_b3 0 {vdd*(1-(dselev==3))}
vdso3b dsel_odd_b3 0 {vdd*(1-(dselod==3))}
vdw0b dweight_b0 0 {vdd*(1-(0<dunits))}
vdw1b dweight_b1 0 {vdd*(1-(1<dunits))}
vdw2b dweight_b2 0 {vdd*(1-(2<dunits))}
vdw3b dweight_b3 0 {vdd*(1-(3<dunits))}
vdw4b dweight_b4 0 {vdd*(1-(4<dunits))}
vdw5b dweight_b5 0 {vdd*(1-(5<dunits))}
vdw6b dweight_b6 0 {vdd*(1-(6<dunits))}
vdw7b dweight_b7 0 {vdd*(1-(7<dunits))}
vdw8b dweight_b8 0 {vdd*(1-(8<dunits))}
vdw9b dweight_b9 0 {vdd*(1-(9<dunits))}
vdw10b dweight_b10 0 {vdd*(1-(10<dunits))}
vdw11b dweight_b11 0 {vdd*(1-(11<dunits))}
vdw12b dweight_b12 0 {vdd*(1-(12<dunits))}
vdw13b dweight_b13 0 {vdd*(1-(13<dunits))}
vdw14b dweight_b14 0 {vdd*(1-(14<dunits))}
vdw15b dweight_b15 0 {vdd*(1-(15<dunits))}
vese0b esel_even_b0 0 {vdd*(1-(eselev==0))}
veso0b esel_odd_b0 0 {vdd*(1-(eselod==0))}
vese1b esel_even_b1 0 {vdd*(1-(eselev==1))}
veso1b esel_odd_b1 0 {vdd*(1-(eselod==1))}
vese2b esel_even_b2 0 {vdd*(1-(eselev==2))}
veso2b esel_odd_b2 0 {vdd*(1-(eselod==2))}
vese3b esel_even_b3 0 {vdd*(1-(eselev==3))}
veso3b esel_odd_b3 0 {vdd*(1-(eselod==3))}
vew0b eweight_b0 0 {vdd*(1-(0<eunits))}
vew1b eweight_b1 0 {vdd*(1-(1<eunits))}
vew2b eweight_b2 0 {vdd*(1-(2<eunits))}
vew3b eweight_b3 0 {vdd*(1-(3<eunits))}
vew4b eweight_b4 0 {vdd*(1-(4<eunits))}
vew5b eweight_b5 0 {vdd*(1-(5<eunits))}
vew6b eweight_b6 0 {vdd*(1-(6<eunits))}
vew7b eweight_b7 0 {vdd*(1-(7<eunits))}
vew8b eweight_b8 0 {vdd*(1-(8<eunits))}
vew9b eweight_b9 0 {vdd*(1-(9<eunits))}
vew10b eweight_b10 0 {vdd*(1-(10<eunits))}
vew11b eweight_b11 0 {vdd*(1-(11<eunits))}
vew12b eweight_b12 0 {vdd*(1-(12<eunits))}
vew13b eweight_b13 0 {vdd*(1-(13<eunits))}
vew14b eweight_b14 0 {vdd*(1-(14<eunits))}
vew15b eweight_b15 0 {vdd*(1-(15<eunits))}

xclocking vdd_clk 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ dsel_even3 dsel_even2 dsel_even1 dsel_even0 dsel_even_b3 dsel_even_b2 dsel_even_b1 dsel_even_b0 dsel_odd3 dsel_odd2 dsel_odd1 dsel_odd0 dsel_odd_b3 dsel_odd_b2 dsel_odd_b1 dsel_odd_b0 dweight15 dweight14 dweight13 dweight12 dweight11 dweight10 dweight9 dweight8 dweight7 dweight6 dweight5 dweight4 dweight3 dweight2 dweight1 dweight0 dweight_b15 dweight_b14 dweight_b13 dweight_b12 dweight_b11 dweight_b10 dweight_b9 dweight_b8 dweight_b7 dweight_b6 dweight_b5 dweight_b4 dweight_b3 dweight_b2 dweight_b1 dweight_b0
+ esel_even3 esel_even2 esel_even1 esel_even0 esel_even_b3 esel_even_b2 esel_even_b1 esel_even_b0 esel_odd3 esel_odd2 esel_odd1 esel_odd0 esel_odd_b3 esel_odd_b2 esel_odd_b1 esel_odd_b0 eweight15 eweight14 eweight13 eweight12 eweight11 eweight10 eweight9 eweight8 eweight7 eweight6 eweight5 eweight4 eweight3 eweight2 eweight1 eweight0 eweight_b15 eweight_b14 eweight_b13 eweight_b12 eweight_b11 eweight_b10 eweight_b9 eweight_b8 eweight_b7 eweight_b6 eweight_b5 eweight_b4 eweight_b3 eweight_b2 eweight_b1 eweight_b0
+ clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 clk_rt clk_rt_b clocking

* Slicer clock inputs, 15 fF each (checked against a slicer in clk_buf_drive),
* and the retimer, demultiplexer and divider tree on clk_rt and clk_rt_b.
xc_clk_d0 clk_d0 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_d1 clk_d1 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_d2 clk_d2 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_d3 clk_d3 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_e0 clk_e0 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_e1 clk_e1 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_e2 clk_e2 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_e3 clk_e3 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xc_clk_rt clk_rt 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc_clk_rt_b clk_rt_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

.save v(src0) v(vdd) v(clk_d0) v(clk_d1) v(clk_d2) v(clk_d3) v(clk_e0) v(clk_e1) v(clk_e2) v(clk_e3) v(clk_rt) v(clk_rt_b) i(vclk)

.control
* run 1: both codes 0, every clock on its own quarter-period slot
tran 2p 5n
let half = v(vdd)[0]/2
meas tran tref when v(src0)=$&half rise=2
meas tran tref3 when v(src0)=$&half rise=3
let tper = tref3 - tref
meas tran t_d0 when v(clk_d0)=$&half rise=1 from=$&tref
let lead = t_d0 - tref
let clocking_delay_code0_ps = lead*1e12
echo "clocking_delay_code0_ps = $&clocking_delay_code0_ps"
meas tran t_rt when v(clk_rt)=$&half rise=1 from=$&tref
let clocking_rt_minus_d0_ps = (t_rt - t_d0)*1e12
echo "clocking_rt_minus_d0_ps = $&clocking_rt_minus_d0_ps"
let worst = 0
let slot = 0
foreach clk clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3
  let ideal = t_d0 + (slot - 4*floor(slot/4))*tper/4
  let from_t = ideal - tper/8
  meas tran t_now when v($clk)=$&half rise=1 from=$&from_t
  let dev_ps = (t_now - ideal)*1e12
  echo "clocking_skew_ps_$clk = $&dev_ps"
  if abs(dev_ps) > worst
    let worst = abs(dev_ps)
  end
  let slot = slot + 1
end
let clocking_skew_max_ps = worst
echo "clocking_skew_max_ps = $&clocking_skew_max_ps"
meas tran iclk avg i(vclk) from=$&tref to=$&tref3
let clocking_power_mw = -iclk*2*half*1e3
echo "clocking_power_mw = $&clocking_power_mw"
set period_text = "$&tper"
set lead_text = "$&lead"

* run 2: data code 16, edge code 0, so each edge clock leads its data clock by half a UI
alterparam dcode = 16
reset
tran 2p 5n
let half = v(vdd)[0]/2
let tper = $period_text
let lead = $lead_text
meas tran tref when v(src0)=$&half rise=2
let t_e0_ideal = tref + lead
let from_t = t_e0_ideal - tper/8
meas tran t_e0 when v(clk_e0)=$&half rise=1 from=$&from_t
let worst = 0
let slot = 0
foreach k 0 1 2 3
  let ideal_e = t_e0 + slot*tper/4
  let from_e = ideal_e - tper/8
  let ideal_d = ideal_e + tper/8
  meas tran t_ek when v(clk_e$k)=$&half rise=1 from=$&from_e
  meas tran t_dk when v(clk_d$k)=$&half rise=1 from=$&ideal_e
  let spacing_ps = (t_dk - t_ek)*1e12
  echo "clocking_edge_to_data_ps_$k = $&spacing_ps"
  let error_ps = abs(spacing_ps - tper/8*1e12)
  if error_ps > worst
    let worst = error_ps
  end
  let slot = slot + 1
end
let clocking_half_ui_error_max_ps = worst
echo "clocking_half_ui_error_max_ps = $&clocking_half_ui_error_max_ps"
.endc
.end

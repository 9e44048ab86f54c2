* equalizer_linearity: CTLE input swing at the corner's photocurrent, and the 1 dB compression input of the CTLE and the first two VGA stages

.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../top/frontend.sp
.option sparse

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 {vdd}

* photodiode and bond wire
iph vdd anode dc {iph_avg} ac 1
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 1

xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend

* The DCOC gate is held at the balance of each average, so that a DC sweep of
* the photocurrent shows the static transfer of every stage around it.
vhold xfe.dcoc_gate 0 0.9

* half the corner's peak-to-peak photocurrent, read back in the control block
vpp pp 0 {iph_pp}

* eight slicer inputs, about 100 fF a side
XLP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XLN out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* codes, set by the control block
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcb3 cb3 0 {vdd}
vcb2 cb2 0 {vdd}
vcb1 cb1 0 {vdd}
vcb0 cb0 0 {vdd}
vv2 v2 0 0
vv1 v1 0 0
vv0 v0 0 0
vvb2 vb2 0 {vdd}
vvb1 vb1 0 {vdd}
vvb0 vb0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
set vsup = "$&vs"
let half = v(pp)/2
set iph_half = "$&half"
foreach average 1 2
  if $average = 1
    let iavg = @iph[dc]
  else
    let iavg = 200u
  end
  set average_amps = "$&iavg"
  alter iph dc = $average_amps

* balance: the gate at which the TIA output crosses its reference
  dc vhold 0.5 1.5 20m
  meas dc gate_coarse when v(xfe.tia_out)=v(xfe.tia_ref)
  let lo = gate_coarse - 20m
  let hi = gate_coarse + 20m
  dc vhold $&lo $&hi 1m
  meas dc gate_fine when v(xfe.tia_out)=v(xfe.tia_ref)
  alter vhold dc = $&gate_fine
  echo "lin_gate_a$average = $&gate_fine"
  destroy all

  if $average = 1
    set vga_codes = ( 0 7 )
  else
    set vga_codes = ( 0 )
  end
  foreach ctle 0 15
    foreach vga $vga_codes
      let b3 = floor($ctle/8)
      let b2 = floor($ctle/4) - 2*floor($ctle/8)
      let b1 = floor($ctle/2) - 2*floor($ctle/4)
      let b0 = $ctle - 2*floor($ctle/2)
      let x3 = b3*$vsup
      let x2 = b2*$vsup
      let x1 = b1*$vsup
      let x0 = b0*$vsup
      let y3 = $vsup - x3
      let y2 = $vsup - x2
      let y1 = $vsup - x1
      let y0 = $vsup - x0
      alter vc3 dc = $&x3
      alter vc2 dc = $&x2
      alter vc1 dc = $&x1
      alter vc0 dc = $&x0
      alter vcb3 dc = $&y3
      alter vcb2 dc = $&y2
      alter vcb1 dc = $&y1
      alter vcb0 dc = $&y0
      let g2 = floor($vga/4)
      let g1 = floor($vga/2) - 2*floor($vga/4)
      let g0 = $vga - 2*floor($vga/2)
      let z2 = g2*$vsup
      let z1 = g1*$vsup
      let z0 = g0*$vsup
      let w2 = $vsup - z2
      let w1 = $vsup - z1
      let w0 = $vsup - z0
      alter vv2 dc = $&z2
      alter vv1 dc = $&z1
      alter vv0 dc = $&z0
      alter vvb2 dc = $&w2
      alter vvb1 dc = $&w1
      alter vvb0 dc = $&w0
      let first = $average_amps - 250u
      let last = $average_amps + 250u
      dc iph $&first $&last 5u
      wrdata lin-a{$average}-c{$ctle}-v{$vga}.dat v(xfe.tia_out) v(xfe.tia_ref) v(xfe.ctle_s) v(xfe.ctle_r) v(xfe.vga_s1) v(xfe.vga_r1) v(xfe.vga_s2) v(xfe.vga_r2) v(out_n) v(out_p)
      destroy all

* small-signal gain of each stage at 1.25 GHz at five points over the swing
      foreach point 1 2 3 4 5
        let level = $average_amps + ($point - 3)*$iph_half/2
        alter iph dc = $&level
        ac lin 1 1.25e9 1.25e9
        let ctle_gain = mag((v(xfe.ctle_s) - v(xfe.ctle_r))/(v(xfe.tia_out) - v(xfe.tia_ref)))
        let vga1_gain = mag((v(xfe.vga_r1) - v(xfe.vga_s1))/(v(xfe.ctle_s) - v(xfe.ctle_r)))
        let vga2_gain = mag((v(xfe.vga_r2) - v(xfe.vga_s2))/(v(xfe.vga_r1) - v(xfe.vga_s1)))
        echo "lin_hf_a{$average}_c{$ctle}_v{$vga}_p$point = $&ctle_gain $&vga1_gain $&vga2_gain"
        destroy all
      end
      alter iph dc = $average_amps
    end
  end
end
.endc
.end

* frontend_runs: the front end after long runs, an isolated one and its mirror, stage by stage
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../blocks/slicer.sp
.include ../blocks/slice_dac.sp
.include ../top/frontend.sp
.include ../top/samplers.sp
.option sparse

* codes and the sampling instant after the bit's start, set per corner from the lane's runs
.param ctle_code = 12
.param vga_code = 2
.param sample_ps = 404

* pattern: bits 0 to 11 ones, 12 to 17 zeros, 18 a one (the isolated one), 19 to 30 zeros,
* 31 to 36 ones, 37 a zero (the isolated zero), 38 to 49 ones
.param ui = {1/bit_rate}
.param start = 1n
.param half_edge = 20p
.param swing = {iph_pp}
.param high = {iph_avg + swing/2}
.param low = {iph_avg - swing/2}
.csparam ui_value = {ui}
.csparam start_value = {start}
.csparam sample_value = {sample_ps*1e-12}

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 0

* photodiode and bond wire as the lane has them
vpd pd_k 0 {vdd}
cpd pd_a pd_k {c_pd}
iph pd_k pd_a DC {iph_avg} PWL(0 {iph_avg}
+ {start - half_edge} {iph_avg} {start + half_edge} {high}
+ {start + 12*ui - half_edge} {high} {start + 12*ui + half_edge} {low}
+ {start + 18*ui - half_edge} {low} {start + 18*ui + half_edge} {high}
+ {start + 19*ui - half_edge} {high} {start + 19*ui + half_edge} {low}
+ {start + 31*ui - half_edge} {low} {start + 31*ui + half_edge} {high}
+ {start + 37*ui - half_edge} {high} {start + 37*ui + half_edge} {low}
+ {start + 38*ui - half_edge} {low} {start + 38*ui + half_edge} {high})
lbond pd_a bond {l_bond}
rbond bond pad 0.5

* The DCOC loop is closed and finds its balance at the average photocurrent. In the tracking
* setting its gate moves well under a millivolt in 21 ns, so the runs see it held.
xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend

* eight slicers in precharge with cal low, every trim at code 0 and the slice level at 0
xsamplers out_p out_n 0 0 0 0 0 0 0 0 0 vcm q0 q1 q2 q3 q4 q5 q6 q7
+ vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 samplers

* code bits
vc3 c3 0 {vdd*floor(ctle_code/8)}
vc2 c2 0 {vdd*(floor(ctle_code/4) - 2*floor(ctle_code/8))}
vc1 c1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
vc0 c0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
vcb3 cb3 0 {vdd*(1 - floor(ctle_code/8))}
vcb2 cb2 0 {vdd*(1 - floor(ctle_code/4) + 2*floor(ctle_code/8))}
vcb1 cb1 0 {vdd*(1 - floor(ctle_code/2) + 2*floor(ctle_code/4))}
vcb0 cb0 0 {vdd*(1 - ctle_code + 2*floor(ctle_code/2))}
vv2 v2 0 {vdd*floor(vga_code/4)}
vv1 v1 0 {vdd*(floor(vga_code/2) - 2*floor(vga_code/4))}
vv0 v0 0 {vdd*(vga_code - 2*floor(vga_code/2))}
vvb2 vb2 0 {vdd*(1 - floor(vga_code/4))}
vvb1 vb1 0 {vdd*(1 - floor(vga_code/2) + 2*floor(vga_code/4))}
vvb0 vb0 0 {vdd*(1 - vga_code + 2*floor(vga_code/2))}

.control
let ui = ui_value
let t0 = start_value
let ts = sample_value
save v(out_p) v(out_n) v(vcm) v(limit) v(xfe.tia_out) v(xfe.tia_ref) v(xfe.tia_in) v(xfe.ctle_s) v(xfe.ctle_r)
+ v(xfe.vga_s1) v(xfe.vga_r1) v(xfe.vga_s2) v(xfe.vga_r2) v(xfe.cm1) v(xfe.cm2) v(xfe.dcoc_gate)
+ v(xfe.xctle_s.gate) v(xfe.xctle_s.copy) v(xfe.xctle_s.lp) v(xfe.xctle_s.load_gate)
+ v(xfe.xvga_s1.load_gate) v(xfe.xvga_s2.load_gate) v(xfe.xvga_s3.load_gate)
tran 2p 21n 0 2p

* instants: the balance before the pattern, the last of each long run, the last bit before
* each isolated bit, and the isolated one and zero
let at_base = 0.8e-9
let at_ones = t0 + 11*ui + ts
let at_before_one = t0 + 17*ui + ts
let at_one = t0 + 18*ui + ts
let at_zeros = t0 + 30*ui + ts
let at_before_zero = t0 + 36*ui + ts
let at_zero = t0 + 37*ui + ts
let one_from = t0 + 18*ui
let one_to = t0 + 20*ui
let zero_from = t0 + 37*ui
let zero_to = t0 + 39*ui
let one_before = t0 + 17.5*ui
let one_rise = t0 + 19*ui
let zero_before = t0 + 36.5*ui
let zero_rise = t0 + 38*ui

* signal and reference node of each stage, and the signal half's inner nodes
let tia_s = v(xfe.tia_out)
let tia_r = v(xfe.tia_ref)
let ctle_s = v(xfe.ctle_s)
let ctle_r = v(xfe.ctle_r)
let vga1_s = v(xfe.vga_s1)
let vga1_r = v(xfe.vga_r1)
let vga2_s = v(xfe.vga_s2)
let vga2_r = v(xfe.vga_r2)
let vga3_s = v(out_n)
let vga3_r = v(out_p)
let tia_in = v(xfe.tia_in)
let ctle_gate = v(xfe.xctle_s.gate)
let ctle_copy = v(xfe.xctle_s.copy)
let ctle_lp = v(xfe.xctle_s.lp)
let ctle_load = v(xfe.xctle_s.load_gate)
let vga1_load = v(xfe.xvga_s1.load_gate)
let vga2_load = v(xfe.xvga_s2.load_gate)
let vga3_load = v(xfe.xvga_s3.load_gate)
let cm1 = v(xfe.cm1)
let cm2 = v(xfe.cm2)
let cm3 = v(vcm)
let gate = v(xfe.dcoc_gate)
let diff = v(out_p) - v(out_n)

foreach instant base ones before_one one zeros before_zero zero
  let when = at_$instant
  foreach node tia_s tia_r ctle_s ctle_r vga1_s vga1_r vga2_s vga2_r vga3_s vga3_r tia_in ctle_gate ctle_copy ctle_lp ctle_load vga1_load vga2_load vga3_load cm1 cm2 cm3 gate diff
    meas tran {$node}_$instant find $node at=$&when
  end
end
meas tran one_peak max diff from=$&one_from to=$&one_to
meas tran zero_peak min diff from=$&zero_from to=$&zero_to

* Each stage's difference (signal minus reference) is signed so that a one is positive and
* taken from the middle of its settled runs. The asymmetry is the isolated one less the isolated
* zero, negative where the one falls short.
foreach stage tia ctle vga1 vga2 vga3
  let s_ones = {$stage}_s_ones
  let r_ones = {$stage}_r_ones
  let s_zeros = {$stage}_s_zeros
  let r_zeros = {$stage}_r_zeros
  let sign = 1
  if s_ones - r_ones < s_zeros - r_zeros
    let sign = -1
  end
  let mid = (s_ones - r_ones + s_zeros - r_zeros)/2
  let {$stage}_one_mv = 1000*sign*({$stage}_s_one - {$stage}_r_one - mid)
  let {$stage}_zero_mv = -1000*sign*({$stage}_s_zero - {$stage}_r_zero - mid)
  let {$stage}_asym_mv = {$stage}_one_mv - {$stage}_zero_mv
  let {$stage}_settled_mv = 1000*sign*(s_ones - r_ones - mid)
  let {$stage}_settled_asym_mv = 1000*sign*(s_ones - r_ones + s_zeros - r_zeros - 2*({$stage}_s_base - {$stage}_r_base))
  let {$stage}_s_one_mv = 1000*({$stage}_s_one - {$stage}_s_base)
  let {$stage}_s_zero_mv = 1000*({$stage}_s_zero - {$stage}_s_base)
  let {$stage}_s_ones_mv = 1000*(s_ones - {$stage}_s_base)
  let {$stage}_s_zeros_mv = 1000*(s_zeros - {$stage}_s_base)

  * Each stage's own peak of the isolated bits, which the common instant misses at the early
  * stages, and its swing from the trough (or crest) just before it
  let signed = 1000*sign*({$stage}_s - {$stage}_r - mid)
  meas tran {$stage}_one_peak_mv max signed from=$&one_from to=$&one_to
  meas tran {$stage}_zero_peak_mv min signed from=$&zero_from to=$&zero_to
  let {$stage}_peak_asym_mv = {$stage}_one_peak_mv + {$stage}_zero_peak_mv
  meas tran {$stage}_one_from_mv min signed from=$&one_before to=$&one_rise
  meas tran {$stage}_zero_from_mv max signed from=$&zero_before to=$&zero_rise
  let {$stage}_one_swing_mv = {$stage}_one_peak_mv - {$stage}_one_from_mv
  let {$stage}_zero_swing_mv = {$stage}_zero_from_mv - {$stage}_zero_peak_mv
  let {$stage}_swing_asym_pct = 200*({$stage}_one_swing_mv - {$stage}_zero_swing_mv)/({$stage}_one_swing_mv + {$stage}_zero_swing_mv)
  print {$stage}_one_mv {$stage}_zero_mv {$stage}_asym_mv {$stage}_settled_mv {$stage}_settled_asym_mv
  print {$stage}_one_peak_mv {$stage}_zero_peak_mv {$stage}_peak_asym_mv
  print {$stage}_one_swing_mv {$stage}_zero_swing_mv {$stage}_swing_asym_pct
  print {$stage}_s_one_mv {$stage}_s_zero_mv {$stage}_s_ones_mv {$stage}_s_zeros_mv
end

* output levels and the isolated bits' peaks
let one_mv = 1000*diff_one
let zero_mv = 1000*diff_zero
let ones_mv = 1000*diff_ones
let zeros_mv = 1000*diff_zeros
let base_mv = 1000*diff_base
let one_peak_mv = 1000*one_peak
let zero_peak_mv = 1000*zero_peak
let gate_drift_mv = 1000*(gate_zero - gate_base)
print one_mv zero_mv ones_mv zeros_mv base_mv one_peak_mv zero_peak_mv gate_drift_mv
set wr_singlescale
set wr_vecnames
wrdata frontend_runs.dat diff tia_s tia_r ctle_s ctle_r vga1_s vga1_r vga2_s vga2_r vga3_s vga3_r ctle_gate ctle_copy ctle_lp cm1 cm2 cm3
.endc
.end

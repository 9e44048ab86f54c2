* frontend_mismatch: the whole front end at given codes, DC gain with the DCOC held, balance and response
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
.csparam vdd_value = {vdd}
.csparam iph_value = {iph_avg}

* codes, the DCOC in its tracking setting as the lane runs after training
.param ctle_code = 15
.param vga_code = 0
.csparam ctle_value = {ctle_code}
.csparam vga_value = {vga_code}

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 0

* photodiode and bond wire, as the fits and the lane have them
iph vdd anode dc {iph_avg} ac 1
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 0.5

xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend

* The DCOC gate is held by a source whose current is the amplifier's output current.
* Where that current crosses zero the held deck sits exactly at the closed loop's
* operating point, which a plain op can miss: a loop that has lost its sign settles at a rail.
vhold xfe.dcoc_gate 0 dc 0 ac 0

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
let ctle_code = ctle_value
let vga_code = vga_value
print ctle_code vga_code

* Every point of a sweep costs about half a CPU second (the whole chain moves with the
* gate), so a coarse sweep over the supply finds the balance and the flag's edges, and a
* short sweep inside each interval places it.
let coarse_step = vdd_value/30
dc vhold 0 $&vdd_value $&coarse_step
let gate = v(xfe.dcoc_gate)
let amp = i(vhold)
let flag = v(limit)
let across_rf = v(xfe.tia_in) - v(xfe.tia_out)
let points = length(gate)
let half = vdd_value/2

* With the gate at 0 the sink is off, so the whole photocurrent flows through RF.
let rf_ohm = across_rf[0]/iph_value
set rf = "$&rf_ohm"
print rf_ohm

* sign changes of the amplifier's current and the flag's edges
let crossings = 0
let first = -1
let slope = 0
let low_edge = -1
let high_edge = -1
let k = 0
while k < points - 1
  if amp[k]*amp[k+1] <= 0
    if first < 0
      let first = k
      let slope = amp[k+1] - amp[k]
    end
    let crossings = crossings + 1
  end
  if flag[k] > half
    if flag[k+1] <= half
      let low_edge = k
    end
  end
  if flag[k] <= half
    if flag[k+1] > half
      let high_edge = k
    end
  end
  let k = k + 1
end
print crossings

* A negative feedback loop draws more current from the gate as the gate rises.
* With no crossing the amplifier drives the gate to a rail, and that end is held.
let balanced = 0
let loop_sign = 0
if first < 0
  if amp[0] > 0
    let held = gate[points-1]
  else
    let held = gate[0]
  end
else
  let balanced = 1
  let loop_sign = 1 - 2*pos(slope)
  let held = gate[first]
end
print balanced loop_sign
set balanced = "$&balanced"
set held = "$&held"
if $balanced > 0
  let lo = gate[first]
  let hi = gate[first+1]
  set balance_lo = "$&lo"
  set balance_hi = "$&hi"
end
set low_edge = "$&low_edge"
if $low_edge >= 0
  let lo = gate[low_edge]
  let hi = gate[low_edge+1]
  set low_lo = "$&lo"
  set low_hi = "$&hi"
end
set high_edge = "$&high_edge"
if $high_edge >= 0
  let lo = gate[high_edge]
  let hi = gate[high_edge+1]
  set high_lo = "$&lo"
  set high_hi = "$&hi"
end

* balance inside its interval
if $balanced > 0
  let fine_step = ($balance_hi - $balance_lo)/10
  dc vhold $balance_lo $balance_hi $&fine_step
  let gate = v(xfe.dcoc_gate)
  let amp = i(vhold)
  let fine = length(gate)
  let held = gate[fine-1]
  let found = 0
  let k = 0
  while k < fine - 1
    if found = 0
      if amp[k]*amp[k+1] <= 0
        let share = amp[k]/(amp[k] - amp[k+1])
        let held = gate[k] + share*(gate[k+1] - gate[k])
        let found = 1
      end
    end
    let k = k + 1
  end
  set held = "$&held"
end

* The flag's edges are given as the sink current there, from the current through RF.
let flag_low_ua = -1
set flag_low = "$&flag_low_ua"
if $low_edge >= 0
  let fine_step = ($low_hi - $low_lo)/8
  dc vhold $low_lo $low_hi $&fine_step
  let flag = v(limit)
  let across_rf = v(xfe.tia_in) - v(xfe.tia_out)
  let fine = length(flag)
  let half = vdd_value/2
  let k = 0
  while k < fine - 1
    if flag[k] > half
      if flag[k+1] <= half
        let share = (flag[k] - half)/(flag[k] - flag[k+1])
        let drop = across_rf[k] + share*(across_rf[k+1] - across_rf[k])
        let flag_low_ua = (iph_value - drop/$rf)*1e6
      end
    end
    let k = k + 1
  end
  set flag_low = "$&flag_low_ua"
end
let flag_high_ua = -1
set flag_high = "$&flag_high_ua"
if $high_edge >= 0
  let fine_step = ($high_hi - $high_lo)/8
  dc vhold $high_lo $high_hi $&fine_step
  let flag = v(limit)
  let across_rf = v(xfe.tia_in) - v(xfe.tia_out)
  let fine = length(flag)
  let half = vdd_value/2
  let k = 0
  while k < fine - 1
    if flag[k] <= half
      if flag[k+1] > half
        let share = (half - flag[k])/(flag[k+1] - flag[k])
        let drop = across_rf[k] + share*(across_rf[k+1] - across_rf[k])
        let flag_high_ua = (iph_value - drop/$rf)*1e6
      end
    end
    let k = k + 1
  end
  set flag_high = "$&flag_high_ua"
end

* operating point at the balance
alter vhold dc = $held
op
let dcoc_gate_v = $held
let flag_low_ua = $flag_low
let flag_high_ua = $flag_high
let half = vdd_value/2
let tia_out_v = v(xfe.tia_out)
let tia_ref_v = v(xfe.tia_ref)
let tia_offset_mv = (v(xfe.tia_out) - v(xfe.tia_ref))*1000
let out_offset_mv = (v(out_p) - v(out_n))*1000
let vcm_v = v(vcm)
let limit_v = v(limit)
let sink_ua = (iph_value - (v(xfe.tia_in) - v(xfe.tia_out))/$rf)*1e6
let dcoc_in_range = 1 - pos(limit_v - half)

* The balance keeps the TIA output where it is now at any photocurrent, so the sink
* carries the same extra current, and the flag's edges move by it in photocurrent.
let extra_ua = sink_ua - iph_value*1e6
let range_low_ua = flag_low_ua - extra_ua
if flag_low_ua < 0
  let range_low_ua = -1
end
let range_high_ua = flag_high_ua - extra_ua
if flag_high_ua < 0
  let range_high_ua = -1
end
print dcoc_gate_v flag_low_ua flag_high_ua range_low_ua range_high_ua
print tia_out_v tia_ref_v tia_offset_mv out_offset_mv vcm_v limit_v sink_ua dcoc_in_range

* photocurrent response with the gate held: DC gain at 1 kHz, then the band
ac dec 20 1e3 1e10
let zd = v(out_p) - v(out_n)
let zmag = mag(zd)
let zdc = real(zd[0])
let dc_sign = 2*pos(zdc) - 1
let dc_transimpedance_dbohm = db(zmag[0])
let ctle_s = v(xfe.ctle_s)
let tia_out = v(xfe.tia_out)
let ctle_dc = real(ctle_s[0]/tia_out[0])
let ctle_dc_sign = 1 - 2*pos(ctle_dc)
let ctle_dc_gain_db = db(abs(ctle_dc))
let tia_dc = real(tia_out[0])
let tia_dc_dbohm = db(abs(tia_dc))
print dc_sign dc_transimpedance_dbohm ctle_dc_sign ctle_dc_gain_db tia_dc_dbohm
let zdb = db(zmag)
meas ac transimpedance_dbohm find zdb at=1e8
let band_level = transimpedance_dbohm - 3
meas ac bandwidth_hz when zdb=band_level fall=1 from=1e8
let bandwidth_ghz = bandwidth_hz/1e9
print bandwidth_ghz

* DCOC path with the gate driven: sink gate to out_p - out_n at 1 kHz
alter iph ac = 0
alter vhold ac = 1
ac lin 1 1e3 1e3
let path_response = v(out_n) - v(out_p)
let dcoc_path_gain = real(path_response)
print dcoc_path_gain
.endc
.end

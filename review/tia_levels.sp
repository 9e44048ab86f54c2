* tia_levels: the front end's small-signal response at the one and zero photocurrents, DCOC held
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
.include ../blocks/cmfb.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../top/frontend.sp
.option sparse

.param ctle_code = 12
.param vga_code = 2
.param devices = 0
.csparam devices_value = {devices}
.csparam vdd_value = {vdd}
.csparam iph_value = {iph_avg}
.csparam swing_value = {iph_pp/2}

* supplies
vsup vdd 0 {vdd}
iref vdd iref {20u}
vfast fast 0 0

* photodiode and bond wire
iph vdd anode dc {iph_avg} ac 1
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 0.5

xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend

* The sink gate is held at the balance of the average photocurrent, as the lane's loop holds
* it through a run, so the one and zero levels keep the sink current of the average.
vhold xfe.dcoc_gate 0 dc 0

* the slicers' input capacitance, as the fits stand it in
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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
* balance: the gate at which the TIA output crosses its reference at the average photocurrent
let step = vdd_value/60
dc vhold 0 $&vdd_value $&step
let gap = v(xfe.tia_out) - v(xfe.tia_ref)
let gate = v(xfe.dcoc_gate)
let points = length(gap)
let held = gate[0]
let k = 0
while k < points - 1
  if gap[k]*gap[k+1] <= 0
    let held = gate[k] - gap[k]*(gate[k+1] - gate[k])/(gap[k+1] - gap[k])
  end
  let k = k + 1
end
print held
set held = "$&held"
alter vhold dc = $held

* the three photocurrents: zeros, average, ones
let low = iph_value - swing_value
let high = iph_value + swing_value
set currents = ( "$&low" "$&iph_value" "$&high" )
set k = 1
foreach level zero mid one
  set current = $currents[$k]
  alter iph dc = $current
  let next = $k + 1
  set k = "$&next"
  op
  let {$level}_tia_out_v = v(xfe.tia_out)
  let {$level}_tia_in_v = v(xfe.tia_in)
  let {$level}_ctle_gate_v = v(xfe.xctle_s.gate)
  let {$level}_ctle_out_v = v(xfe.ctle_s)
  let {$level}_out_mv = 1000*(v(out_p) - v(out_n))
  print {$level}_tia_out_v {$level}_tia_in_v {$level}_ctle_gate_v {$level}_ctle_out_v {$level}_out_mv

  * the TIA inverter's devices, which only the schematic names (run with --schematic and devices=1)
  if devices_value > 0
    let {$level}_tia_p_gm_ms = 1000*@m.xfe.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
    let {$level}_tia_p_gds_ms = 1000*@m.xfe.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
    let {$level}_tia_p_vds_v = @m.xfe.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
    let {$level}_tia_p_vdsat_v = @m.xfe.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let {$level}_tia_n_gm_ms = 1000*@m.xfe.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let {$level}_tia_n_gds_ms = 1000*@m.xfe.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
    let {$level}_tia_n_vds_v = @m.xfe.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
    let {$level}_tia_n_vdsat_v = @m.xfe.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let {$level}_tia_gain = ({$level}_tia_p_gm_ms + {$level}_tia_n_gm_ms)/({$level}_tia_p_gds_ms + {$level}_tia_n_gds_ms)
    print {$level}_tia_p_gm_ms {$level}_tia_p_gds_ms {$level}_tia_p_vds_v {$level}_tia_p_vdsat_v
    print {$level}_tia_n_gm_ms {$level}_tia_n_gds_ms {$level}_tia_n_vds_v {$level}_tia_n_vdsat_v {$level}_tia_gain
  end
  ac dec 40 1e6 2e10
  let ztia = db(mag(v(xfe.tia_out)))
  let zctle = db(mag(v(xfe.ctle_s)))
  let zout = db(mag(v(out_p) - v(out_n)))
  meas ac {$level}_tia_dbohm find ztia at=1e8
  meas ac {$level}_ctle_dbohm find zctle at=1e8
  meas ac {$level}_out_dbohm find zout at=1e8
  meas ac {$level}_out_peak_dbohm max zout from=1e8 to=1e10
  let tia_level = {$level}_tia_dbohm - 3
  meas ac {$level}_tia_bw_hz when ztia=$&tia_level fall=1 from=1e8
  let out_level = {$level}_out_dbohm - 3
  meas ac {$level}_out_bw_hz when zout=$&out_level fall=1 from=1e8
  let {$level}_tia_bw_ghz = {$level}_tia_bw_hz/1e9
  let {$level}_out_bw_ghz = {$level}_out_bw_hz/1e9
  print {$level}_tia_bw_ghz {$level}_out_bw_ghz
end
.endc
.end

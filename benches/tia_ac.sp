* tia transimpedance, input pole and DC levels
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.option sparse
.csparam iph_avg_value = {iph_avg}
.csparam iph_pp_value = {iph_pp}

* supplies
vsup vdd 0 {vdd}
vtia vdd_tia 0 {vdd}
vlogic fast 0 {vdd}

* photodiode and bond wire
iph vdd anode dc {iph_avg} ac 1
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 1

* device under test
xpad pad core vdd 0 rx_pad
xtia core out ref gate vdd_tia 0 tia

* copy for the output swing, sink gate held at its operating point
iswing vdd pad_swing dc {iph_avg}
xpad_swing pad_swing core_swing vdd 0 rx_pad
xtia_swing core_swing out_swing ref_swing gate_swing vdd 0 tia
vgate_swing gate_swing 0 0.9

* copy for the input capacitance, output held at its DC level
xtia_cap in_cap out_cap ref_cap gate_cap vdd 0 tia
vin_cap in_cap 0 dc 0.85 ac 1
vout_cap out_cap 0 dc 0.85
vgate_cap gate_cap 0 0.9

* CTLE input stand-in, about 30 fF on each half
XCLS out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3
XCLR ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3

* DCOC loop closed around the TIA alone, fast setting
iref vdd iref {20u}
xbias iref ibias vdd 0 bias
xdcoc ref out gate fast limit ibias vdd 0 dcoc_amp

.control
op
let out_dc = v(out)
let ref_dc = v(ref)
let offset_mv = (v(out) - v(ref))*1000
let gate_dc = v(gate)
let tia_power_mw = -i(vtia)*{vdd}*1000
print out_dc ref_dc offset_mv gate_dc tia_power_mw

set out_level = "$&out_dc"
set gate_level = "$&gate_dc"

* output swing for iph_pp around iph_avg, in ten steps, and the slope at each end
alter vgate_swing dc = $gate_level
let swing_low = iph_avg_value - iph_pp_value/2
let swing_high = iph_avg_value + iph_pp_value/2
let swing_step = iph_pp_value/10
set swing_low = "$&swing_low"
set swing_high = "$&swing_high"
set swing_step = "$&swing_step"
dc iswing $swing_low $swing_high $swing_step
let out_at_low_v = v(out_swing)[0]
let out_at_high_v = v(out_swing)[10]
let swing_v = out_at_low_v - out_at_high_v
let slope_mid = (v(out_swing)[4] - v(out_swing)[6])/2
let slope_low_db = db((v(out_swing)[0] - v(out_swing)[1])/slope_mid)
let slope_high_db = db((v(out_swing)[9] - v(out_swing)[10])/slope_mid)
print out_at_low_v out_at_high_v swing_v slope_low_db slope_high_db

alter vin_cap dc = $out_level
alter vout_cap dc = $out_level
alter vgate_cap dc = $gate_level
ac lin 1 1e9 1e9
let input_cap_ff = -imag(i(vin_cap))/(2*pi*1e9)*1e15
print input_cap_ff

ac dec 100 1e6 1e10
let zt = vdb(out)
meas ac zt_db find zt at=1e8
meas ac zt_1g25_db find zt at=1.25e9
let tia_rolloff_1g25_db = zt_db - zt_1g25_db
let pole_fit_mhz = 1.25e3/sqrt(10^(tia_rolloff_1g25_db/10) - 1)
print tia_rolloff_1g25_db pole_fit_mhz
let zt_3db = zt_db - 3
meas ac f3db_hz when zt=zt_3db fall=last
.endc
.end

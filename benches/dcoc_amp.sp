* dcoc_amp transconductance, gain and limit thresholds
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.option sparse
.csparam supply = {vdd}

* supplies, setting and bias
vsup vdd 0 {vdd}
vamp vdd_amp 0 {vdd}
vfast fast 0 0
iref vdd iref {20u}
xbias iref ibias vdd 0 bias
iref_limit vdd iref_limit {20u}
xbias_limit iref_limit ibias_limit vdd 0 bias

* sense inputs near the VGA output level
vcm cm 0 {0.47*vdd}

* gate held by the bench so that the output current can be read
vdiff sense_p cm dc 0 ac 1
xamp sense_p cm gate fast limit ibias vdd_amp 0 dcoc_amp
vgate gate 0 0.95

* limit thresholds, gate swept
vsweep gate_sweep 0 pwl(0 0 1u 0 21u {vdd})
xlimit cm cm gate_sweep fast limit_sweep ibias_limit vdd 0 dcoc_amp

.control
* tracking setting
op
let amp_power_uw = -i(vamp)*supply*1e6
let out_current = i(vgate)
set out_current = "$&out_current"
print amp_power_uw
ac lin 1 1e3 1e3
let gm_track = real(i(vgate))
let funity_track_khz = gm_track/(2*pi*11.4e-12)/1e3
let offset_track_mv = -$out_current/gm_track*1000
set gm_track = "$&gm_track"
print gm_track funity_track_khz offset_track_mv
alter vdiff acmag = 0
alter vgate acmag = 1
ac lin 1 1e3 1e3
let gain_track = -$gm_track/real(i(vgate))
print gain_track
alter vdiff acmag = 1
alter vgate acmag = 0

tran 10n 21u
meas tran limit_low_v find v(gate_sweep) when v(limit_sweep)=0.85 fall=1
meas tran limit_high_v find v(gate_sweep) when v(limit_sweep)=0.85 rise=1

* fast setting
alter vfast dc = $&supply
op
let amp_power_fast_uw = -i(vamp)*supply*1e6
let out_current = i(vgate)
set out_current = "$&out_current"
print amp_power_fast_uw
ac lin 1 1e3 1e3
let gm_fast = real(i(vgate))
let funity_fast_khz = gm_fast/(2*pi*11.4e-12)/1e3
let offset_fast_mv = -$out_current/gm_fast*1000
set gm_fast = "$&gm_fast"
print gm_fast funity_fast_khz offset_fast_mv
ac lin 1 1e7 1e7
let phase_10meg_deg = 180/pi*cph(i(vgate))
print phase_10meg_deg
alter vdiff acmag = 0
alter vgate acmag = 1
ac lin 1 1e3 1e3
let gain_fast = -$gm_fast/real(i(vgate))
print gain_fast
.endc
.end

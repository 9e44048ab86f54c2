* bias output currents
.include ../blocks/bias.sp
.include ../blocks/dcoc_amp.sp
.option sparse
.csparam supply = {vdd}

vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
iref vdd iref {20u}
xbias iref ibias vdd_bias 0 bias

* DCOC amplifier as the load, with an ammeter in the bias line
vmeter ibias_amp ibias 0
vcm cm 0 {0.47*vdd}
vgate gate 0 0.95
vfast fast 0 0
xdcoc cm cm gate fast limit ibias_amp vdd 0 dcoc_amp

.control
op
let ibias_ua = i(vmeter)*1e6
let iref_v = v(iref)
let bias_power_uw = (20e-6 + i(vmeter))*supply*1e6
print ibias_ua iref_v bias_power_uw
.endc
.end

* tia input-referred noise, output noise to 2.5 GHz over midband transimpedance
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.option sparse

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

* CTLE input stand-in, about 30 fF on each half
XCLS out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3
XCLR ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3

* DCOC loop closed around the TIA alone, fast setting
iref vdd iref {20u}
xbias iref ibias vdd 0 bias
xdcoc ref out gate fast limit ibias vdd 0 dcoc_amp

.control
ac dec 100 1e6 1e10
let zt = mag(v(out) - v(ref))
meas ac zt_mid find zt at=1e8
set zt_mid = "$&zt_mid"
noise v(out, ref) iph dec 50 1e5 2.5e9
setplot noise2
let input_noise_ua = onoise_total/$zt_mid*1e6
print input_noise_ua
.endc
.end

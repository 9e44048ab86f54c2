* tia transimpedance, input pole and DC levels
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
op
let out_dc = v(out)
let ref_dc = v(ref)
let offset_mv = (v(out) - v(ref))*1000
let gate_dc = v(gate)
let tia_power_mw = -i(vtia)*{vdd}*1000
print out_dc ref_dc offset_mv gate_dc tia_power_mw

ac dec 100 1e6 1e10
let zt = vdb(out)
meas ac zt_db find zt at=1e8
meas ac zt_1g25_db find zt at=1.25e9
let loss_1g25_db = zt_db - zt_1g25_db
let pole_fit_mhz = 1.25e3/sqrt(10^(loss_1g25_db/10) - 1)
print loss_1g25_db pole_fit_mhz
let zt_3db = zt_db - 3
meas ac f3db_hz when zt=zt_3db fall=last
.endc
.end

* photodiode, bond wire, pad and TIA input pole: loss against frequency
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.option sparse

vsup vdd 0 {vdd}
vfast fast 0 {vdd}
iref vdd iref {20u}

* photodiode and bond wire
iph vdd anode dc {iph_avg} ac 1
cpd anode vdd {c_pd}
lbond anode bond {l_bond}
rbond bond pad 0.5

xpad pad core vdd 0 rx_pad
xtia core out ref gate vdd 0 tia

* one CTLE input per half, as two unit-sized MIM loads of about 30 fF
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3
xload_ref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=3

* DCOC loop around the TIA, so the sink carries the average photocurrent
xbias iref ibias vdd 0 bias
xdcoc ref out gate fast limit ibias vdd 0 dcoc_amp

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e7 1e10
let transimpedance = mag(v(out))
meas ac midband find transimpedance at=1e8
let loss_db = db(transimpedance / midband)
meas ac loss_1g25_db find loss_db at=1.25e9
meas ac pole_hz when loss_db=-3
wrdata channel.dat loss_db
.endc
.end

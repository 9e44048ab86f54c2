* photodiode, bond wire, pad and TIA input pole: loss against frequency
.include ../blocks/rx_pad.sp
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp
.include ../blocks/vga_stage.sp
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

* each half loaded by its CTLE at the reset code 8 and the first VGA stage at code 0
vhi hi 0 {vdd}
xctle_s out ctle_s hi 0 0 0 0 hi hi hi vdd 0 ctle
xctle_r ref ctle_r hi 0 0 0 0 hi hi hi vdd 0 ctle
xvga_s ctle_s vga_s 0 0 0 hi hi hi vdd 0 vga_stage
xvga_r ctle_r vga_r 0 0 0 hi hi hi vdd 0 vga_stage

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

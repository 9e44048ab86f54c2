* rx_pad capacitance
.include ../blocks/rx_pad.sp
.option sparse

vsup vdd 0 {vdd}
vpad pad 0 dc 0.85 ac 1
xpad pad core vdd 0 rx_pad

.control
ac lin 1 1e9 1e9
let cap = -imag(i(vpad))/(2*pi*1e9)*1e15
let pad_cap_ff = cap
print pad_cap_ff
.endc
.end

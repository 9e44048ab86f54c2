* slicer input capacitance at in_p
.include ../blocks/slicer.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87 clkv=0 calv=0

Vdd vdd 0 {vdd}

* common mode reference: the chain's CMFB with its two sides tied, so that its
* sense node sits at the low-Vt trip point the lane holds the slicers at. Left
* apart, the cross inverters would pull the two sides apart on their mismatch.
Xcmref cmref cmref trip vdd 0 cmfb

* in_p sits 20 mV above in_n, so the latch has settled to q = 1 while clk is high
Vcm vcm 0 {vcmv}
Vinp in_p 0 dc {vcmv+0.01} ac 1
Vinn in_n 0 dc {vcmv-0.01}
Vclk clk 0 {clkv}
Vcal cal 0 {calv}

Xdut in_p in_n clk cal vcm q q_b vdd 0 0 0 0 0 vcm vcm vdd 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
let vfull = v(vdd)
set vcm = "$&vtrip"
set full = "$&vfull"
alterparam vcmv = $vcm

* capacitance from the reactive current at 1 GHz in three static states
reset
ac lin 1 1e9 1e9
let c = imag(-i(vinp))/(2*pi*1e9)*1e15
echo "cin_precharge_ff = $&c"
alterparam clkv = $full
reset
ac lin 1 1e9 1e9
let c = imag(-i(vinp))/(2*pi*1e9)*1e15
echo "cin_evaluate_ff = $&c"
alterparam clkv = 0
alterparam calv = $full
reset
ac lin 1 1e9 1e9
let c = imag(-i(vinp))/(2*pi*1e9)*1e15
echo "cin_cal_ff = $&c"
.endc
.end

* slicer supply power at 625 MHz
.include ../blocks/slicer.sp
.include ../blocks/cmfb.sp

.param vcmv=0.87 vin=0.1

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* common mode reference: the chain's CMFB with its two sides tied, so that its
* sense node sits at the low-Vt trip point the lane holds the slicers at. Left
* apart, the cross inverters would pull the two sides apart on their mismatch.
Xcmref cmref cmref trip vdd 0 cmfb

* sources, data toggling every cycle so every decision flips q
Vcm vcm_src 0 {vcmv}
Rcm vcm_src vcm 200
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 0.76n 1.6n)
Rclk clk_src clk 50
Vinp inp_src 0 pulse({vcmv-vin/2} {vcmv+vin/2} 1.4n 40p 40p 1.56n 3.2n)
Vinn inn_src 0 pulse({vcmv+vin/2} {vcmv-vin/2} 1.4n 40p 40p 1.56n 3.2n)
Rinp inp_src in_p 300
Rinn inn_src in_n 300

* device under test on its own supply
Xdut in_p in_n clk 0 vcm q q_b vdd 0 0 0 0 0 vcm vcm vdd_dut 0 slicer

* retimer input as load
XMln qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
op
let vtrip = v(trip)
set vcm = "$&vtrip"
alterparam vcmv = $vcm
reset

* average over four cycles after the first two
tran 2p 9.8n
meas tran idut avg i(vdut) from=3.4n to=9.8n
meas tran iclk avg i(vclk) from=3.4n to=9.8n
meas tran vsup avg v(vdd_dut) from=3.4n to=9.8n
let pdut = -idut*vsup*1e6
echo "power_uw = $&pdut"
let ptog = pdut*1e-6/(vsup*vsup*625e6)*1e15
echo "switched_cap_ff = $&ptog"
.endc
.end

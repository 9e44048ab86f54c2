* pi: phase interpolator, 128 steps per cycle

* multiplexer leg, a tristate inverter enabled by sel
.subckt pi_leg ph sel sel_b slow vdd vss
XMN1 xn ph vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak, sets the slow shared-node edge
XMN2 slow sel xn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as its input device, next to the shared node
XMP1 xp ph vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 3.7x N, for the slow rise
XMP2 slow sel_b xp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; as its input device
.ends pi_leg

* interpolator unit, on slow_odd when weight is set and on slow_even otherwise
.subckt pi_unit slow_even slow_odd weight weight_b mix vdd vss
XMEN1 ue_n slow_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum unit, 1/16 of the mix
XMEN2 mix weight_b ue_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 ue_p slow_even vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; 2.5x N, balances INL between tt and ss_cold
XMEP2 mix weight ue_p vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMON1 uo_n slow_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 mix weight uo_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 uo_p slow_odd vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMOP2 mix weight_b uo_p vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
.ends pi_unit

* core: even phases e0..e3 and odd phases o0..o3 in select order
.subckt pi_core e3 e2 e1 e0 o3 o2 o1 o0 sel_even3 sel_even2 sel_even1 sel_even0 sel_even_b3 sel_even_b2 sel_even_b1 sel_even_b0 sel_odd3 sel_odd2 sel_odd1 sel_odd0 sel_odd_b3 sel_odd_b2 sel_odd_b1 sel_odd_b0 weight15 weight14 weight13 weight12 weight11 weight10 weight9 weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 weight_b15 weight_b14 weight_b13 weight_b12 weight_b11 weight_b10 weight_b9 weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0 out vdd vss

* phase multiplexers
xleg_even0 e0 sel_even0 sel_even_b0 slow_even vdd vss pi_leg
xleg_even1 e1 sel_even1 sel_even_b1 slow_even vdd vss pi_leg
xleg_even2 e2 sel_even2 sel_even_b2 slow_even vdd vss pi_leg
xleg_even3 e3 sel_even3 sel_even_b3 slow_even vdd vss pi_leg
xleg_odd0 o0 sel_odd0 sel_odd_b0 slow_odd vdd vss pi_leg
xleg_odd1 o1 sel_odd1 sel_odd_b1 slow_odd vdd vss pi_leg
xleg_odd2 o2 sel_odd2 sel_odd_b2 slow_odd vdd vss pi_leg
xleg_odd3 o3 sel_odd3 sel_odd_b3 slow_odd vdd vss pi_leg

* units, unit j on slow_odd when weight j is set
xunit0 slow_even slow_odd weight0 weight_b0 mix vdd vss pi_unit
xunit1 slow_even slow_odd weight1 weight_b1 mix vdd vss pi_unit
xunit2 slow_even slow_odd weight2 weight_b2 mix vdd vss pi_unit
xunit3 slow_even slow_odd weight3 weight_b3 mix vdd vss pi_unit
xunit4 slow_even slow_odd weight4 weight_b4 mix vdd vss pi_unit
xunit5 slow_even slow_odd weight5 weight_b5 mix vdd vss pi_unit
xunit6 slow_even slow_odd weight6 weight_b6 mix vdd vss pi_unit
xunit7 slow_even slow_odd weight7 weight_b7 mix vdd vss pi_unit
xunit8 slow_even slow_odd weight8 weight_b8 mix vdd vss pi_unit
xunit9 slow_even slow_odd weight9 weight_b9 mix vdd vss pi_unit
xunit10 slow_even slow_odd weight10 weight_b10 mix vdd vss pi_unit
xunit11 slow_even slow_odd weight11 weight_b11 mix vdd vss pi_unit
xunit12 slow_even slow_odd weight12 weight_b12 mix vdd vss pi_unit
xunit13 slow_even slow_odd weight13 weight_b13 mix vdd vss pi_unit
xunit14 slow_even slow_odd weight14 weight_b14 mix vdd vss pi_unit
xunit15 slow_even slow_odd weight15 weight_b15 mix vdd vss pi_unit

* output buffer
XMRN mid mix vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the mixing node light
XMRP mid mix vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x N
XMON out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; one or two clk_buf inputs, low impedance so their difference costs under 5 ps
XMOP out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 2x N

cw_slow_even slow_even vss 8f ; wire, about 50 um
cw_slow_odd slow_odd vss 8f ; wire, about 50 um
cw_mix mix vss 4f ; wire, about 25 um
cw_out out vss 5f ; wire, about 30 um
.ends pi_core

.subckt pi ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sel_even3 sel_even2 sel_even1 sel_even0 sel_even_b3 sel_even_b2 sel_even_b1 sel_even_b0 sel_odd3 sel_odd2 sel_odd1 sel_odd0 sel_odd_b3 sel_odd_b2 sel_odd_b1 sel_odd_b0 weight15 weight14 weight13 weight12 weight11 weight10 weight9 weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 weight_b15 weight_b14 weight_b13 weight_b12 weight_b11 weight_b10 weight_b9 weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0 out_p out_n vdd vss

* Two equal cores. Core p takes ph_k and makes the rising edge of out_p, core n
* takes ph_(k+4) and makes the rising edge of out_n, so out_n rises exactly half
* a period after out_p whatever the duty cycle of either core.
xcore_p ph6 ph4 ph2 ph0 ph7 ph5 ph3 ph1 sel_even3 sel_even2 sel_even1 sel_even0 sel_even_b3 sel_even_b2 sel_even_b1 sel_even_b0 sel_odd3 sel_odd2 sel_odd1 sel_odd0 sel_odd_b3 sel_odd_b2 sel_odd_b1 sel_odd_b0 weight15 weight14 weight13 weight12 weight11 weight10 weight9 weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 weight_b15 weight_b14 weight_b13 weight_b12 weight_b11 weight_b10 weight_b9 weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0 out_p vdd vss pi_core
xcore_n ph2 ph0 ph6 ph4 ph3 ph1 ph7 ph5 sel_even3 sel_even2 sel_even1 sel_even0 sel_even_b3 sel_even_b2 sel_even_b1 sel_even_b0 sel_odd3 sel_odd2 sel_odd1 sel_odd0 sel_odd_b3 sel_odd_b2 sel_odd_b1 sel_odd_b0 weight15 weight14 weight13 weight12 weight11 weight10 weight9 weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 weight_b15 weight_b14 weight_b13 weight_b12 weight_b11 weight_b10 weight_b9 weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0 out_n vdd vss pi_core

.ends pi

* slicer: StrongARM latch with SR latch, offset trim and calibration switches
.subckt slicer in_p in_n clk cal vcm q q_b trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* local inverters
XMcalbn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static control
XMcalbp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMsgnbn trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static control
XMsgnbp trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMclkbn clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives only the two x precharge gates
XMclkbp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point

* series switches, open while cal is high
XMserpn in_p cal_b gp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low Vt, conducts at 0.79 V common mode, cold
XMserpp in_p cal gp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the nfet, keeps the switch resistance low
XMsernn in_n cal_b gn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low Vt, conducts at 0.79 V common mode, cold
XMsernp in_n cal gn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the nfet, keeps the switch resistance low

* shunt switches to vcm while cal is high
XMshpn gp cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only the pair gate
XMshpp gp cal_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only the pair gate
XMshnn gn cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only the pair gate
XMshnp gn cal_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only the pair gate

* StrongARM core
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; wide, keeps the tail drop small at full current
XMinp xp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt; sets the integration current at 0.79 V, cold
XMinn xn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt; sets the integration current at 0.79 V, cold
XMlnp dp dn xp vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; low Vt, conducts as soon as xp starts to fall
XMlnn dn dp xn vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; low Vt, conducts as soon as xn starts to fall
XMlpp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the losing side with little load
XMlpn dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the losing side with little load

* precharge while clk is low
* xp and xn are precharged by nfets to about vdd - Vt, not to vdd. The pair
* then has less charge to remove at the slow corner, and both nodes still
* start every decision from the same level, so the latch keeps no memory.
XMpdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on dp
XMpdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on dn
XMpxp vdd clk_b xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets xp to vdd - Vt
XMpxn vdd clk_b xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets xn to vdd - Vt

* trim bank on the p side, active for negative codes
* Every device has its gate on vcm, so its current follows the pair over
* corners. Bits 2 to 4 scale by width, bits 0 and 1 by stacking.
XMtp4 xp vcm tp4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 16 steps
XMtp3 xp vcm tp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 8 steps
XMtp2 xp vcm tp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 4 steps
XMtp1a xp vcm tp1m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 steps, stack of 2
XMtp1b tp1m vcm tp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 steps, stack of 2
XMtp0a xp vcm tp0m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtp0b tp0m1 vcm tp0m2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtp0c tp0m2 vcm tp0m3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtp0d tp0m3 vcm tp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMsp4 tp4 trim4 sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, small drop at the largest bit
XMsp3 tp3 trim3 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsp2 tp2 trim2 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsp1 tp1 trim1 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsp0 tp0 trim0 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsgnp sp trim5 tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; sign switch, carries the whole bank

* trim bank on the n side, active for positive codes
XMtn4 xn vcm tn4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 16 steps
XMtn3 xn vcm tn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 8 steps
XMtn2 xn vcm tn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 4 steps
XMtn1a xn vcm tn1m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 steps, stack of 2
XMtn1b tn1m vcm tn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 steps, stack of 2
XMtn0a xn vcm tn0m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtn0b tn0m1 vcm tn0m2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtn0c tn0m2 vcm tn0m3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMtn0d tn0m3 vcm tn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 step, stack of 4
XMsn4 tn4 trim4 sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, small drop at the largest bit
XMsn3 tn3 trim3 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsn2 tn2 trim2 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsn1 tn1 trim1 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsn0 tn0 trim0 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum bit switch
XMsgnn sn trim5_b tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; sign switch, carries the whole bank

* buffers, so dp and dn see the same load in either latch state
XMbsn s dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak n, high trip point
XMbsp s dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong p, switches early as dp falls
XMbrn r dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak n, high trip point
XMbrp r dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong p, switches early as dn falls

* SR latch of NOR gates, s sets q
XMqn1 q r vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; resets q into the retimer load
XMqn2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holding side
XMqp1 qm r vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wide series pair, pfets are weak at 1.71 V, cold
XMqp2 q q_b qm vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wide series pair, pfets are weak at 1.71 V, cold
XMqbn1 q_b s vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; mirror of the q side
XMqbn2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holding side
XMqbp1 qbm s vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; mirror of the q side
XMqbp2 q_b q qbm vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; mirror of the q side

* wire loads
cw_dp dp vss 0.5f ; wire, about 10 um
cw_dn dn vss 0.5f ; wire, about 10 um
cw_gp gp vss 0.3f ; wire, about 6 um
cw_gn gn vss 0.3f ; wire, about 6 um
cw_tail tail vss 0.5f ; wire, about 10 um
cw_s s vss 0.3f ; wire, about 6 um
cw_r r vss 0.3f ; wire, about 6 um
cw_q q vss 2f ; wire to the retimer, about 40 um
cw_q_b q_b vss 0.3f ; wire stub, about 5 um
.ends slicer

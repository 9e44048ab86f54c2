* slicer: StrongARM latch with SR latch, offset trim, slice level and calibration switches
.subckt slicer in_p in_n clk cal vcm q q_b sign_b lvl4 lvl3 lvl2 lvl1 lvl0 slp sln vdd vss

* local inverters
XMcalbn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static control
XMcalbp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMclkbn clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the x precharge and equalizer gates
XMclkbp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point

* series switches, open while cal is high
* There are no pfets beside the nfets. At the 0.79 V to 0.87 V common mode a
* pfet has 5 to 2,000 times the on-resistance of the low-Vt nfet, so it would
* mostly add capacitance.
XMserpn in_p cal_b gp vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=0.58 ps=2.56 ; two fingers, in_p on the shared strip to keep its junction small; 2.2 kohm at tt, 4.4 kohm at ss_cold; 1.68 um put 17% on the input capacitance at ss_cold
XMsernn in_n cal_b gn vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=0.58 ps=2.56 ; matches XMserpn

* shunt switches to vcm while cal is high
XMshpn gp cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 ; two fingers, gp on the shared strip; 1.8 kohm at tt, close to the series switch and its source
XMshnn gn cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 ; matches XMshpn

* kickback neutralisers
* When clk rises, the tail falls and pulls about 120 mV of common mode out of
* gp and gn. That charge comes through the series switch in operation and
* through the shunt during cal, and each switch's own Vt turns it into a few mV
* of offset that the trim can't see with cal high. An nfet with its gate on gp
* and its source and drain on clk gives most of the charge back on the same
* edge.
XMnup clk gp clk vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.84 um, 30 mV on a series switch's Vt then moves the threshold 1.5 mV at tt and 0.1 mV at ss_hot, against 5.7 mV and 8.2 mV without
XMnun clk gn clk vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches XMnup

* StrongARM core
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; wide, keeps the tail drop small at full current
XMinp xp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt; sets the integration current at 0.79 V, cold
XMinn xn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt; sets the integration current at 0.79 V, cold
XMlnp dp dn xp vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; low Vt, conducts as soon as xp starts to fall
XMlnn dn dp xn vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; low Vt, conducts as soon as xn starts to fall
XMlpp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the losing side with little load
XMlpn dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the losing side with little load

* precharge while clk is low
* xp and xn are precharged by nfets to about vdd - Vt, not to vdd. The pair then
* has less charge to remove at the slow corner. The nfets leave xp and xn short of
* their final level, so an equalizer ties them together and neither keeps a trace
* of the last decision.
XMpdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on dp
XMpdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on dn
XMeqx xp clk_b xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a 0.42 um one left 2.1 mV of memory at ss_cold
XMpxp vdd clk_b xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets xp to vdd - Vt
XMpxn vdd clk_b xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets xn to vdd - Vt

* ladder leg drivers
* The logic applies negative codes in ones' complement (lvl<k> = trim<k> xor
* trim5) and drives the sign leg with sign_b. With the sign on the sixth leg this
* gives 64 evenly spaced levels, and codes +0 and -0 sit half a step either side
* of the untrimmed threshold.
XMdp4n legp4 lvl4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp4p legp4 lvl4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn4n legn4 legp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn4p legn4 legp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdp3n legp3 lvl3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp3p legp3 lvl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn3n legn3 legp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn3p legn3 legp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdp2n legp2 lvl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp2p legp2 lvl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn2n legn2 legp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn2p legn2 legp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdp1n legp1 lvl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp1p legp1 lvl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn1n legn1 legp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn1p legn1 legp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdp0n legp0 lvl0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp0p legp0 lvl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn0n legn0 legp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn0p legn0 legp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdp5n legp5 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdp5p legp5 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMdn5n legn5 legp5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMdn5p legn5 legp5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance

* R-2R ladder for the p-side trim gate
XRtp0a rp0 tp0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRtp0b tp0m vss vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRlp0a rp0 lp0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp0b lp0m legp0 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsp0 rp0 rp1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRlp1a rp1 lp1m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp1b lp1m legp1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsp1 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRlp2a rp2 lp2m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp2b lp2m legp2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsp2 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRlp3a rp3 lp3m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp3b lp3m legp3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsp3 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRlp4a rp4 lp4m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp4b lp4m legp4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsp4 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRlp5a rp5 lp5m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRlp5b lp5m legp5 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg

* R-2R ladder for the n-side trim gate
XRtn0a rn0 tn0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRtn0b tn0m vss vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRln0a rn0 ln0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln0b ln0m legn0 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsn0 rn0 rn1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRln1a rn1 ln1m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln1b ln1m legn1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsn1 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRln2a rn2 ln2m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln2b ln2m legn2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsn2 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRln3a rn3 ln3m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln3b ln3m legn3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsn3 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRln4a rn4 ln4m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln4b ln4m legn4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRsn4 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRln5a rn5 ln5m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRln5b ln5m legn5 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg

* trim pair
* The bridge divides the ladders' difference down to about +-0.2 V on the trim
* gates without moving their common mode (63/128 of vdd). The trim pair sits
* on the same clocked tail and x nodes as the input pair, so it resets with the
* latch and adds no node of its own that could hold the last decision.
XRbr rp5 rn5 vss sky130_fd_pr__res_high_po_0p35 l=12 ; about 12 kohm, sets about 2.2 mV a step at tt and 1.6 mV at ss_hot
XMtrp xp rp5 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 of the input pair; the slice pair's current lowers the integration gain, and 1.26 um left the trim short of the untrimmed offset at ss_hot
XMtrn xn rn5 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMtrp
XCtp rp5 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF, holds the gate against kickback from xp, scaled with the pair
XCtn rn5 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF, holds the gate against kickback from xn, scaled with the pair

* slice pair
* A third pair on the same tail and x nodes takes the slice level as a gate
* difference from the slice DAC, whose outputs sit at the input common mode. Each
* gate reaches its device through a half-size copy of the input's series switch
* and neutraliser, so the slice pair sees the kickback the input pair sees, and
* the threshold moves by the gate difference times a ratio near one half at every
* corner. The series switches stay on through calibration, so the trim search
* sees the DAC's zero code and cancels it with the pair's own offset.
XMsersp slp vdd gsp vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; half of XMserpn, gate at the level cal_b holds in operation
XMsersn sln vdd gsn vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; matches XMsersp
XMnusp clk gsp clk vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of XMnup
XMnusn clk gsn clk vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches XMnusp
XMslp xp gsp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half the input pair; a full-size pair halved the integration gain and left 12.1 mV of residual offset at ss_cold; on xp, so a higher sln raises the threshold
XMsln xn gsn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches XMslp
XCsp slp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 140 fF, holds the DAC side of the switch against kickback, as the chain's output holds in_p
XCsn sln vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; matches XCsp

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
cw_gsp gsp vss 0.3f ; wire, about 6 um
cw_gsn gsn vss 0.3f ; wire, about 6 um
cw_tail tail vss 0.5f ; wire, about 10 um
cw_s s vss 0.3f ; wire, about 6 um
cw_r r vss 0.3f ; wire, about 6 um
cw_q q vss 2f ; wire to the retimer, about 40 um
cw_q_b q_b vss 0.3f ; wire stub, about 5 um
.ends slicer

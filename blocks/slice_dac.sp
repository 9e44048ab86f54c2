* slice DAC: the slice level of two data slicers as a gate difference about the common mode

* six-bit R-2R ladder with its leg drivers, legs driven by the complement of a5..a0
.subckt ladder6 a5 a4 a3 a2 a1 a0 out l5 l4 l3 l2 l1 l0 vdd vss

* leg drivers
XMd5n l5 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 kohm, small against the 100 kohm leg
XMd5p l5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the nfet on-resistance
XMd4n l4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMd5n
XMd4p l4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XMd5p
XMd3n l3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMd5n
XMd3p l3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XMd5p
XMd2n l2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMd5n
XMd2p l2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XMd5p
XMd1n l1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMd5n
XMd1p l1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XMd5p
XMd0n l0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMd5n
XMd0p l0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XMd5p

* ladder, 50 kohm units as in the slicer's trim
XRt0a r0 t0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRt0b t0m vss vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R termination
XRl0a r0 l0m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl0b l0m l0 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRs0 r0 r1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRl1a r1 l1m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl1b l1m l1 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRs1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRl2a r2 l2m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl2b l2m l2 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRs2 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRl3a r3 l3m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl3b l3m l3 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRs3 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRl4a r4 l4m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl4b l4m l4 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRs4 r4 out vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, series R
XRl5a out l5m vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
XRl5b l5m l5 vss sky130_fd_pr__res_high_po_0p35 l=49 ; 50 kohm unit, 2R leg
.ends ladder6

.subckt slice_dac sign_b lvl4 lvl3 lvl2 lvl1 lvl0 slp sln zero vdd vss

* ladders
* The lines carry s + 32 in offset binary (sign_b = ~s[5]). The p ladder's legs
* take its complement and the n ladder's legs the code itself, so sln - slp is
* (2s + 1) vdd/64 before the divider, and codes 0 and -1 sit half a step either
* side of zero, as in the trim.
Xladp sign_b lvl4 lvl3 lvl2 lvl1 lvl0 slp legp5 legp4 legp3 legp2 legp1 legp0 vdd vss ladder6
Xladn legp5 legp4 legp3 legp2 legp1 legp0 sln legn5 legn4 legn3 legn2 legn1 legn0 vdd vss ladder6

* divider to the zero point
* Each ladder's 50 kohm output falls on about 4.6 kohm to the zero point, so a step
* is about 4.7 mV of gate difference at 1.8 V and the code reaches about
* +-150 mV. The ladder and the divider are one resistor flavour, so the step
* moves only with vdd.
XRdp slp zero vss sky130_fd_pr__res_high_po_0p35 l=10 ; about 10 kohm with its heads, so sln - slp moves about 0.18 of the ladders' difference
XRdn sln zero vss sky130_fd_pr__res_high_po_0p35 l=10 ; matches XRdp

* zero point
* A diode-connected low-Vt inverter with the CMFB's n-to-p proportions sits at
* the chain's trip point, where vcm sits, without loading vcm. It sinks the
* ladders' few uA of common-mode current, since their own common mode lies at
* 63/128 of vdd.
XMzn zero zero vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one finger of the CMFB's diode n, so the trip point lies within 4 mV of vcm; 0.84 um sat 14 mV high
XMzp zero zero vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one finger of the CMFB's diode p
XCz zero vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 140 fF, keeps the zero point still through the slicers' kickback
.ends slice_dac
